* Trim search rig: namret_analog, searched by a register in the netlist as the logic does
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp

* The search decides in the netlist: each bit's decision is CMP held on a capacitor at its sample time,
* and every logic input moves on edges placed before the run. Steps made by altering sources in a
* paused transient stopped about one mismatch draw in ten at ff with wcs resistors, 0 C, with "Timestep
* too small", and the same draws ran through with the same edges written in the netlist. As in the
* sequencer, a trim bit moves on a rising clock edge and CMP is sampled 6 us later, 8 us a bit. A
* 1 TOhm shunt on every node let the runs that still stopped at CMP's edges complete, and adds about
* 20 pA to the line current printed here. KLU takes about a tenth less CPU time than Sparse.
.options method=gear reltol=1e-3 klu cshunt=1e-17 rshunt=1e12

.param sel=4 vddl=1.2 vdd=3.3
.param lsel={sel > 4 ? 0 : sel}
.param level={lsel == 0 ? 1.0 : lsel == 1 ? 1.5 : lsel == 2 ? 1.8 : lsel == 3 ? 2.0 : 2.5}
.param rawcode={lsel == 1 ? 27 : 21}

* supplies, VDD ramped in 10 us then held by a DC source the benches can alter
Vsupply vdd vramp dc {vdd}
Vramp vramp 0 pwl(0 {-vdd} 10u 0)
Vddl vddl 0 {vddl}

* numbers for .control
Vlevel nlevel 0 {level}
Vrawcode nraw 0 {rawcode}

* logic-side inputs through kit buffers
Ven en_src 0 pwl(0 0 10u 0 10.1u {vddl})
Venc srcenc 0 pwl(0 0 30.5u 0 30.51u {vddl} 95.5u {vddl} 95.51u 0)

* search phases, 0 to 1 on 10.3 ns edges: the power-up code from 10.5 us, code 32 at 30.5 us, then
* each bit tried at one edge and decided at the next
Vpraw praw 0 pwl(0 0 10.5137u 0 10.524u 1 30.5137u 1 30.524u 0)
Vtry5 try5 0 pwl(0 0 30.5137u 0 30.524u 1)
Vtry4 try4 0 pwl(0 0 44.0137u 0 44.024u 1)
Vtry3 try3 0 pwl(0 0 52.0274u 0 52.0377u 1)
Vtry2 try2 0 pwl(0 0 60.0411u 0 60.0514u 1)
Vtry1 try1 0 pwl(0 0 68.0548u 0 68.0651u 1)
Vtry0 try0 0 pwl(0 0 76.0685u 0 76.0788u 1)
Vkept5 kept5 0 pwl(0 0 44.0137u 0 44.024u 1)
Vkept4 kept4 0 pwl(0 0 52.0274u 0 52.0377u 1)
Vkept3 kept3 0 pwl(0 0 60.0411u 0 60.0514u 1)
Vkept2 kept2 0 pwl(0 0 68.0548u 0 68.0651u 1)
Vkept1 kept1 0 pwl(0 0 76.0685u 0 76.0788u 1)
Vkept0 kept0 0 pwl(0 0 84.0822u 0 84.0925u 1)
Vcheck check 0 pwl(0 0 88.0959u 0 88.1062u 1 96.6u 1 96.6103u 0)

* CMP tracked onto a hold capacitor for 50 ns, 6 us after each trial edge (the MSB 11.5 us after ENC),
* through a transconductance that is off between samples, and leaking 0.01 % in 100 us
Vsample5 sample5 0 pwl(0 0 42u 0 42.01u 1 42.05u 1 42.06u 0)
Vsample4 sample4 0 pwl(0 0 50.0137u 0 50.024u 1 50.0637u 1 50.074u 0)
Vsample3 sample3 0 pwl(0 0 58.0274u 0 58.0377u 1 58.0774u 1 58.0877u 0)
Vsample2 sample2 0 pwl(0 0 66.0411u 0 66.0514u 1 66.0911u 1 66.1014u 0)
Vsample1 sample1 0 pwl(0 0 74.0548u 0 74.0651u 1 74.1048u 1 74.1151u 0)
Vsample0 sample0 0 pwl(0 0 82.0685u 0 82.0788u 1 82.1185u 1 82.1288u 0)
Bhold5 0 hold5 i = 1m*v(sample5)*(v(cmp) - v(hold5))
Bhold4 0 hold4 i = 1m*v(sample4)*(v(cmp) - v(hold4))
Bhold3 0 hold3 i = 1m*v(sample3)*(v(cmp) - v(hold3))
Bhold2 0 hold2 i = 1m*v(sample2)*(v(cmp) - v(hold2))
Bhold1 0 hold1 i = 1m*v(sample1)*(v(cmp) - v(hold1))
Bhold0 0 hold0 i = 1m*v(sample0)*(v(cmp) - v(hold0))
Chold5 hold5 0 1p
Chold4 hold4 0 1p
Chold3 hold3 0 1p
Chold2 hold2 0 1p
Chold1 hold1 0 1p
Chold0 hold0 0 1p
Rhold5 hold5 0 1T
Rhold4 hold4 0 1T
Rhold3 hold3 0 1T
Rhold2 hold2 0 1T
Rhold1 hold1 0 1T
Rhold0 hold0 0 1T
Bq5 q5 0 v = v(hold5)/{vddl}
Bq4 q4 0 v = v(hold4)/{vddl}
Bq3 q3 0 v = v(hold3)/{vddl}
Bq2 q2 0 v = v(hold2)/{vddl}
Bq1 q1 0 v = v(hold1)/{vddl}
Bq0 q0 0 v = v(hold0)/{vddl}

* trim bits: the search, or with mode at 1 a code that a bench sets on the fix sources
.param raw0={rawcode - 2*floor(rawcode/2)} raw1={floor(rawcode/2) - 2*floor(rawcode/4)}
.param raw2={floor(rawcode/4) - 2*floor(rawcode/8)} raw3={floor(rawcode/8) - 2*floor(rawcode/16)}
.param raw4={floor(rawcode/16) - 2*floor(rawcode/32)} raw5={floor(rawcode/32) - 2*floor(rawcode/64)}
Vmode mode 0 0
Vfix0 fix0 0 pwl(0 0 1 0)
Vfix1 fix1 0 pwl(0 0 1 0)
Vfix2 fix2 0 pwl(0 0 1 0)
Vfix3 fix3 0 pwl(0 0 1 0)
Vfix4 fix4 0 pwl(0 0 1 0)
Vfix5 fix5 0 pwl(0 0 1 0)
Bt0 tsrc0 0 v = {vddl}*(v(mode) > 0.5 ? v(fix0) : v(praw)*{raw0} + v(try0)*(1 - v(kept0)) + v(kept0)*v(q0))
Bt1 tsrc1 0 v = {vddl}*(v(mode) > 0.5 ? v(fix1) : v(praw)*{raw1} + v(try1)*(1 - v(kept1)) + v(kept1)*v(q1))
Bt2 tsrc2 0 v = {vddl}*(v(mode) > 0.5 ? v(fix2) : v(praw)*{raw2} + v(try2)*(1 - v(kept2)) + v(kept2)*v(q2))
Bt3 tsrc3 0 v = {vddl}*(v(mode) > 0.5 ? v(fix3) : v(praw)*{raw3} + v(try3)*(1 - v(kept3)) + v(kept3)*v(q3))
Bt4 tsrc4 0 v = {vddl}*(v(mode) > 0.5 ? v(fix4) : v(praw)*{raw4} + v(try4)*(1 - v(kept4)) + v(kept4)*v(q4))
Bt5 tsrc5 0 v = {vddl}*(v(mode) > 0.5 ? v(fix5) : v(praw)*{raw5} + v(try5)*(1 - v(kept5)) + v(kept5)*v(q5))

* end of range: one more decision at code 63 or 0 against a tap 3 % further out
Bchkhi srcchkhi 0 v = {vddl}*v(check)*v(q5)*v(q4)*v(q3)*v(q2)*v(q1)*v(q0)
Bchklo srcchklo 0 v = {vddl}*v(check)*(1 - v(q5))*(1 - v(q4))*(1 - v(q3))*(1 - v(q2))*(1 - v(q1))*(1 - v(q0))
Vl0 l0_src 0 {lsel == 0 ? vddl : 0}
Vl1 l1_src 0 {lsel == 1 ? vddl : 0}
Vl2 l2_src 0 {lsel == 2 ? vddl : 0}
Vl3 l3_src 0 {lsel == 3 ? vddl : 0}
Vl4 l4_src 0 {lsel == 4 ? vddl : 0}

Xben en en_src vddl 0 sg13g2_buf_1
Xbenc enc srcenc vddl 0 sg13g2_buf_1
Xbt0 t0 tsrc0 vddl 0 sg13g2_buf_1
Xbt1 t1 tsrc1 vddl 0 sg13g2_buf_1
Xbt2 t2 tsrc2 vddl 0 sg13g2_buf_1
Xbt3 t3 tsrc3 vddl 0 sg13g2_buf_1
Xbt4 t4 tsrc4 vddl 0 sg13g2_buf_1
Xbt5 t5 tsrc5 vddl 0 sg13g2_buf_1
Xbl0 l0 l0_src vddl 0 sg13g2_buf_1
Xbl1 l1 l1_src vddl 0 sg13g2_buf_1
Xbl2 l2 l2_src vddl 0 sg13g2_buf_1
Xbl3 l3 l3_src vddl 0 sg13g2_buf_1
Xbl4 l4 l4_src vddl 0 sg13g2_buf_1
Xbchkhi chkhi srcchkhi vddl 0 sg13g2_buf_1
Xbchklo chklo srcchklo vddl 0 sg13g2_buf_1

* shared reference over its line, this copy's own current through Vown
Vr25 r25_src 0 2.5
Rline r25_src vref25 5k
Cpin vref25 0 10p
Vown vref25 vref25_dut 0

* master-stage OTA input
Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1

* logic inputs, loaded as in the macro, where each down-shifter drives a kit buffer and 3 fF
Cin_ready ready 0 5f
Cin_cmp cmp 0 5f
Cin_supok supok 0 5f

Xdut vdd vddl 0 vref25_dut vref en enc t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 chkhi chklo ready cmp supok
+ namret_analog

.control
save v(vref) v(vdd) v(cmp) v(vddl) v(nlevel) v(nraw) v(xdut.tap) v(vref25) i(vr25) i(vown) i(vsupply)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
if $?search_temp
  option temp=$search_temp
end

* the whole search in one transient, which later steps of a bench may resume
let now = 104.1u
stop when time > $&now
tran 50n 2m 0 200n
if time[length(time) - 1] lt now
  echo "search stopped early, no figures"
  quit
end
let last = length(time) - 1
let vl = v(vddl)[last]
let level = v(nlevel)[last]

meas tran vref_raw avg v(vref) from=26u to=30u
let vref_raw_pct = 100*(vref_raw/level - 1)

* own line current and supply current, settled with the comparators on
meas tran line_avg avg i(vown) from=34u to=38u
meas tran idd_search avg i(vsupply) from=34u to=38u
let line_pa = 1e12*abs(line_avg)
let idd_search_ua = -1e6*idd_search

* calibrated code from the held decisions, and the tap at the last decision
let code = 0
foreach b 5 4 3 2 1 0
  meas tran held find v(q$b) at=90u
  let code = code + 2^$b*(held gt 0.5)
end
meas tran tap_last find v(xdut.tap) at=82u
meas tran line_last find v(vref25) at=82u
let tap_ratio_pct = 100*(tap_last/line_last/(level/2.5) - 1)

* the end check fails a code at an end of the range that CMP still calls short of the moved tap
meas tran cmp_check find v(cmp) at=94.0959u
let failed = 0
if code eq 63 and cmp_check gt vl/2
  let failed = 1
end
if code eq 0 and cmp_check lt vl/2
  let failed = 1
end

* comparators and divider off at 95.5 us, calibrated VREF
meas tran vref_cal avg v(vref) from=100.1u to=104.1u
meas tran idd_cal avg i(vsupply) from=100.1u to=104.1u
let vref_err_pct = 100*(vref_cal/level - 1)
let idd_cal_ua = -1e6*idd_cal
let misjudged = 0
if abs(vref_err_pct) le 3 and failed eq 1
  let misjudged = 1
end
if abs(vref_err_pct) gt 3 and failed eq 0
  let misjudged = 1
end
print line_pa idd_search_ua idd_cal_ua failed misjudged
.endc
