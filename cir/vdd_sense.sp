* vdd_sense: SENSE = VDD x 25/29 for the supply check

.subckt vdd_sense vdd sense enc vss

* string, node sK sits K units above the foot
XR29  vdd    s28    vss rhigh w=0.5u l=27.39u b=0  $ 89 kOhm as a 1 x 60 um unit (about 1.3 uA at 3.3 V), narrow because the kit's mismatch depends on area alone
XR28  s28    s27    vss rhigh w=0.5u l=27.39u b=0
XR27  s27    s26    vss rhigh w=0.5u l=27.39u b=0
XR26  s26    sense  vss rhigh w=0.5u l=27.39u b=0
XR25  sense  s24    vss rhigh w=0.5u l=27.39u b=0
XR24  s24    s23    vss rhigh w=0.5u l=27.39u b=0
XR23  s23    s22    vss rhigh w=0.5u l=27.39u b=0
XR22  s22    s21    vss rhigh w=0.5u l=27.39u b=0
XR21  s21    s20    vss rhigh w=0.5u l=27.39u b=0
XR20  s20    s19    vss rhigh w=0.5u l=27.39u b=0
XR19  s19    s18    vss rhigh w=0.5u l=27.39u b=0
XR18  s18    s17    vss rhigh w=0.5u l=27.39u b=0
XR17  s17    s16    vss rhigh w=0.5u l=27.39u b=0
XR16  s16    s15    vss rhigh w=0.5u l=27.39u b=0
XR15  s15    s14    vss rhigh w=0.5u l=27.39u b=0
XR14  s14    s13    vss rhigh w=0.5u l=27.39u b=0
XR13  s13    s12    vss rhigh w=0.5u l=27.39u b=0
XR12  s12    s11    vss rhigh w=0.5u l=27.39u b=0
XR11  s11    s10    vss rhigh w=0.5u l=27.39u b=0
XR10  s10    s9     vss rhigh w=0.5u l=27.39u b=0
XR9   s9     s8     vss rhigh w=0.5u l=27.39u b=0
XR8   s8     s7     vss rhigh w=0.5u l=27.39u b=0
XR7   s7     s6     vss rhigh w=0.5u l=27.39u b=0
XR6   s6     s5     vss rhigh w=0.5u l=27.39u b=0
XR5   s5     s4     vss rhigh w=0.5u l=27.39u b=0
XR4   s4     s3     vss rhigh w=0.5u l=27.39u b=0
XR3   s3     s2     vss rhigh w=0.5u l=27.39u b=0
XR2   s2     s1     vss rhigh w=0.5u l=27.39u b=0
XR1   s1     foot   vss rhigh w=0.5u l=27.39u b=0

* enable at the foot
XMEN  foot   enc    vss  vss  sg13_hv_nmos w=4u l=0.5u ng=1   $ under 1 kOhm, 0.01 % of the ratio

.ends vdd_sense
