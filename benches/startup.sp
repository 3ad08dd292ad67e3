Namret bias core start-up, namret_core with a real EN shifter
.include ../cir/namret_core.sp
.include ../cir/lsup.sp

.param ramp_us=0 vddl=1.2 vdd=3.3
* ramp_us = 0 is ON rising at 5 us on a steady supply, otherwise ON is high as VDD ramps
.param t_ramp={max(ramp_us, 0.001)*1u} t_on={ramp_us == 0 ? 5u : 10n}
.param v_start={ramp_us == 0 ? vdd : 0} stop_time={ramp_us*1u + 40u}
.csparam stop_time={stop_time}
.options method=gear reltol=1e-4

* core and shifter on separate sources with one waveform, so the core's current is read alone
Vdd vdd 0 pwl(0 {v_start} {t_ramp} {vdd})
Vdd_shift vdd_shift 0 pwl(0 {v_start} {t_ramp} {vdd})
Vddl vddl 0 {vddl}

* ON through a kit buffer and the EN up-shifter
Von on_src 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vddl})
Xbon on on_src vddl 0 sg13g2_buf_1
Xshift on en enb vdd_shift vddl 0 lsup

* code of nominal R (21) and the 2.5 V branch, held at VDD
Xcore vdd 0 en enb 0 vdd 0 vdd 0 vdd 0 0 0 0 vdd pb ready vref namret_core
Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1

.control
save v(vdd) v(on) i(Vdd)
tran 50n $&stop_time 0 200n
let idd = -i(Vdd)
wrdata startup.dat v(vdd) v(on) idd
.endc
.end
