Namret OFF current, whole circuit
.include ../cir/namret.sp
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp

.param vddl=1.32 vdd=3.6
.options method=gear reltol=1e-4

* one run, four cases: VDD up before VDDL (50 to 60 us), ON low from power-up (90 to 100 us),
* after a completed calibration (210 to 230 us), VDDL up before VDD (300 to 320 us)
Vdd vdd 0 pwl(0 0 10u {vdd} 230u {vdd} 240u 0 260u 0 270u {vdd})
Vddl vddl 0 pwl(0 0 60u 0 70u {vddl})

* pins through kit buffers, SEL = 4 for the largest branch current
Von on_src 0 pwl(0 0 100u 0 100.1u {vddl} 180u {vddl} 180.1u 0)
Vsel_hi sel_hi 0 {vddl}
Vclk clk_src 0 pulse(0 {vddl} 2u 1n 1n 2u 4u)
Xbon on on_src vddl 0 sg13g2_buf_1
Xbs0 sel0 0 vddl 0 sg13g2_buf_1
Xbs1 sel1 0 vddl 0 sg13g2_buf_1
Xbs2 sel2 sel_hi vddl 0 sg13g2_buf_1
Xbclk clk clk_src vddl 0 sg13g2_buf_1

* shared reference over its line, present through the calibration
Vr25 r25_src 0 pwl(0 2.5 180u 2.5 180.1u 0)
Rline r25_src vref25 5k
Cpin vref25 0 10p

Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1
Cdone done 0 5f

Xdut vdd vddl 0 on sel0 sel1 sel2 clk vref25 vref done namret

.control
save i(Vdd) v(done) v(vref)
tran 100n 320u 0 200n
compose window_from values 50u 90u 210u 300u
compose window_to values 60u 100u 230u 320u
let case = 0
while case lt 4
  let from = window_from[case]
  let to = window_to[case]
  meas tran idd_case avg i(Vdd) from=$&from to=$&to
  let idd_off_na = -idd_case*1e9
  print idd_off_na
  let case = case + 1
end

* DONE must have risen before ON fell, else case 3 is no completed calibration
meas tran t_done when v(done)=0.5 rise=1
let t_done_us = t_done*1e6
print t_done_us

* VREF from ON's rise at 100 us (SEL 4) to DONE, on a supply that is already up
meas tran vref_restart max v(vref) from=100u to=$&t_done
let vref_restart_peak_pct = 100*(vref_restart/2.5 - 1)
print vref_restart_peak_pct
.endc
.end
