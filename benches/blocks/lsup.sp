Namret up-shifter alone: output levels and delay, and OUT at power-up without VDDL
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4
.csparam half={vdd/2} half_low={vddl/2}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* IN from a kit buffer, up at 10 us and down at 20 us, each output on twice the 10 fF of a gate row
Vin in_src 0 pwl(0 0 10u 0 10.001u {vddl} 20u {vddl} 20.001u 0)
Xbin in in_src vddl 0 sg13g2_buf_1
Xshift in out outb vdd vddl 0 lsup
Cout out 0 20f
Coutb outb 0 20f

* VDD ramping in 10 us with VDDL still at 0, where the latch must settle low
Vramp vdd_ramp 0 pwl(0 0 10u {vdd})
Xcold 0 out_cold outb_cold vdd_ramp 0 0 lsup
Ccold out_cold 0 20f
Ccoldb outb_cold 0 20f

.control
set num_threads=1
save v(in) v(out) v(outb) v(out_cold)
tran 5n 30u
meas tran out_low find v(out) at=9.5u
meas tran out_high find v(out) at=19.5u
meas tran outb_low find v(outb) at=19.5u
meas tran t_in_up when v(in)=$&half_low rise=1
meas tran t_out_up when v(out)=$&half rise=1
meas tran t_in_down when v(in)=$&half_low fall=1
meas tran t_out_down when v(out)=$&half fall=1
meas tran cold_max max v(out_cold) from=0 to=30u
let lsup_high_pct = 100*out_high/half/2
let lsup_low_pct = 100*max(abs(out_low), abs(outb_low))/half/2
let rise_ns = 1e9*(t_out_up - t_in_up)
let fall_ns = 1e9*(t_out_down - t_in_down)
let delay_ns = max(rise_ns, fall_ns)
let cold_out_v = cold_max
print lsup_high_pct lsup_low_pct rise_ns fall_ns delay_ns cold_out_v
.endc
.end
