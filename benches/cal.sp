Namret calibration, whole circuit
.param ramp=10u release=110u stop_time=150u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
.include cal_rig.inc
.end
