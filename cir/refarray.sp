* refarray: PMOS copy and the five level branches
.subckt refarray vdd vss pb enb lvl0 lvl1 lvl2 lvl3 lvl4 vref

XM24 vref pb vdd vdd sg13_hv_pmos w=8u l=4u ng=2       $ twice M1 for 1 uA, not cascoded because 2.5 V leaves 0.5 V at VDD = 3.0 V

* 1.0 V: triode/saturation pair
XM14 vref vref n0 vss sg13_hv_nmos w=1u l=3.7u ng=1    $ saturated, L sets 1.0 V at code 27, tt
XM15 n0 vref s0 vss sg13_hv_nmos w=1u l=3.7u ng=1      $ triode, same gate
XM9 s0 lvl0 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, drop trimmed out

* 1.5 V: two stacked near threshold
XM16 vref vref n1 vss sg13_hv_nmos w=4.5u l=2u ng=1    $ wide, near threshold at 1 uA
XM17 n1 n1 s1 vss sg13_hv_nmos w=4.5u l=2u ng=1        $ matches XM16
XM10 s1 lvl1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* 1.8 V: two stacked
XM18 vref vref n2 vss sg13_hv_nmos w=1u l=2.2u ng=1    $ L sets 1.8 V at code 27, tt
XM19 n2 n2 s2 vss sg13_hv_nmos w=1u l=2.2u ng=1        $ matches XM18
XM11 s2 lvl2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* 2.0 V: two stacked
XM20 vref vref n3 vss sg13_hv_nmos w=1u l=3.85u ng=1   $ L sets 2.0 V at code 27, tt
XM21 n3 n3 s3 vss sg13_hv_nmos w=1u l=3.85u ng=1       $ matches XM20
XM12 s3 lvl3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* 2.5 V: two stacked, most overdrive
XM22 vref vref n4 vss sg13_hv_nmos w=1u l=11u ng=1     $ long, most overdrive, 2.5 V at code 27, tt
XM23 n4 n4 s4 vss sg13_hv_nmos w=1u l=11u ng=1         $ matches XM22
XM13 s4 lvl4 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* clamp while EN is low
XM33 vref enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1  $ small, M24 is off when it is on

Cwn0 n0 vss 2f
Cwn1 n1 vss 2f
Cwn2 n2 vss 2f
Cwn3 n3 vss 2f
Cwn4 n4 vss 2f
Cwvref vref vss 5f
.ends refarray
