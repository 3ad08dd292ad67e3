Namret calibration without the shared reference, whole circuit
.param ramp=10u release=1n stop_time=110u max_step=200n
.options method=gear reltol=1e-3 klu
.csparam ramp={ramp}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
.include cal_rig.inc

* The line is released at 1 ns and pulled to VSS through its 5 kOhm, as the substrate must leave it
.control
save v(vref) v(done) v(fail) v(vddl)
tran 100n $&stop_time 0 $&max_step
let last = length(time) - 1
let vddl_run = v(vddl)[last]

* DONE over the whole run and FAIL at the end, in % of VDDL
let done_max_pct = 100*vecmax(v(done))/vddl_run
let fail_end_pct = 100*v(fail)[last]/vddl_run

* VREF pin from the end of the supply ramp on
meas tran vref_high max v(vref) from=$&ramp
meas tran vref_low min v(vref) from=$&ramp
let vref_pin_max_mv = 1000*abs(vref_high)
if abs(vref_low) gt abs(vref_high)
  let vref_pin_max_mv = 1000*abs(vref_low)
end
print done_max_pct fail_end_pct vref_pin_max_mv
.endc
.end
