* refarray: PMOS copy and the five level branches
.subckt refarray vdd vss pb hold lvl0 lvl1 lvl2 lvl3 lvl4 vref

XM24 vref pb vdd vdd sg13_hv_pmos w=8u l=4u ng=2       $ twice M1, not cascoded because 2.5 V leaves 0.5 V at VDD = 3.0 V

* 1.0 V: triode/saturation pair
XM14 vref vref n0 vss sg13_hv_nmos w=1u l=4.86u ng=1    $ saturated, L sets 1.0 V at code 21, tt
XM15 n0 vref s0 vss sg13_hv_nmos w=1u l=4.86u ng=1      $ triode, same gate
XM9 s0 lvl0 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, drop trimmed out

* 1.5 V: triode/saturation pair over an rhigh drop
* R16 takes about half a volt of the level from the pair, whose overdrive alone drifted +8.7 %. Its drop
* still rises by about 1900 ppm/K, since the bias current goes as 1/(mu R^2), and is the larger part of
* this level's drift.
XM16 vref vref n1 vss sg13_hv_nmos w=1u l=2.855u ng=1  $ saturated, L and R16 put VREF mid-step at tt, slow and fast, where CMP decides fastest
XM17 n1 vref r1 vss sg13_hv_nmos w=1u l=2.855u ng=1    $ triode, same gate
XR16A r1 r1b vss rhigh w=0.5u l=39.075u b=0           $ six minimum-width strips, each matched to a 1 by 85.7 um strip with its heads
XR16B r1b r1c vss rhigh w=0.5u l=39.075u b=0
XR16C r1c r1d vss rhigh w=0.5u l=39.075u b=0
XR16D r1d r1e vss rhigh w=0.5u l=39.075u b=0
XR16E r1e r1f vss rhigh w=0.5u l=39.075u b=0
XR16F r1f s1 vss rhigh w=0.5u l=39.075u b=0
XM10 s1 lvl1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* 1.8 V: two stacked
XM18 vref vref n2 vss sg13_hv_nmos w=1u l=2.86u ng=1  $ L sets 1.8 V at code 22, tt
XM19 n2 n2 s2 vss sg13_hv_nmos w=1u l=2.86u ng=1      $ matches XM18
XM11 s2 lvl2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* 2.0 V: two stacked
XM20 vref vref n3 vss sg13_hv_nmos w=1u l=5u ng=1     $ L sets 2.0 V at code 21, tt
XM21 n3 n3 s3 vss sg13_hv_nmos w=1u l=5u ng=1         $ matches XM20
XM12 s3 lvl3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* 2.5 V: two stacked, most overdrive
XM22 vref vref n4 vss sg13_hv_nmos w=1u l=14.12u ng=1   $ long, most overdrive, 2.5 V at code 20, tt, mid-step as XM16
XM23 n4 n4 s4 vss sg13_hv_nmos w=1u l=14.12u ng=1       $ matches XM22
XM13 s4 lvl4 vss vss sg13_hv_nmos w=2u l=0.5u ng=1     $ select, as XM9

* clamp until the bias loop runs
XM33 vref hold vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ holds VREF low in OFF and through the start-up kick

.ends refarray
