Namret comparator alone: trip point and decision time at the 1.0 V and 2.5 V levels
.param vdd=3.3 vddl=1.2
.param ibias=0.35u
.options method=gear reltol=1e-4
.csparam half={vdd/2}
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* PB from a diode of the core's size at the core's branch current
Ibias pb 0 {ibias}
Xdiode pb pb vdd vdd sg13_hv_pmos w=4u l=4u ng=2

* enabled, loaded by a down-shifter as in the macro
Venc enc 0 {vdd}
Vencb encb 0 0
Vinn inn 0 dc 1.0
Vinp inp 0 dc 1.0 pwl(0 1.0)
Xcmp inp inn out enc encb pb vdd 0 cmp
Xdown out out_logic vddl 0 lsdn

.control
set num_threads=1
save v(out)
let decision_us = 0
let offset_max_mv = 0
let offset_mv = 0
foreach level 1.0 2.5
  alter vinn dc = $level

  * trip point from a sweep of INP through INN
  let from = $level - 0.01
  let upto = $level + 0.01
  dc vinp $&from $&upto 20u
  meas dc trip when v(out)=$&half rise=1
  let offset_mv = 1000*(trip - $level)

  * one LSB (0.5 % of the level) across the trip point, up at 20 us and down at 40 us
  let low = trip - 0.0025*$level
  let high = trip + 0.0025*$level
  alter vinp pwl = [ 0 $&low 20u $&low 20.001u $&high 40u $&high 40.001u $&low ]
  tran 20n 60u
  meas tran t_up when v(out)=$&half td=20u rise=1
  meas tran t_down when v(out)=$&half td=40u fall=1
  let up_us = 1e6*(t_up - 20u)
  let down_us = 1e6*(t_down - 40u)
  echo level $level V
  print offset_mv up_us down_us
  if up_us gt decision_us
    let decision_us = up_us
  end
  if down_us gt decision_us
    let decision_us = down_us
  end
  if abs(offset_mv) gt abs(offset_max_mv)
    let offset_max_mv = offset_mv
  end
end
print decision_us offset_max_mv
.endc
.end
