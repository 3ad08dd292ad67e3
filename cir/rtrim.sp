* rtrim: 6-bit binary rhigh trim of the beta-multiplier resistor (written by cir/rtrim_gen.py)
.subckt rtrim ra vss trimb0 trimb1 trimb2 trimb3 trimb4 trimb5

* fixed part
XR0_0 ra r1 vss rppd w=0.5u l=50.455u b=0  $ rppd at +170 ppm/K, narrows the corner spread and the current's TC
XR0_1 r1 r2 vss rppd w=0.5u l=50.455u b=0  $ minimum width, length matched to the 1 um strip with its heads
XR0_2 r2 r3 vss rppd w=0.5u l=50.455u b=0
XR0_3 r3 t6 vss rppd w=0.5u l=50.455u b=0

* bit 5: 32 units
XRU5_0 t6 u5_1 vss rhigh w=1u l=2.6u b=0
XRU5_1 u5_1 u5_2 vss rhigh w=1u l=2.6u b=0
XRU5_2 u5_2 u5_3 vss rhigh w=1u l=2.6u b=0
XRU5_3 u5_3 u5_4 vss rhigh w=1u l=2.6u b=0
XRU5_4 u5_4 u5_5 vss rhigh w=1u l=2.6u b=0
XRU5_5 u5_5 u5_6 vss rhigh w=1u l=2.6u b=0
XRU5_6 u5_6 u5_7 vss rhigh w=1u l=2.6u b=0
XRU5_7 u5_7 u5_8 vss rhigh w=1u l=2.6u b=0
XRU5_8 u5_8 u5_9 vss rhigh w=1u l=2.6u b=0
XRU5_9 u5_9 u5_10 vss rhigh w=1u l=2.6u b=0
XRU5_10 u5_10 u5_11 vss rhigh w=1u l=2.6u b=0
XRU5_11 u5_11 u5_12 vss rhigh w=1u l=2.6u b=0
XRU5_12 u5_12 u5_13 vss rhigh w=1u l=2.6u b=0
XRU5_13 u5_13 u5_14 vss rhigh w=1u l=2.6u b=0
XRU5_14 u5_14 u5_15 vss rhigh w=1u l=2.6u b=0
XRU5_15 u5_15 u5_16 vss rhigh w=1u l=2.6u b=0
XRU5_16 u5_16 u5_17 vss rhigh w=1u l=2.6u b=0
XRU5_17 u5_17 u5_18 vss rhigh w=1u l=2.6u b=0
XRU5_18 u5_18 u5_19 vss rhigh w=1u l=2.6u b=0
XRU5_19 u5_19 u5_20 vss rhigh w=1u l=2.6u b=0
XRU5_20 u5_20 u5_21 vss rhigh w=1u l=2.6u b=0
XRU5_21 u5_21 u5_22 vss rhigh w=1u l=2.6u b=0
XRU5_22 u5_22 u5_23 vss rhigh w=1u l=2.6u b=0
XRU5_23 u5_23 u5_24 vss rhigh w=1u l=2.6u b=0
XRU5_24 u5_24 u5_25 vss rhigh w=1u l=2.6u b=0
XRU5_25 u5_25 u5_26 vss rhigh w=1u l=2.6u b=0
XRU5_26 u5_26 u5_27 vss rhigh w=1u l=2.6u b=0
XRU5_27 u5_27 u5_28 vss rhigh w=1u l=2.6u b=0
XRU5_28 u5_28 u5_29 vss rhigh w=1u l=2.6u b=0
XRU5_29 u5_29 u5_30 vss rhigh w=1u l=2.6u b=0
XRU5_30 u5_30 u5_31 vss rhigh w=1u l=2.6u b=0
XRU5_31 u5_31 t5 vss rhigh w=1u l=2.6u b=0
XS5 t6 trimb5 t5 vss sg13_hv_nmos w=6u l=0.5u ng=1

* bit 4: 16 units
XRU4_0 t5 u4_1 vss rhigh w=1u l=2.6u b=0
XRU4_1 u4_1 u4_2 vss rhigh w=1u l=2.6u b=0
XRU4_2 u4_2 u4_3 vss rhigh w=1u l=2.6u b=0
XRU4_3 u4_3 u4_4 vss rhigh w=1u l=2.6u b=0
XRU4_4 u4_4 u4_5 vss rhigh w=1u l=2.6u b=0
XRU4_5 u4_5 u4_6 vss rhigh w=1u l=2.6u b=0
XRU4_6 u4_6 u4_7 vss rhigh w=1u l=2.6u b=0
XRU4_7 u4_7 u4_8 vss rhigh w=1u l=2.6u b=0
XRU4_8 u4_8 u4_9 vss rhigh w=1u l=2.6u b=0
XRU4_9 u4_9 u4_10 vss rhigh w=1u l=2.6u b=0
XRU4_10 u4_10 u4_11 vss rhigh w=1u l=2.6u b=0
XRU4_11 u4_11 u4_12 vss rhigh w=1u l=2.6u b=0
XRU4_12 u4_12 u4_13 vss rhigh w=1u l=2.6u b=0
XRU4_13 u4_13 u4_14 vss rhigh w=1u l=2.6u b=0
XRU4_14 u4_14 u4_15 vss rhigh w=1u l=2.6u b=0
XRU4_15 u4_15 t4 vss rhigh w=1u l=2.6u b=0
XS4 t5 trimb4 t4 vss sg13_hv_nmos w=6u l=0.5u ng=1

* bit 3: 8 units
XRU3_0 t4 u3_1 vss rhigh w=1u l=2.6u b=0
XRU3_1 u3_1 u3_2 vss rhigh w=1u l=2.6u b=0
XRU3_2 u3_2 u3_3 vss rhigh w=1u l=2.6u b=0
XRU3_3 u3_3 u3_4 vss rhigh w=1u l=2.6u b=0
XRU3_4 u3_4 u3_5 vss rhigh w=1u l=2.6u b=0
XRU3_5 u3_5 u3_6 vss rhigh w=1u l=2.6u b=0
XRU3_6 u3_6 u3_7 vss rhigh w=1u l=2.6u b=0
XRU3_7 u3_7 t3 vss rhigh w=1u l=2.6u b=0
XS3 t4 trimb3 t3 vss sg13_hv_nmos w=6u l=0.5u ng=1

* bit 2: 4 units
XRU2_0 t3 u2_1 vss rhigh w=1u l=2.6u b=0
XRU2_1 u2_1 u2_2 vss rhigh w=1u l=2.6u b=0
XRU2_2 u2_2 u2_3 vss rhigh w=1u l=2.6u b=0
XRU2_3 u2_3 t2 vss rhigh w=1u l=2.6u b=0
XS2 t3 trimb2 t2 vss sg13_hv_nmos w=6u l=0.5u ng=1

* bit 1: 2 units
XRU1_0 t2 u1_1 vss rhigh w=1u l=2.6u b=0
XRU1_1 u1_1 t1 vss rhigh w=1u l=2.6u b=0
XS1 t2 trimb1 t1 vss sg13_hv_nmos w=6u l=0.5u ng=1

* bit 0: 1 unit
XRU0_0 t1 vss vss rhigh w=1u l=2.6u b=0  $ unit R_u near 3.9 kOhm, 2.1 % of R at the typical code
XS0 t1 trimb0 vss vss sg13_hv_nmos w=6u l=0.5u ng=1  $ Ron near 0.28 kOhm at 2.7 V of drive, under R_u/10

.ends rtrim
