Namret down-shifter alone: output levels and delay
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4
.csparam half={vdd/2} half_low={vddl/2}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* VDD-level input with sharp edges, so the delay is the block's own, into a kit buffer as the logic
Vin in 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
Xshift in out vddl 0 lsdn
Xnext out_logic out vddl 0 sg13g2_buf_1
Cnext out_logic 0 5f

.control
set num_threads=1
save v(in) v(out)
tran 5n 30u
meas tran out_low find v(out) at=9.5u
meas tran out_high find v(out) at=19.5u
meas tran t_in_up when v(in)=$&half rise=1
meas tran t_out_up when v(out)=$&half_low rise=1
meas tran t_in_down when v(in)=$&half fall=1
meas tran t_out_down when v(out)=$&half_low fall=1
let lsdn_high_pct = 100*out_high/half_low/2
let lsdn_low_pct = 100*abs(out_low)/half_low/2
let rise_ns = 1e9*(t_out_up - t_in_up)
let fall_ns = 1e9*(t_out_down - t_in_down)
let delay_ns = max(rise_ns, fall_ns)
print lsdn_high_pct lsdn_low_pct rise_ns fall_ns delay_ns
.endc
.end
