Namret device voltages through OFF, calibration and OFF again, whole circuit
.include off_rig.inc

.control
tran 100n 320u 0 200n
set filetype=ascii
write stress.raw
.endc
.end
