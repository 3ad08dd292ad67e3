Namret reference line into an unpowered and OFF copy, analog side
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp

.options method=gear reltol=1e-4
.param vdd=3.3 vddl=1.2 vddl_on=1

* VDD from 0 to 3.6 V in 1 ms, then the corner's supply in OFF
Vdd vdd 0 pwl(0 0 1m 3.6 1.1m {vdd})
Vddl vddl 0 {vddl_on*vddl}

* reference line driven hard, so its whole current is the copy's
Vr25 vref25 0 2.5

* every logic-side input low through kit buffers, as in OFF
Xben en 0 vddl 0 sg13g2_buf_1
Xbenc enc 0 vddl 0 sg13g2_buf_1
Xbt0 t0 0 vddl 0 sg13g2_buf_1
Xbt1 t1 0 vddl 0 sg13g2_buf_1
Xbt2 t2 0 vddl 0 sg13g2_buf_1
Xbt3 t3 0 vddl 0 sg13g2_buf_1
Xbt4 t4 0 vddl 0 sg13g2_buf_1
Xbt5 t5 0 vddl 0 sg13g2_buf_1
Xbl0 l0 0 vddl 0 sg13g2_buf_1
Xbl1 l1 0 vddl 0 sg13g2_buf_1
Xbl2 l2 0 vddl 0 sg13g2_buf_1
Xbl3 l3 0 vddl 0 sg13g2_buf_1
Xbl4 l4 0 vddl 0 sg13g2_buf_1
Xbchkhi chkhi 0 vddl 0 sg13g2_buf_1
Xbchklo chklo 0 vddl 0 sg13g2_buf_1

Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1

Xdut vdd vddl 0 vref25 vref en enc t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 chkhi chklo ready cmp supok
+ namret_analog

.control
save i(vr25) v(vdd)
tran 1u 1.3m 0 2u

* largest line current either way, over the ramp and then in OFF
meas tran ramp_high max i(vr25) from=0 to=1m
meas tran ramp_low min i(vr25) from=0 to=1m
meas tran off_high max i(vr25) from=1.2m to=1.3m
meas tran off_low min i(vr25) from=1.2m to=1.3m
foreach part ramp off
  let line_unpowered_pa = 1e12*abs({$part}_high)
  if abs({$part}_low) gt abs({$part}_high)
    let line_unpowered_pa = 1e12*abs({$part}_low)
  end
  print line_unpowered_pa
end
.endc
.end
