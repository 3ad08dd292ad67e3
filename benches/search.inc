* Trim search rig: namret_analog, searched from .control as the logic does
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp

* The search and the readings are DC settles, which a looser reltol reaches in a little over half the time.
* In trim_mc at tt on the extracted core, 149 of 150 mismatch samples end at the same code as with
* reltol=1e-4, and one, whose decision was marginal, one code higher.
.options method=gear reltol=1e-3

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
Venc enc_src 0 dc 0
Vt0 t0_src 0 dc 0
Vt1 t1_src 0 dc 0
Vt2 t2_src 0 dc 0
Vt3 t3_src 0 dc 0
Vt4 t4_src 0 dc 0
Vt5 t5_src 0 dc 0
Vl0 l0_src 0 {lsel == 0 ? vddl : 0}
Vl1 l1_src 0 {lsel == 1 ? vddl : 0}
Vl2 l2_src 0 {lsel == 2 ? vddl : 0}
Vl3 l3_src 0 {lsel == 3 ? vddl : 0}
Vl4 l4_src 0 {lsel == 4 ? vddl : 0}
Xben en en_src vddl 0 sg13g2_buf_1
Xbenc enc enc_src vddl 0 sg13g2_buf_1
Xbt0 t0 t0_src vddl 0 sg13g2_buf_1
Xbt1 t1 t1_src vddl 0 sg13g2_buf_1
Xbt2 t2 t2_src vddl 0 sg13g2_buf_1
Xbt3 t3 t3_src vddl 0 sg13g2_buf_1
Xbt4 t4 t4_src vddl 0 sg13g2_buf_1
Xbt5 t5 t5_src vddl 0 sg13g2_buf_1
Xbl0 l0 l0_src vddl 0 sg13g2_buf_1
Xbl1 l1 l1_src vddl 0 sg13g2_buf_1
Xbl2 l2 l2_src vddl 0 sg13g2_buf_1
Xbl3 l3 l3_src vddl 0 sg13g2_buf_1
Xbl4 l4 l4_src vddl 0 sg13g2_buf_1

* shared reference over its line
Vr25 r25_src 0 2.5
Rline r25_src vref25 5k
Cpin vref25 0 10p

* master-stage OTA input
Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1

Xdut vdd vddl 0 vref25 vref en enc t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 ready cmp supok namret_analog

.control
save v(vref) v(vdd) v(cmp) v(vddl) v(nlevel) v(nraw) v(xdut.tap) v(vref25)
if $?search_temp
  option temp=$search_temp
end

* power-up at the code of nominal R, EN rising at 10 us
stop when time > 10u
tran 50n 2m 0 200n
let last = length(time) - 1
let vl = v(vddl)[last]
let level = v(nlevel)[last]
let code = v(nraw)[last]
foreach b 5 4 3 2 1 0
  let weight = 2^$b
  let drive = vl*(floor(code/weight) - 2*floor(code/(2*weight)))
  alter vt$b dc = $&drive
end
delete all
stop when time > 30u
resume
meas tran vref_raw avg v(vref) from=26u to=30u
let vref_raw_pct = 100*(vref_raw/level - 1)

* search: ENC, two cycles of settling, then one 4 us cycle a bit from the MSB
let code = 32
foreach b 5 4 3 2 1 0
  let weight = 2^$b
  let drive = vl*(floor(code/weight) - 2*floor(code/(2*weight)))
  alter vt$b dc = $&drive
end
alter venc dc = $&vl
let now = 38u
delete all
stop when time > $&now
resume
foreach b 5 4 3 2 1 0
  let now = now + 4u
  delete all
  stop when time > $&now
  resume
  let last = length(time) - 1
  if v(cmp)[last] lt vl/2
    let code = code - 2^$b
  end
  if $b gt 0
    let code = code + 2^($b - 1)
  end
  foreach k 5 4 3 2 1 0
    let weight = 2^$k
    let drive = vl*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vt$k dc = $&drive
  end
end
let tap_ratio_pct = 100*(v(xdut.tap)[last]/v(vref25)[last]/(level/2.5) - 1)

* comparators off, calibrated VREF
alter venc dc = 0
let from = now + 6u
let now = now + 10u
delete all
stop when time > $&now
resume
meas tran vref_cal avg v(vref) from=$&from to=$&now
let vref_err_pct = 100*(vref_cal/level - 1)
.endc
