Namret line regulation, code frozen, analog side
.include search.inc
.control

* continue from the calibrated state at 3.0 V, 3.6 V and back at the corner's VDD
let vdd_corner = v(vdd)[length(time) - 1]
set vdd_corner = "$&vdd_corner"
let point = 0
foreach supply 3.0 3.6 $vdd_corner
  alter vsupply dc = $supply
  let from = now + 10u
  let now = now + 15u
  delete all
  stop when time > $&now
  resume
  meas tran vref_point avg v(vref) from=$&from to=$&now
  if point eq 0
    let vref_low = vref_point
  end
  if point eq 1
    let vref_high = vref_point
  end
  if point eq 2
    let vref_back = vref_point
  end
  let point = point + 1
end
let line_pct_per_v = 100*(vref_high - vref_low)/level/0.6
let line_repeat_pct = 100*(vref_back/vref_cal - 1)
print line_pct_per_v line_repeat_pct code
.endc
.end
