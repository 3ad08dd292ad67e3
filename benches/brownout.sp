Namret brown-out between two decisions of the search, whole circuit
.param ramp=10u release=110u stop_time=130u max_step=200n
.options method=gear reltol=1e-3 klu

* VDD down to 0.3 V for 0.5 us, back at 35.5 us, half a microsecond before a decision's sample at 36 us
.param dip_from=34.95u
Vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip_from} {vdd} {dip_from + 50n} 0.3 {dip_from + 500n} 0.3
+ {dip_from + 550n} {vdd})
.include cal_rig.inc
.include cal_run.inc
.end
