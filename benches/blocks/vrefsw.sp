Namret pin switch alone: on-resistance over the levels and the pin while open
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}

* closed: EN high and ENCB high. The pin sits 1 mV below the core side, so R = 1 mV / I.
Ven en 0 {vdd}
Vencb encb 0 {vdd}
Vcore vrefi 0 dc 1.0
Epin vref drop vrefi 0 1
Vdrop drop 0 dc -1m
Xsw vrefi vref en encb vdd 0 vrefsw

* open, once with EN low and once with ENCB low, the pin loaded only by a gate
Vcore2 vrefi2 0 pwl(0 0 1u 0 2u 2.5)
Ven2 en2 0 pwl(0 0 30u 0 30.01u {vdd})
Vencb2 encb2 0 pwl(0 {vdd} 30u {vdd} 30.01u 0)
Xopen vrefi2 pin en2 encb2 vdd 0 vrefsw
Xgate 0 pin 0 0 sg13_hv_nmos w=20u l=2u ng=1

.control
set num_threads=1
save i(Vdrop) v(pin)
dc vcore 0.9 2.6 0.01
let ron_kohm = 1e-3*1m/abs(i(Vdrop))
meas dc ron_1v0_kohm find ron_kohm at=1.0
meas dc ron_1v5_kohm find ron_kohm at=1.5
meas dc ron_1v8_kohm find ron_kohm at=1.8
meas dc ron_2v0_kohm find ron_kohm at=2.0
meas dc ron_2v5_kohm find ron_kohm at=2.5
meas dc ron_max_kohm max ron_kohm from=1.0 to=2.5
tran 50n 60u
meas tran pin_en_low max v(pin) from=5u to=30u
meas tran pin_encb_low max v(pin) from=35u to=60u
let pin_open_mv = 1000*max(abs(pin_en_low), abs(pin_encb_low))
print pin_open_mv
.endc
.end
