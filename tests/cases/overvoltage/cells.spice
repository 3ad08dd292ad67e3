* two-level test circuit for overvoltage.py
.subckt inner a b vss
XM1 a b mid vss sg13_hv_nmos w=1u l=1u
XM2 mid b vss vss sg13_hv_nmos w=1u l=1u
.ends inner
.subckt outer vdd in out vss
XP1 out in vdd vdd sg13_hv_pmos w=1u
+ l=1u
Xi out in vss inner
.ends outer
