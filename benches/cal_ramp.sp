Namret calibration on a slow and on a stalled supply ramp, whole circuit
.param ramp_case=1
* case 1 ramps in 1 ms, case 2 ramps at the cal bench's rate but stalls at 2.4 V for 100 us
.param ramp_time={ramp_case == 1 ? 1m : 10u} stall={ramp_case == 1 ? 1n : 100u}
.param t_stall={ramp_time*2.4/vdd} t_up={t_stall + stall + ramp_time*(vdd - 2.4)/vdd}
.param release={t_up + 100u} stop_time={t_up + 130u}
* the slow ramp has nothing faster than the clock's edges, which set their own steps
.param max_step={ramp_case == 1 ? 1u : 200n}
* reltol=1e-3 as in cal. The 1 ms ramp at slow then takes 7 minutes against about 20 at 1e-4, and still
* reads +0.22 % and a t_ready of 22.7 us.
.options method=gear reltol=1e-3 klu
Vdd vdd 0 pwl(0 0 {t_stall} 2.4 {t_stall + stall} 2.4 {t_up} {vdd})
.include cal_rig.inc
.include cal_run.inc
.end
