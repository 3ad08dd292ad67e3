Namret down-shifter level check
.param vddl=1.2 vdd=3.3
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* VDD-level input through 100 kOhm, as from READY or a comparator, low then high
Vin in_src 0 pwl(0 0 5u 0 5.1u {vdd})
Rin in_src in 100k
Xshift in out vddl 0 lsdn
Xnext out_logic out vddl 0 sg13g2_buf_1
Cnext out_logic 0 5f

.control
save v(out) v(vddl)
tran 10n 10u 0 50n
meas tran out_low find v(out) at=4.5u
meas tran out_high find v(out) at=9.5u
meas tran rail find v(vddl) at=9.5u
let lsdn_low_pct = 100*out_low/rail
let lsdn_high_pct = 100*out_high/rail
print lsdn_low_pct lsdn_high_pct
.endc
.end
