* cmp: two-stage open-loop comparator, out high when inp > inn

.subckt cmp inp inn out enc encb pb vdd vss

* bias copy from the core
XMPC  pc   pb   vdd  vdd  sg13_hv_pmos w=4u l=4u ng=1     $ same size as the core diode, 1:1 copy (0.5 uA at tt)
XMPE  nb   encb pc   vdd  sg13_hv_pmos w=2u l=0.5u ng=1   $ enable switch, low drop at 1.3 uA
XMND  nb   nb   vss  vss  sg13_hv_nmos w=2u l=4u ng=1     $ mirror unit, long L for accuracy
XMNK  nb   encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ holds the mirror off when disabled

* tail, two mirror units for about 1 uA
XMT1  tail nb   ts   vss  sg13_hv_nmos w=2u l=4u ng=1     $ mirror unit
XMT2  tail nb   ts   vss  sg13_hv_nmos w=2u l=4u ng=1     $ mirror unit
XMTS  ts   enc  vss  vss  sg13_hv_nmos w=2u l=0.5u ng=1   $ opens the tail when disabled, full gate drive keeps its drop small

* input pair
XM1   o1   inp  tail vss  sg13_hv_nmos w=20u l=2u ng=4    $ area 40 um2 for 1.1 mV sigma per device, weak inversion, four fingers for a low row
XM2   d1   inn  tail vss  sg13_hv_nmos w=20u l=2u ng=4    $ matched to XM1

* mirror load
XM3   d1   d1   vdd  vdd  sg13_hv_pmos w=10u l=10u ng=2   $ area 100 um2, low gm keeps its offset share small, two fingers for ABBA
XM4   o1   d1   vdd  vdd  sg13_hv_pmos w=10u l=10u ng=2   $ matched to XM3

* dummies at the ends of the pair and of the load, on d1 to keep o1 light
XMD1  d1   vss  d1   vss  sg13_hv_nmos w=5u l=0.5u ng=1
XMD2  d1   vss  d1   vss  sg13_hv_nmos w=5u l=0.5u ng=1
XMD3  d1   vdd  d1   vdd  sg13_hv_pmos w=5u l=0.5u ng=1
XMD4  d1   vdd  d1   vdd  sg13_hv_pmos w=5u l=0.5u ng=1

* second stage
XM5   out  o1   vdd  vdd  sg13_hv_pmos w=2u l=2u ng=1     $ W/L of XM4 so it trips near balance, small gate keeps o1 fast
XM6   out  nb   vss  vss  sg13_hv_nmos w=2u l=4u ng=1     $ one mirror unit, half the tail current

* disable clamps
XMPU  o1   enc  vdd  vdd  sg13_hv_pmos w=1u l=0.5u ng=1   $ pulls the second-stage gate to VDD, else XM5 draws tens of uA
XMPD  out  encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ holds the output low

.ends cmp
