Namret comparator decision time on a one-code step at the calibrated code, analog side
.include search.inc

* ENC on again at 105.5 us, after the search's reading of VREF, on the rig's own PWL
.param enc_again=105.5u
.control

* comparators on again at the calibrated code
let vl = v(vddl)[length(time) - 1]
let half = vl/2
let now = now + 12u
delete all
stop when time > $&now
resume

* one code up (VREF below the tap, CMP falls) and back (CMP rises), 10 us each
let decision_us = 0
foreach step 1 0
  let trial = code + $step
  let tnow = time[length(time) - 1] + 513.7n
  let tedge = tnow + 10.3n
  foreach k 5 4 3 2 1 0
    let weight = 2^$k
    let drive = vl*(floor(trial/weight) - 2*floor(trial/(2*weight)))
    let old = v(tsrc$k)[length(time) - 1]
    alter vt$k pwl = [ 0 $&old $&tnow $&old $&tedge $&drive ]
  end
  let edge = tnow
  let now = now + 10u
  delete all
  stop when time > $&now
  resume
  if $step eq 1
    meas tran t_cross when v(cmp)=$&half td=$&edge fall=1
  else
    meas tran t_cross when v(cmp)=$&half td=$&edge rise=1
  end
  let taken_us = 1e6*(t_cross - edge)
  if taken_us gt decision_us
    let decision_us = taken_us
  end
end
print decision_us code
.endc
.end
