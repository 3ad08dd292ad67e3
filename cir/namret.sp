* namret top level, analog side with the calibration logic in d_cosim

.subckt namret vdd vddl vss on sel0 sel1 sel2 clk vref25 vref done fail

* analog side
xanalog vdd vddl vss vref25 vref en enc trim0 trim1 trim2 trim3 trim4 trim5
+ lvl0 lvl1 lvl2 lvl3 lvl4 chkhi chklo ready cmp supok namret_analog

* pin and analog-side inputs of the logic
xbuf_on    on_in    on    vddl vss sg13g2_buf_1
xbuf_sel0  sel0_in  sel0  vddl vss sg13g2_buf_1
xbuf_sel1  sel1_in  sel1  vddl vss sg13g2_buf_1
xbuf_sel2  sel2_in  sel2  vddl vss sg13g2_buf_1
xbuf_clk   clk_in   clk   vddl vss sg13g2_buf_1
xbuf_ready ready_in ready vddl vss sg13g2_buf_1
xbuf_cmp   cmp_in   cmp   vddl vss sg13g2_buf_1
xbuf_supok supok_in supok vddl vss sg13g2_buf_1

* Each bridge input stands for one logic input pin, so it gets that pin's
* capacitance. The bridges themselves draw nothing.
cin_on    on_in    vss 5f
cin_sel0  sel0_in  vss 3f
cin_sel1  sel1_in  vss 3f
cin_sel2  sel2_in  vss 3f
cin_clk   clk_in   vss 5f
cin_ready ready_in vss 3f
cin_cmp   cmp_in   vss 3f
cin_supok supok_in vss 3f

ain [clk_in on_in sel2_in sel1_in sel0_in ready_in cmp_in supok_in]
+ [clk_d on_d sel2_d sel1_d sel0_d ready_d cmp_d supok_d] logic_input
.model logic_input adc_bridge in_low={0.35*vddl} in_high={0.65*vddl}
+ rise_delay=30p fall_delay=30p

* calibration logic, vector bits MSB first
actrl [clk_d on_d sel2_d sel1_d sel0_d ready_d cmp_d supok_d]
+ [en_d enc_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ lvl4_d lvl3_d lvl2_d lvl1_d lvl0_d chkhi_d chklo_d done_d fail_d] namret_ctrl
.model namret_ctrl d_cosim simulation="$ROOT/build/namret_ctrl_cosim.so" delay=250p

* logic outputs, as flop outputs into kit buffers
aout [en_d enc_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d
+ lvl0_d lvl1_d lvl2_d lvl3_d lvl4_d chkhi_d chklo_d done_d fail_d]
+ [en_q enc_q trim0_q trim1_q trim2_q trim3_q trim4_q trim5_q
+ lvl0_q lvl1_q lvl2_q lvl3_q lvl4_q chkhi_q chklo_q done_q fail_q] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl}
+ input_load=2f t_rise=150p t_fall=150p

xbuf_en    en    en_q    vddl vss sg13g2_buf_1
xbuf_enc   enc   enc_q   vddl vss sg13g2_buf_1
xbuf_trim0 trim0 trim0_q vddl vss sg13g2_buf_1
xbuf_trim1 trim1 trim1_q vddl vss sg13g2_buf_1
xbuf_trim2 trim2 trim2_q vddl vss sg13g2_buf_1
xbuf_trim3 trim3 trim3_q vddl vss sg13g2_buf_1
xbuf_trim4 trim4 trim4_q vddl vss sg13g2_buf_1
xbuf_trim5 trim5 trim5_q vddl vss sg13g2_buf_1
xbuf_lvl0  lvl0  lvl0_q  vddl vss sg13g2_buf_1
xbuf_lvl1  lvl1  lvl1_q  vddl vss sg13g2_buf_1
xbuf_lvl2  lvl2  lvl2_q  vddl vss sg13g2_buf_1
xbuf_lvl3  lvl3  lvl3_q  vddl vss sg13g2_buf_1
xbuf_lvl4  lvl4  lvl4_q  vddl vss sg13g2_buf_1
xbuf_chkhi chkhi chkhi_q vddl vss sg13g2_buf_1
xbuf_chklo chklo chklo_q vddl vss sg13g2_buf_1
xbuf_done  done  done_q  vddl vss sg13g2_buf_2
xbuf_fail  fail  fail_q  vddl vss sg13g2_buf_2

.ends namret
