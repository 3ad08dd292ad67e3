* Calibration run: one transient, then the current after DONE, the code and the VREF peak
.control
save v(vdd) v(vref) i(Vdd) v(done) v(vddl) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
tran 100n $&stop_time 0 $&max_step
let read_at = stop_time - 1u
meas tran idd_avg avg i(Vdd) from=$&avg_from to=$&stop_time
meas tran vddl_run find v(vddl) at=$&read_at
meas tran t_done when v(done)=0.5 rise=1
let idd_on_ua = -idd_avg*1e6
let t_done_us = t_done*1e6

* highest VREF from ON's rise to DONE, start-up kick and trial steps
meas tran vref_peak max v(vref) from=0 to=$&t_done
let vref_peak_pct = 100*(vref_peak/level - 1)

* trim bits read against half of VDDL
let code = 0
foreach k 0 1 2 3 4 5
  meas tran bit find v(xdut.trim$k) at=$&read_at
  let code = code + 2^$k*(bit gt vddl_run/2)
end
print idd_on_ua code t_done_us vref_peak_pct
wrdata cal.dat v(vdd) v(vref)
.endc
