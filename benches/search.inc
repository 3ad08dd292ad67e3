* Trim search rig: namret_analog, searched from .control as the logic does
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp

* ENC rises at 30.5 us and falls at 95.5 us on a PWL of its own, since each of its edges switches the
* comparators and the divider at once. The other logic inputs move on PWL edges that the .control sets
* off the round times at which the search stops, 10.3 ns long. As in the sequencer, a trim bit moves on a
* rising clock edge and CMP is read 6 us later, at the next falling edge but one, 8 us a bit. Steps made by altering DC
* values, an altered ENC and edges at round offsets stopped about one mismatch draw in a hundred with
* "Timestep too small", whatever the method and tolerance. 10 aF on every node took through draws that
* still stopped, and KLU factors this circuit about four times faster than the default solver.
.options method=gear reltol=1e-3 klu cshunt=1e-17

.param sel=4 vddl=1.2 vdd=3.3
.param lsel={sel > 4 ? 0 : sel}
.param level={lsel == 0 ? 1.0 : lsel == 1 ? 1.5 : lsel == 2 ? 1.8 : lsel == 3 ? 2.0 : 2.5}
.param rawcode={lsel == 1 ? 27 : 21}

* supplies, VDD ramped in 10 us then held by a DC source the benches can alter
Vsupply vdd vramp dc {vdd}
Vramp vramp 0 pwl(0 {-vdd} 10u 0)
Vddl vddl 0 {vddl}

* numbers for .control
Vlevel nlevel 0 {level}
Vrawcode nraw 0 {rawcode}

* logic-side inputs through kit buffers
Ven en_src 0 pwl(0 0 10u 0 10.1u {vddl})
.param enc_again=1
Venc srcenc 0 pwl(0 0 30.5u 0 30.51u {vddl} 95.5u {vddl} 95.51u 0 {enc_again} 0 {enc_again + 10n} {vddl})
Vt0 tsrc0 0 pwl(0 0 1 0)
Vt1 tsrc1 0 pwl(0 0 1 0)
Vt2 tsrc2 0 pwl(0 0 1 0)
Vt3 tsrc3 0 pwl(0 0 1 0)
Vt4 tsrc4 0 pwl(0 0 1 0)
Vt5 tsrc5 0 pwl(0 0 1 0)
Vchkhi srcchkhi 0 pwl(0 0 1 0)
Vchklo srcchklo 0 pwl(0 0 1 0)
Vl0 l0_src 0 {lsel == 0 ? vddl : 0}
Vl1 l1_src 0 {lsel == 1 ? vddl : 0}
Vl2 l2_src 0 {lsel == 2 ? vddl : 0}
Vl3 l3_src 0 {lsel == 3 ? vddl : 0}
Vl4 l4_src 0 {lsel == 4 ? vddl : 0}

Xben en en_src vddl 0 sg13g2_buf_1
Xbenc enc srcenc vddl 0 sg13g2_buf_1
Xbt0 t0 tsrc0 vddl 0 sg13g2_buf_1
Xbt1 t1 tsrc1 vddl 0 sg13g2_buf_1
Xbt2 t2 tsrc2 vddl 0 sg13g2_buf_1
Xbt3 t3 tsrc3 vddl 0 sg13g2_buf_1
Xbt4 t4 tsrc4 vddl 0 sg13g2_buf_1
Xbt5 t5 tsrc5 vddl 0 sg13g2_buf_1
Xbl0 l0 l0_src vddl 0 sg13g2_buf_1
Xbl1 l1 l1_src vddl 0 sg13g2_buf_1
Xbl2 l2 l2_src vddl 0 sg13g2_buf_1
Xbl3 l3 l3_src vddl 0 sg13g2_buf_1
Xbl4 l4 l4_src vddl 0 sg13g2_buf_1
Xbchkhi chkhi srcchkhi vddl 0 sg13g2_buf_1
Xbchklo chklo srcchklo vddl 0 sg13g2_buf_1

* shared reference over its line
Vr25 r25_src 0 2.5
Rline r25_src vref25 5k
Cpin vref25 0 10p

* master-stage OTA input
Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1

Xdut vdd vddl 0 vref25 vref en enc t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 chkhi chklo ready cmp supok
+ namret_analog

.control
save v(vref) v(vdd) v(cmp) v(vddl) v(nlevel) v(nraw) v(xdut.tap) v(vref25) i(vr25) i(vsupply)
+ v(srcenc) v(tsrc0) v(tsrc1) v(tsrc2) v(tsrc3) v(tsrc4) v(tsrc5) v(srcchkhi) v(srcchklo)
if $?search_temp
  option temp=$search_temp
end

* A transient that stops early leaves every later measure at its old value, so each step checks
* that it reached its end, and a stopped search prints nothing.
let stopped = 0

* power-up at the code of nominal R, EN rising at 10 us
stop when time > 10u
tran 50n 2m 0 200n
let last = length(time) - 1
if time[last] lt 10u
  let stopped = 1
end
let vl = v(vddl)[last]
let level = v(nlevel)[last]
let code = v(nraw)[last]
let tnow = time[last] + 513.7n
let tedge = tnow + 10.3n
foreach b 5 4 3 2 1 0
  let weight = 2^$b
  let drive = vl*(floor(code/weight) - 2*floor(code/(2*weight)))
  let old = v(tsrc$b)[length(time) - 1]
  alter vt$b pwl = [ 0 $&old $&tnow $&old $&tedge $&drive ]
end
delete all
stop when time > 30u
resume
if time[length(time) - 1] lt 30u
  let stopped = 1
end
meas tran vref_raw avg v(vref) from=26u to=30u
let vref_raw_pct = 100*(vref_raw/level - 1)

* search: ENC and code 32, then a bit from the MSB every 8 us
let code = 32
let tnow = time[length(time) - 1] + 513.7n
let tedge = tnow + 10.3n
foreach b 5 4 3 2 1 0
  let weight = 2^$b
  let drive = vl*(floor(code/weight) - 2*floor(code/(2*weight)))
  let old = v(tsrc$b)[length(time) - 1]
  alter vt$b pwl = [ 0 $&old $&tnow $&old $&tedge $&drive ]
end
let now = 38u
delete all
stop when time > $&now
resume
if time[length(time) - 1] lt now
  let stopped = 1
end

* own line current and supply current, settled with the comparators on
meas tran line_avg avg i(vr25) from=34u to=38u
meas tran idd_search avg i(vsupply) from=34u to=38u
let line_pa = 1e12*abs(line_avg)
let idd_search_ua = -1e6*idd_search
if $?line_copies
  let sink = $line_copies*abs(line_avg)
  alter isink dc = $&sink
end

let next = 42u
foreach b 5 4 3 2 1 0
  let now = next
  delete all
  stop when time > $&now
  resume
  let last = length(time) - 1
  if time[last] lt now
    let stopped = 1
  end
  if v(cmp)[last] lt vl/2
    let code = code - 2^$b
  end
  if $b gt 0
    let code = code + 2^($b - 1)
  end
  let tnow = time[last] + 2013.7n
  let tedge = tnow + 10.3n
  let next = tnow + 6u
  foreach k 5 4 3 2 1 0
    let weight = 2^$k
    let drive = vl*(floor(code/weight) - 2*floor(code/(2*weight)))
    let old = v(tsrc$k)[length(time) - 1]
    alter vt$k pwl = [ 0 $&old $&tnow $&old $&tedge $&drive ]
  end
end
let tap_ratio_pct = 100*(v(xdut.tap)[last]/v(vref25)[last]/(level/2.5) - 1)

* end of range: one more decision against a tap 3 % further out, a clock cycle after the last code
let failed = 0
let tnow = time[length(time) - 1] + 6013.7n
let tedge = tnow + 10.3n
let zero = 0
if code eq 63
  alter vchkhi pwl = [ 0 $&zero $&tnow $&zero $&tedge $&vl ]
end
if code eq 0
  alter vchklo pwl = [ 0 $&zero $&tnow $&zero $&tedge $&vl ]
end

* The end check's decision slot is kept whatever the code, because ENC falls at a fixed time
let now = tnow + 6u
delete all
stop when time > $&now
resume
let last = length(time) - 1
if time[last] lt now
  let stopped = 1
end
if code eq 63 and v(cmp)[last] gt vl/2
  let failed = 1
end
if code eq 0 and v(cmp)[last] lt vl/2
  let failed = 1
end

* comparators and divider off at 95.5 us, the checks 2 us later, calibrated VREF
let tnow = time[length(time) - 1] + 2513.7n
let tedge = tnow + 10.3n
if code eq 63
  alter vchkhi pwl = [ 0 $&vl $&tnow $&vl $&tedge $&zero ]
end
if code eq 0
  alter vchklo pwl = [ 0 $&vl $&tnow $&vl $&tedge $&zero ]
end
let from = now + 6u
let now = now + 10u
delete all
stop when time > $&now
resume
if time[length(time) - 1] lt now
  let stopped = 1
end
meas tran vref_cal avg v(vref) from=$&from to=$&now
meas tran idd_cal avg i(vsupply) from=$&from to=$&now
let vref_err_pct = 100*(vref_cal/level - 1)
let idd_cal_ua = -1e6*idd_cal
let misjudged = 0
if abs(vref_err_pct) le 3 and failed eq 1
  let misjudged = 1
end
if abs(vref_err_pct) gt 3 and failed eq 0
  let misjudged = 1
end

if stopped eq 1
  echo "search stopped early, no figures"
  quit
end
print line_pa idd_search_ua idd_cal_ua failed misjudged
.endc
