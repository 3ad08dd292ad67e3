* lsdn: VDD-level node to VDDL logic, same polarity
.subckt lsdn in out vddl vss

* hv inverter on VDDL, its gates take the VDD-level input
XM1 mid in vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1    $ short, it has only VDDL of drive
XM2 mid in vss vss sg13_hv_nmos w=0.5u l=1u ng=1      $ weak and long, lifts the trip point a little

* restores polarity and edge for the logic
X1 out mid vddl vss sg13g2_inv_1

.ends lsdn
