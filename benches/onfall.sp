Namret with ON falling in the middle of the search and rising again, whole circuit
.param ramp=10u release=150u stop_time=170u max_step=200n
.options method=gear reltol=1e-3 klu
.csparam on_fall={on_fall}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
.include cal_rig.inc

* after the rig, whose own values would otherwise stand
.param on_fall=50.5u on_back=60u
.include cal_run.inc

* The pin must stay low from ON's fall until the switch closes, a cycle before the second DONE
.control
meas tran t_done_again when v(done)=0.5 rise=1
let pin_until = t_done_again - 5u
meas tran pin_high max v(vref) from=$&on_fall to=$&pin_until
let pin_before_done_mv = 1000*pin_high
print pin_before_done_mv
.endc
.end
