* lsup: 1.2 V logic to VDD level shifter, powers up with OUT low
.subckt lsup in out outb vdd vddl vss

* input inverter on VDDL
X1 inb in vddl vss sg13g2_inv_1

* pull-downs
XM1 outb in vss vss sg13_hv_nmos w=4u l=0.6u ng=2     $ 0.45 um leaked 54 pA in OFF at fast, 0.6 um 8 pA, and 0.9 V at ss, 0 C still beats XM3
XM2 out inb vss vss sg13_hv_nmos w=4u l=0.6u ng=2     $ matches XM1

* cross-coupled loads
XM3 outb out vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1    $ narrow and long, weak against the pull-downs
XM4 out outb vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1    $ matches XM3

* power-up skew
* With VDDL absent both pull-downs are off, and the gate of XM3 drags OUT up with VDD, so the latch
* would settle high. XM6 couples OUTB to VDD harder and XM5 then pulls OUT low. Neither carries
* current once settled.
XM6 vdd outb vdd vdd sg13_hv_pmos w=4u l=4u ng=1      $ 16 um2 of gate, lifts OUTB even with twice the 20 fF load
XM5 out outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum length, a firm pull once OUTB passes Vth

.ends lsup
