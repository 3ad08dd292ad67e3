Divider alone: TAP against VREF25 at each level in normal feedback, bias copy at the core's nominal 0.5 uA
.include ../../cir/rdiv.sp

.options method=gear reltol=1e-4
.param sel=0 vdd=3.3
.param level={sel == 0 ? 1.0 : sel == 1 ? 1.5 : sel == 2 ? 1.8 : sel == 3 ? 2.0 : 2.5}

Vsupply vdd 0 {vdd}
Vref vref25 0 2.5
Vlevel nlevel 0 {level}

* bias gate from a diode the size of the core's, on its own supply
Vbias vbias 0 {vdd}
Xdiode pb pb vbias vbias sg13_hv_pmos w=4u l=4u ng=1
Ibias pb 0 0.5u

* enabled, both checks off, the level's switch on
Venc enc 0 {vdd}
Vencb encb 0 0
Vchkhi chkhi 0 0
Vchkhib chkhib 0 {vdd}
Vchklo chklo 0 0
Vchklob chklob 0 {vdd}
Vl0 lvl0 0 {sel == 0 ? vdd : 0}
Vl1 lvl1 0 {sel == 1 ? vdd : 0}
Vl2 lvl2 0 {sel == 2 ? vdd : 0}
Vl3 lvl3 0 {sel == 3 ? vdd : 0}
Vl4 lvl4 0 {sel == 4 ? vdd : 0}
Vlb0 lvlb0 0 {sel == 0 ? 0 : vdd}
Vlb1 lvlb1 0 {sel == 1 ? 0 : vdd}
Vlb2 lvlb2 0 {sel == 2 ? 0 : vdd}
Vlb3 lvlb3 0 {sel == 3 ? 0 : vdd}
Vlb4 lvlb4 0 {sel == 4 ? 0 : vdd}

Xdut vref25 tap enc encb chkhi chkhib chklo chklob pb lvl0 lvl1 lvl2 lvl3 lvl4
+ lvlb0 lvlb1 lvlb2 lvlb3 lvlb4 vdd 0 rdiv

* the comparator's input on the tap
Xgate 0 tap 0 0 sg13_hv_nmos w=20u l=2u ng=2

.control
set num_threads=1
op
let tap_ratio_pct = 100*(v(tap)/v(vref25)/(v(nlevel)/2.5) - 1)
let idd_divider_ua = -1e6*i(vsupply)
print tap_ratio_pct idd_divider_ua
.endc
.end
