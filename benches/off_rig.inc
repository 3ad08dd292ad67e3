* OFF rig: whole namret through power-up, OFF, one calibration and OFF again, at the highest supply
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
Von on_src 0 pwl(0 0 100u 0 100.1u {vddl} 190u {vddl} 190.1u 0)
Vsel_hi sel_hi 0 {vddl}
Vclk clk_src 0 pulse(0 {vddl} 2u 1n 1n 2u 4u)
Xbon on on_src vddl 0 sg13g2_buf_1
Xbs0 sel0 0 vddl 0 sg13g2_buf_1
Xbs1 sel1 0 vddl 0 sg13g2_buf_1
Xbs2 sel2 sel_hi vddl 0 sg13g2_buf_1
Xbclk clk clk_src vddl 0 sg13g2_buf_1

* shared reference over its line, present through the calibration
Vr25 r25_src 0 pwl(0 2.5 190u 2.5 190.1u 0)
Rline r25_src vref25 5k
Cpin vref25 0 10p

Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1
Cdone done 0 5f
Cfail fail 0 5f

Xdut vdd vddl 0 on sel0 sel1 sel2 clk vref25 vref done fail namret
