Namret VREF noise estimate from .noise at the code of nominal R, analog side
.include ../cir/namret_core.sp
.include ../cir/vrefsw.sp

.param sel=4 vdd=3.3
.param lsel={sel > 4 ? 0 : sel}
.param level={lsel == 0 ? 1.0 : lsel == 1 ? 1.5 : lsel == 2 ? 1.8 : lsel == 3 ? 2.0 : 2.5}
.param code={lsel == 1 ? 27 : 21}
.param l0={lsel == 0 ? vdd : 0} l1={lsel == 1 ? vdd : 0} l2={lsel == 2 ? vdd : 0}
.param l3={lsel == 3 ? vdd : 0} l4={lsel == 4 ? vdd : 0}
.options method=gear reltol=1e-4

* the trim bits go in inverted, each at VDD or VSS
.param b0={floor(code/1)%2 ? 0 : vdd} b1={floor(code/2)%2 ? 0 : vdd} b2={floor(code/4)%2 ? 0 : vdd}
.param b3={floor(code/8)%2 ? 0 : vdd} b4={floor(code/16)%2 ? 0 : vdd} b5={floor(code/32)%2 ? 0 : vdd}

Vsupply vdd 0 {vdd} ac 1
Ven en 0 {vdd}
Venb enb 0 0
Vb0 tb0 0 {b0}
Vb1 tb1 0 {b1}
Vb2 tb2 0 {b2}
Vb3 tb3 0 {b3}
Vb4 tb4 0 {b4}
Vb5 tb5 0 {b5}
Vl0 lv0 0 {l0}
Vl1 lv1 0 {l1}
Vl2 lv2 0 {l2}
Vl3 lv3 0 {l3}
Vl4 lv4 0 {l4}

Xcore vdd 0 en enb tb0 tb1 tb2 tb3 tb4 tb5 lv0 lv1 lv2 lv3 lv4 pb ready vref_core namret_core
Vencl enc 0 0
Vench encb 0 {vdd}
Xsw vref_core vref en encb vdd 0 vrefsw
Xload 0 vref 0 0 sg13_hv_nmos w=20u l=2u ng=1

.control
op
let vref_op = v(vref)
let idd_op_ua = -i(Vsupply)*1e6
print vref_op idd_op_ua
noise v(vref) Vsupply dec 20 1 1meg
let spectrum = noise1.onoise_spectrum
let frequency = noise1.frequency
let density_nv_1k = 1e9*spectrum[60]
let noise_uv_rms = 1e6*noise2.onoise_total
print frequency[60] density_nv_1k noise_uv_rms
.endc
.end
