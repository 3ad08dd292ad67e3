Namret OFF current, whole circuit
.include off_rig.inc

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
