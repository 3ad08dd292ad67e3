Namret reference line into an unpowered and OFF copy, analog side
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp

.options method=gear reltol=1e-4
.param vdd=3.3 vddl=1.2 vddl_on=1

* VDD from 0 to 3.6 V in 0.2 V steps of 200 us, then the corner's supply in OFF. Gates on VREF25
* whose channels follow VDD push their charge into the line while VDD moves (about 1.3 pC a
* power-up, 44 nA at slow on a 1 ms ramp). No junction carries it, and at 0.6 V it takes about
* 100 us to die away, so the current is read at the end of each step.
Vdd vdd 0 pwl(0 0 200u 0.0 200.1u 0.2 400u 0.2 400.1u 0.4 600u 0.4 600.1u 0.6
+ 800u 0.6 800.1u 0.8 1000u 0.8 1000.1u 1.0 1200u 1.0 1200.1u 1.2 1400u 1.2 1400.1u 1.4
+ 1600u 1.4 1600.1u 1.6 1800u 1.6 1800.1u 1.8 2000u 1.8 2000.1u 2.0 2200u 2.0 2200.1u 2.2
+ 2400u 2.2 2400.1u 2.4 2600u 2.4 2600.1u 2.6 2800u 2.6 2800.1u 2.8 3000u 2.8 3000.1u 3.0
+ 3200u 3.0 3200.1u 3.2 3400u 3.2 3400.1u 3.4 3600u 3.4 3600.1u 3.6 3800u 3.6 3800.1u {vdd})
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
tran 1u 4m 0 2u

* largest settled line current either way, over the last 50 us of each step and then in OFF
let step = 1
let largest = 0
while step le 19
  let to = 200u*step
  let from = to - 50u
  if step eq 19
    let from = 3900u
    let to = 4000u
  end
  meas tran line_step avg i(vr25) from=$&from to=$&to
  if abs(line_step) gt largest
    let largest = abs(line_step)
  end
  if step eq 18
    let line_unpowered_pa = 1e12*largest
    print line_unpowered_pa
    let largest = 0
  end
  let step = step + 1
end
let line_unpowered_pa = 1e12*largest
print line_unpowered_pa
.endc
.end
