* rdiv: 25-unit rhigh divider on VREF25 with a one-hot tap mux

* encb is not used inside, because the string is switched only at its foot where an NMOS has full gate drive.
.subckt rdiv vref25 tap enc encb lvl0 lvl1 lvl2 lvl3 lvl4 lvlb0 lvlb1 lvlb2 lvlb3 lvlb4 vdd vss

* string, node sK sits K units above the foot
XR25  vref25 s24    vss rhigh w=1u l=110u b=0  $ 1 um wide for matching, 110 um keeps the string under 1 uA at bcs and 70 C
XR24  s24    s23    vss rhigh w=1u l=110u b=0
XR23  s23    s22    vss rhigh w=1u l=110u b=0
XR22  s22    s21    vss rhigh w=1u l=110u b=0
XR21  s21    s20    vss rhigh w=1u l=110u b=0
XR20  s20    s19    vss rhigh w=1u l=110u b=0
XR19  s19    s18    vss rhigh w=1u l=110u b=0
XR18  s18    s17    vss rhigh w=1u l=110u b=0
XR17  s17    s16    vss rhigh w=1u l=110u b=0
XR16  s16    s15    vss rhigh w=1u l=110u b=0
XR15  s15    s14    vss rhigh w=1u l=110u b=0
XR14  s14    s13    vss rhigh w=1u l=110u b=0
XR13  s13    s12    vss rhigh w=1u l=110u b=0
XR12  s12    s11    vss rhigh w=1u l=110u b=0
XR11  s11    s10    vss rhigh w=1u l=110u b=0
XR10  s10    s9     vss rhigh w=1u l=110u b=0
XR9   s9     s8     vss rhigh w=1u l=110u b=0
XR8   s8     s7     vss rhigh w=1u l=110u b=0
XR7   s7     s6     vss rhigh w=1u l=110u b=0
XR6   s6     s5     vss rhigh w=1u l=110u b=0
XR5   s5     s4     vss rhigh w=1u l=110u b=0
XR4   s4     s3     vss rhigh w=1u l=110u b=0
XR3   s3     s2     vss rhigh w=1u l=110u b=0
XR2   s2     s1     vss rhigh w=1u l=110u b=0
XR1   s1     foot   vss rhigh w=1u l=110u b=0

* enable at the foot
XMEN  foot   enc    vss  vss  sg13_hv_nmos w=10u l=0.5u ng=2   $ 0.16 kOhm at slow, which moves a tap by 0.01 %

* tap mux, NMOS up to 1.5 V and PMOS from 1.8 V
XMS0  tap    lvl0   s10  vss  sg13_hv_nmos w=1u l=0.5u ng=1    $ 2 V of gate drive, 2.7 kOhm at slow
XMS1  tap    lvl1   s15  vss  sg13_hv_nmos w=2u l=0.5u ng=1    $ 1.5 V of gate drive and body effect, so twice as wide (2.5 kOhm)
XMS2  tap    lvlb2  s18  vdd  sg13_hv_pmos w=2u l=0.5u ng=1    $ lowest PMOS tap, twice as wide (9.3 kOhm)
XMS3  tap    lvlb3  s20  vdd  sg13_hv_pmos w=1u l=0.5u ng=1    $ 13 kOhm, fine for a gate load
XMS4  tap    lvlb4  vref25 vdd sg13_hv_pmos w=1u l=0.5u ng=1   $ 8.6 kOhm, fine for a gate load

* wire load estimates
C1 tap  vss 5f
C2 s10 vss 2f
C3 s15 vss 2f
C4 s18 vss 2f
C5 s20 vss 2f
C6 foot vss 2f

.ends rdiv
