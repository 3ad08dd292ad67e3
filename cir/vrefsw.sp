* vrefsw: VREF pin switch, open and held low from EN's rise until the search ends
.subckt vrefsw vrefi vref enc encb vdd vss

* transmission gate, closed in OFF and after the search
XM1 vrefi encb vref vss sg13_hv_nmos w=1u l=0.5u ng=1   $ passes the low levels, 3.0 V of gate at slow
XM2 vrefi enc vref vdd sg13_hv_pmos w=2u l=0.5u ng=1    $ passes the high levels, where the NMOS runs out of drive

* pin held low while the switch is open, so that a master stage sees no start-up kick or trial step
XM3 vref enc vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1

* wire loads
C1 vrefi vss 3f
C2 vref vss 5f
.ends vrefsw
