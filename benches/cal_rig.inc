* Calibration rig: whole namret with its pins, reference line and load
.include ../cir/namret.sp
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp

.param sel=4 vddl=1.2 vdd=3.3
.param lsel={sel > 4 ? 0 : sel}
.param level={lsel == 0 ? 1.0 : lsel == 1 ? 1.5 : lsel == 2 ? 1.8 : lsel == 3 ? 2.0 : 2.5}
.csparam level={level}
.param s0={vddl*(floor(sel/1)%2)} s1={vddl*(floor(sel/2)%2)} s2={vddl*(floor(sel/4)%2)}

* logic rail
Vddl vddl 0 {vddl}

* pins through kit buffers with real edges
* ON rises at 100 ns; a bench may set on_fall and on_back to cycle it
.param on_fall=1 on_back=2
Von on_src 0 pwl(0 0 100n {vddl} {on_fall} {vddl} {on_fall + 100n} 0 {on_back} 0 {on_back + 100n} {vddl})
Vsel0 sel0_src 0 {s0}
Vsel1 sel1_src 0 {s1}
Vsel2 sel2_src 0 {s2}
Vclk clk_src 0 pulse(0 {vddl} 2u 1n 1n 2u 4u)
Xbon on on_src vddl 0 sg13g2_buf_1
Xbs0 sel0 sel0_src vddl 0 sg13g2_buf_1
Xbs1 sel1 sel1_src vddl 0 sg13g2_buf_1
Xbs2 sel2 sel2_src vddl 0 sg13g2_buf_1
Xbclk clk clk_src vddl 0 sg13g2_buf_1

* shared 2.5 V reference over its line, released after start-up
Vr25 r25_src 0 pwl(0 2.5 {release} 2.5 {release+100n} 0)
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam avg_from={stop_time-20u}
Rline r25_src vref25 5k
Cpin vref25 0 10p

* master-stage OTA input
Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1
Cdone done 0 5f
Cfail fail 0 5f

Xdut vdd vddl 0 on sel0 sel1 sel2 clk vref25 vref done fail namret
