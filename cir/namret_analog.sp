* namret_analog: every analog block, logic-side nets at VDDL
.subckt namret_analog vdd vddl vss vref25 vref en enc trim0 trim1 trim2 trim3 trim4 trim5
+ lvl0 lvl1 lvl2 lvl3 lvl4 chkhi chklo ready cmp supok

* up-shifters
Xls_en en en_h enb_h vdd vddl vss lsup
Xls_enc enc enc_h encb_h vdd vddl vss lsup
Xls_t0 trim0 trim_h0 trimb_h0 vdd vddl vss lsup
Xls_t1 trim1 trim_h1 trimb_h1 vdd vddl vss lsup
Xls_t2 trim2 trim_h2 trimb_h2 vdd vddl vss lsup
Xls_t3 trim3 trim_h3 trimb_h3 vdd vddl vss lsup
Xls_t4 trim4 trim_h4 trimb_h4 vdd vddl vss lsup
Xls_t5 trim5 trim_h5 trimb_h5 vdd vddl vss lsup
Xls_l0 lvl0 lvl_h0 lvlb_h0 vdd vddl vss lsup
Xls_l1 lvl1 lvl_h1 lvlb_h1 vdd vddl vss lsup
Xls_l2 lvl2 lvl_h2 lvlb_h2 vdd vddl vss lsup
Xls_l3 lvl3 lvl_h3 lvlb_h3 vdd vddl vss lsup
Xls_l4 lvl4 lvl_h4 lvlb_h4 vdd vddl vss lsup
Xls_chkhi chkhi chkhi_h chkhib_h vdd vddl vss lsup
Xls_chklo chklo chklo_h chklob_h vdd vddl vss lsup

* core
Xcore vdd vss en_h enb_h trimb_h0 trimb_h1 trimb_h2 trimb_h3 trimb_h4 trimb_h5
+ lvl_h0 lvl_h1 lvl_h2 lvl_h3 lvl_h4 pb ready_h vref_core namret_core
Xsw vref_core vref en_h encb_h vdd vss vrefsw

* calibration-only blocks
Xdiv vref25 tap enc_h encb_h chkhi_h chkhib_h chklo_h chklob_h pb
+ lvl_h0 lvl_h1 lvl_h2 lvl_h3 lvl_h4 lvlb_h0 lvlb_h1 lvlb_h2 lvlb_h3 lvlb_h4 vdd vss rdiv
Xsense vdd sense enc_h vss vdd_sense
Xcmp_ref vref_core tap cmp_h enc_h encb_h pb vdd vss cmp
Xcmp_sup sense vref25 supok_h enc_h encb_h pb vdd vss cmp

* down-shifters
Xld_ready ready_h ready vddl vss lsdn
Xld_cmp cmp_h cmp vddl vss lsdn
Xld_sup supok_h supok vddl vss lsdn

* unused shifter outputs
Cwt0 trim_h0 vss 2f
Cwt1 trim_h1 vss 2f
Cwt2 trim_h2 vss 2f
Cwt3 trim_h3 vss 2f
Cwt4 trim_h4 vss 2f
Cwt5 trim_h5 vss 2f
Cwtap tap vss 10f
Cwsense sense vss 5f
.ends namret_analog
