Namret divider buffer: settling, tap ratios and loop gain in each feedback mode, analog side
.include ../cir/namret_analog.sp
.include ../cir/namret_core.sp
.include rdiv_open.inc

.options method=gear reltol=1e-4 itl1=500
.param sel=4 vddl=1.2 vdd=3.3
.param lsel={sel > 4 ? 0 : sel}
.param level={lsel == 0 ? 1.0 : lsel == 1 ? 1.5 : lsel == 2 ? 1.8 : lsel == 3 ? 2.0 : 2.5}
.param rawcode={lsel == 1 ? 27 : 21}

* The transient ramps VDD and raises EN. The DC values are those of the running copy, for the .ac.
Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vddl vddl 0 {vddl}
Vlevel nlevel 0 {level}
Vrawcode nraw 0 {rawcode}

* Logic-side inputs through kit buffers, stepped sources through 20 ns of RC. The buffer's tail is
* a copy of the core's current, which follows the code, so each mode runs at the code where the
* search uses it: that of nominal R for the normal mode, 63 for CHKHI and 0 for CHKLO.
Ven en_src 0 dc {vddl} pwl(0 0 10u 0 10.1u {vddl})
Venc enc_step 0 dc 0
Vchkhi chkhi_step 0 dc 0
Vchklo chklo_step 0 dc 0
Vt0 t0_step 0 dc {vddl*(floor(rawcode/1)%2)}
Vt1 t1_step 0 dc {vddl*(floor(rawcode/2)%2)}
Vt2 t2_step 0 dc {vddl*(floor(rawcode/4)%2)}
Vt3 t3_step 0 dc {vddl*(floor(rawcode/8)%2)}
Vt4 t4_step 0 dc {vddl*(floor(rawcode/16)%2)}
Vt5 t5_step 0 dc {vddl*(floor(rawcode/32)%2)}
Vl0 l0_src 0 {lsel == 0 ? vddl : 0}
Vl1 l1_src 0 {lsel == 1 ? vddl : 0}
Vl2 l2_src 0 {lsel == 2 ? vddl : 0}
Vl3 l3_src 0 {lsel == 3 ? vddl : 0}
Vl4 l4_src 0 {lsel == 4 ? vddl : 0}
Rsenc enc_step enc_src 10k
Rschkhi chkhi_step chkhi_src 10k
Rschklo chklo_step chklo_src 10k
Rst0 t0_step t0_src 10k
Rst1 t1_step t1_src 10k
Rst2 t2_step t2_src 10k
Rst3 t3_step t3_src 10k
Rst4 t4_step t4_src 10k
Rst5 t5_step t5_src 10k
Csenc enc_src 0 2p
Cschkhi chkhi_src 0 2p
Cschklo chklo_src 0 2p
Cst0 t0_src 0 2p
Cst1 t1_src 0 2p
Cst2 t2_src 0 2p
Cst3 t3_src 0 2p
Cst4 t4_src 0 2p
Cst5 t5_src 0 2p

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
Xbchkhi chkhi chkhi_src vddl 0 sg13g2_buf_1
Xbchklo chklo chklo_src vddl 0 sg13g2_buf_1

* shared reference over its line
Vr25 r25_src 0 2.5
Rline r25_src vref25 5k
Cpin vref25 0 10p

Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1

* The comparator output is not called cmp: signoff would read a line that names the cell cmp as an
* instance of it and rename the probes under xdut for a flattened cell.
Xdut vdd vddl 0 vref25 vref en enc t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 chkhi chklo ready cmp_out supok
+ namret_analog

* An open copy of the divider on the running copy's own bias and control nets, for the loop gain by
* voltage and by current injection at XM2's gate. Its tap carries a comparator input as TAP does.
Xopen vref25 tap_open xdut.enc_h xdut.encb_h xdut.chkhi_h xdut.chkhib_h xdut.chklo_h xdut.chklob_h xdut.pb
+ xdut.lvl_h0 xdut.lvl_h1 xdut.lvl_h2 xdut.lvl_h3 xdut.lvl_h4
+ xdut.lvlb_h0 xdut.lvlb_h1 xdut.lvlb_h2 xdut.lvlb_h3 xdut.lvlb_h4 vdd 0 fb_open g_open rdiv_open
Vprobe g_open fb_open dc 0 ac 0
Iprobe 0 g_open dc 0 ac 0
Xtap_open 0 tap_open 0 0 sg13_hv_nmos w=20u l=2u ng=2

.control
save v(xdut.tap) v(vref25) v(xdut.xdiv.fb) v(xdut.xdiv.top) v(xdut.pb) v(vddl) v(nlevel) v(nraw)
* currents from the open copy, whose devices keep their names after extraction
save @n.xopen.xmbp1.nsg13_hv_pmos[ids] @n.xopen.xmbp2.nsg13_hv_pmos[ids]
save @n.xopen.xm3.nsg13_hv_pmos[ids] @n.xopen.xm4.nsg13_hv_pmos[ids]

* core running, then ENC at 30 us and each feedback mode in turn for 16 us
stop when time > 30u
tran 20n 200u 0 100n
let last = length(time) - 1
let vl = v(vddl)[last]
set vl = "$&vl"
let level = v(nlevel)[last]
let raw = v(nraw)[last]
set raw = "$&raw"
alter venc dc = $vl
compose mode_gain values 1 1.03 0.97
foreach mode 0 1 2
  if $mode eq 1
    alter vchkhi dc = $vl
    foreach b 0 1 2 3 4 5
      alter vt$b dc = $vl
    end
  end
  if $mode eq 2
    alter vchkhi dc = 0
    alter vchklo dc = $vl
    foreach b 0 1 2 3 4 5
      alter vt$b dc = 0
    end
  end
  let edge = 30u + 16u*$mode
  let now = edge + 16u
  delete all
  stop when time > $&now
  resume
  let last = length(time) - 1
  if time[last] lt now
    echo "Error: the transient stopped short of $&now s"
    quit
  end

  * settled: the last time the tap was more than 0.1 % from its final value
  let final = v(xdut.tap)[last]
  let outside = (abs(v(xdut.tap) - final) gt 1e-3*final)*(time gt edge)
  let settle_us = 1e6*(vecmax(outside*time) - edge)
  let gain = mode_gain[$mode]
  let tap_ratio_pct = 100*(final/v(vref25)[last]/(level/2.5)/gain - 1)
  let feedback_mv = 1e3*(v(xdut.xdiv.fb)[last] - v(vref25)[last])
  let bias = @n.xopen.xmbp1.nsg13_hv_pmos[ids] + @n.xopen.xmbp2.nsg13_hv_pmos[ids]
  let load = @n.xopen.xm3.nsg13_hv_pmos[ids] + @n.xopen.xm4.nsg13_hv_pmos[ids]
  let idd_divider_ua = 1e6*abs(bias[last] + load[last])
  echo "feedback mode $mode (0 normal, 1 CHKHI, 2 CHKLO)"
  print settle_us tap_ratio_pct feedback_mv idd_divider_ua
  if $mode eq 0
    let buffer_offset_mv = feedback_mv
    print buffer_offset_mv
  end
  let top = v(xdut.xdiv.top)[last]
  let pb = v(xdut.pb)[last]
  set top_$mode = "$&top"
  set pb_$mode = "$&pb"
end

* Loop gain by Middlebrook's double injection. Each .ac's operating point is checked against the
* running transient, because a bare .op of the self-biased core may pick its dead state.
delete all
foreach mode 0 1 2
  alter vchkhi dc = 0
  alter vchklo dc = 0
  let code = $raw
  set top_tran = $top_0
  set pb_tran = $pb_0
  if $mode eq 1
    alter vchkhi dc = $vl
    let code = 63
    set top_tran = $top_1
    set pb_tran = $pb_1
  end
  if $mode eq 2
    alter vchklo dc = $vl
    let code = 0
    set top_tran = $top_2
    set pb_tran = $pb_2
  end
  foreach b 0 1 2 3 4 5
    let weight = 2^$b
    let drive = $vl*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vt$b dc = $&drive
  end
  op
  let top_error = abs(v(xdut.xdiv.top) - $top_tran)
  let pb_error = abs(v(xdut.pb) - $pb_tran)
  let copy_error = abs(v(xopen.top) - v(xdut.xdiv.top))
  if top_error gt 1e-3 or pb_error gt 1e-3 or copy_error gt 0.05
    echo "Error: the operating point of feedback mode $mode differs from the transient"
    quit
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let voltage_ratio = -{$voltage_plot}.v(fb_open)/{$voltage_plot}.v(g_open)
  let current_ratio = i(vprobe)/(1 - i(vprobe))
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let size = mag(loop)
  let phase = 180/pi*cph(loop)
  let points = length(size)
  let k = 0
  let found = 0
  while k lt points - 1
    if found eq 0 and size[k] ge 1 and size[k + 1] lt 1
      let found = 1
      let share = ln(size[k])/(ln(size[k]) - ln(size[k + 1]))
      let rdiv_ugf_khz = 1e-3*frequency[k]*exp(share*ln(frequency[k + 1]/frequency[k]))
      let rdiv_pm_deg = 180 + phase[k] + share*(phase[k + 1] - phase[k])
    end
    let k = k + 1
  end
  if found eq 0
    echo "Error: the loop gain of feedback mode $mode never falls through 1"
    quit
  end
  let rdiv_dc_gain_db = db(size[0])
  echo "feedback mode $mode (0 normal, 1 CHKHI, 2 CHKLO)"
  print rdiv_ugf_khz rdiv_pm_deg rdiv_dc_gain_db
end
.endc
.end
