Supply sense alone: SENSE against VDD x 25/29, enabled
.include ../../cir/vdd_sense.sp

.param vdd=3.3
Vsupply vdd 0 {vdd}
Venc enc 0 {vdd}
Xdut vdd sense enc 0 vdd_sense

.control
set num_threads=1
op
let sense_ratio_pct = 100*(v(sense)/v(vdd)/(25/29) - 1)
let idd_sense_ua = -1e6*i(vsupply)
print sense_ratio_pct idd_sense_ua
.endc
.end
