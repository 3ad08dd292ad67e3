* vrefsw: VREF pin switch, open while the comparators run so the search's trial steps stay inside
.subckt vrefsw vrefi vref enc encb vdd vss

* transmission gate, closed whenever ENC is low (OFF, start-up, after DONE)
XM1 vrefi encb vref vss sg13_hv_nmos w=1u l=0.5u ng=1   $ passes the low levels, 3.0 V of gate at slow
XM2 vrefi enc vref vdd sg13_hv_pmos w=2u l=0.5u ng=1    $ passes the high levels, where the NMOS runs out of drive

* wire loads
C1 vrefi vss 3f
C2 vref vss 5f
.ends vrefsw
