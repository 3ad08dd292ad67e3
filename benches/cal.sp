Namret calibration, whole circuit
.param ramp=10u release=100u stop_time=130u max_step=200n
* reltol=1e-3 gives the codes of 1e-4 and errors within 0.001 % at tt, slow and fast, in three quarters of the
* time, and KLU factors the extracted blocks about three times faster than the default solver
.options method=gear reltol=1e-3 klu
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
.include cal_rig.inc
.include cal_run.inc
.end
