* rdiv: buffered rhigh divider, taps at 10, 15, 18, 20 and 25 units (written by cir/rdiv_gen.py)

.subckt rdiv vref25 tap enc encb chkhi chkhib chklo chklob pb lvl0 lvl1 lvl2 lvl3 lvl4
+ lvlb0 lvlb1 lvlb2 lvlb3 lvlb4 vdd vss

* string, node sK sits K units above VSS
XRtop top s25 vss rhigh w=1u l=44.78u b=0  $ up to 25.6786 units
XRs25 s25 fnorm vss rhigh w=1u l=10.08u b=0  $ up to 25.0000 units
XRfnorm fnorm fhi vss rhigh w=1u l=55.89u b=0  $ up to 24.8472 units
XRfhi fhi s23 vss rhigh w=1u l=66.03u b=0  $ up to 24.0004 units
XR23 s23 s22 vss rhigh w=1u l=66u b=0  $ the shortest 1 um unit that holds the 1.0 V tap within 0.5 % at 3 sigma of mismatch
XR22 s22 s21 vss rhigh w=1u l=66u b=0
XR21 s21 s20 vss rhigh w=1u l=66u b=0
XR20 s20 s19 vss rhigh w=1u l=66u b=0
XR19 s19 s18 vss rhigh w=1u l=66u b=0
XR18 s18 s17 vss rhigh w=1u l=66u b=0
XR17 s17 s16 vss rhigh w=1u l=66u b=0
XR16 s16 s15 vss rhigh w=1u l=66u b=0
XR15 s15 s14 vss rhigh w=1u l=66u b=0
XR14 s14 s13 vss rhigh w=1u l=66u b=0
XR13 s13 s12 vss rhigh w=1u l=66u b=0
XR12 s12 s11 vss rhigh w=1u l=66u b=0
XR11 s11 s10 vss rhigh w=1u l=66u b=0
XR10 s10 s9 vss rhigh w=1u l=66u b=0
XR9 s9 s8 vss rhigh w=1u l=66u b=0
XR8 s8 s7 vss rhigh w=1u l=66u b=0
XR7 s7 s6 vss rhigh w=1u l=66u b=0
XR6 s6 s5 vss rhigh w=1u l=66u b=0
XR5 s5 s4 vss rhigh w=1u l=66u b=0
XR4 s4 s3 vss rhigh w=1u l=66u b=0
XR3 s3 s2 vss rhigh w=1u l=66u b=0
XR2 s2 s1 vss rhigh w=1u l=66u b=0
XR1 s1 vss vss rhigh w=1u l=66u b=0

* bias copy from the core
XMBP1 pc   pb   vdd  vdd  sg13_hv_pmos w=4u l=4u ng=1     $ same size as the core diode, 0.5 uA at tt
XMBP2 pc   pb   vdd  vdd  sg13_hv_pmos w=4u l=4u ng=1     $ second copy, 1 uA into the mirror
XMBE  nb   encb pc   vdd  sg13_hv_pmos w=2u l=0.5u ng=1   $ enable switch
XMBD1 nb   nb   vss  vss  sg13_hv_nmos w=2u l=4u ng=1     $ mirror unit, long L for accuracy
XMBD2 nb   nb   vss  vss  sg13_hv_nmos w=2u l=4u ng=1     $ mirror unit
XMBK  nb   encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ holds the mirror off when disabled

* tail
XMT1  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1  $ 12.5 uA at tt, so the string's share of it, and with it the lag, stays small at code 63
XMT2  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT3  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT4  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT5  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT6  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT7  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT8  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT9  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMT10  tail nb   ts   vss  sg13_hv_nmos w=5u l=4u ng=1
XMTS  ts   enc  vss  vss  sg13_hv_nmos w=4u l=0.5u ng=1   $ opens the tail when disabled

* input pair, VREF25 on XM1 and the feedback node on XM2
XM1   d1   vref25 tail vss sg13_hv_nmos w=40u l=4u ng=4   $ 160 um2 for 0.8 mV sigma across the pair
XM2   top  fb   tail vss  sg13_hv_nmos w=40u l=4u ng=4    $ matched to XM1

* mirror load
XM3   d1   d1   vdd  vdd  sg13_hv_pmos w=40u l=4u ng=4    $ wide for a low saturation voltage, top reaches VDD - 0.35 V at slow
XM4   top  d1   vdd  vdd  sg13_hv_pmos w=40u l=4u ng=4    $ matched to XM3

* disable clamps
XMPU  d1   enc  vdd  vdd  sg13_hv_pmos w=1u l=0.5u ng=1   $ mirror gates to VDD
XMPD  top  encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ string top low, so the string draws nothing
XMFD  fb   encb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1   $ the PMOS mux opens near 0 V, so fb is held low here

* feedback mux: fhi in CHKHI, top in CHKLO, fnorm otherwise
XMFH  fb   chkhib fhi vdd sg13_hv_pmos w=1u l=0.5u ng=1   $ carries no current, only the gate of XM2
XMFL  fb   chklob top vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMFN1 fb   chkhi fn   vdd sg13_hv_pmos w=1u l=0.5u ng=1   $ two in series, on only with both checks low
XMFN2 fn   chklo fnorm vdd sg13_hv_pmos w=1u l=0.5u ng=1

* FB takes the top's swing through CFF above the pole of the strips and XM2's gate
XCFF  top  fb   cap_cmim w=26u l=26u                     $ about 1 pF

* tap mux, NMOS up to 1.5 V and PMOS from 1.8 V
XMS0  tap  lvl0  s10  vss  sg13_hv_nmos w=1u l=0.5u ng=1  $ 2 V of gate drive at slow
XMS1  tap  lvl1  s15  vss  sg13_hv_nmos w=2u l=0.5u ng=1  $ 1.5 V of gate drive and body effect, so twice as wide
XMS2  tap  lvlb2 s18  vdd  sg13_hv_pmos w=2u l=0.5u ng=1  $ lowest PMOS tap, twice as wide
XMS3  tap  lvlb3 s20  vdd  sg13_hv_pmos w=1u l=0.5u ng=1
XMS4  tap  lvlb4 s25  vdd  sg13_hv_pmos w=1u l=0.5u ng=1

.ends rdiv
