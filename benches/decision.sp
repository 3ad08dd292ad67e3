Namret comparator decision time on a one-code step at the calibrated code, analog side
.include search.inc

.control

* a fresh power-up at the calibrated code with the comparators on, then one code up (VREF below the
* tap, CMP falls) at 70 us and back (CMP rises) at 80 us, the steps written before the run
let half = v(vddl)[length(time) - 1]/2
set half = "$&half"
set code = "$&code"
let low = code
if low gt 62
  let low = 62
end
let high = low + 1
alter vmode dc = 1
foreach k 5 4 3 2 1 0
  let weight = 2^$k
  let before = floor(low/weight) - 2*floor(low/(2*weight))
  let after = floor(high/weight) - 2*floor(high/(2*weight))
  alter vfix$k pwl = [ 0 $&before 70.0137u $&before 70.024u $&after 80.0137u $&after 80.024u $&before ]
end
tran 50n 90u 0 200n
meas tran t_fall when v(cmp)=$half td=70.0137u fall=1
meas tran t_rise when v(cmp)=$half td=80.0137u rise=1
let decision_us = 1e6*(t_fall - 70.0137u)
if 1e6*(t_rise - 80.0137u) gt decision_us
  let decision_us = 1e6*(t_rise - 80.0137u)
end
print decision_us
echo "code = $code"
.endc
.end
