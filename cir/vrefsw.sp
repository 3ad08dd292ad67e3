* vrefsw: VREF pin switch, closed only while EN is high and ENC low, the pin held low otherwise
.subckt vrefsw vrefi vref en encb vdd vss

* OPEN = NAND(EN, ENCB). When ON falls in the search, EN falls at once while ENCB rises slowly from its
* shifter, so OPEN stays high throughout and the switch never passes the core's VREF node, which still
* holds a level until the core's clamp has pulled it down.
XM7 open en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XM8 open encb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XM9 open en mid vss sg13_hv_nmos w=1u l=0.5u ng=1       $ twice the inverter's NMOS for the series pair
XM10 mid encb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XM11 close open vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XM12 close open vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* transmission gate
XM1 vrefi close vref vss sg13_hv_nmos w=1u l=0.5u ng=1   $ passes the low levels, 3.0 V of gate at slow
XM2 vrefi open vref vdd sg13_hv_pmos w=2u l=0.5u ng=1    $ passes the high levels, where the NMOS runs out of drive

* pin held low while the switch is open, so that a master stage sees no start-up kick or trial step
XM3 vref open vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

.ends vrefsw
