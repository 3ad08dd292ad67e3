Design failures
===============

Each note gives what went wrong in simulation, why, and what was changed.

Bias core never started
-----------------------
The first start-up injector pulled the mirror gate PB towards VSS. The bias loop stayed dead in the first
transient of a scratch deck at every corner (M8's source read a few nA). With PB low, the cascode diode
M3 was cut off because its gate and drain, PC, were still held near VDD, so M1's current went into the
injector and none reached M7. The injector now pulls PC, the cascode gate, which turns on M3 and M4
together and feeds M7 through the second branch. The loop starts within 1 us of EN at tt (``startup``,
ramp_us 0).

READY sink too strong to be a threshold
---------------------------------------
READY was planned as a PMOS copy of the branch current against a weak NMOS sink with its gate on EN. In a
scratch DC run, a 0.3 um by 100 um sg13_hv_nmos with its gate at VDD carried 1.6 to 2.3 uA over the
corners, so a sink of about 40 nA would have needed a channel some millimetres long. The sink is now a
quarter-size copy of M7, so READY compares the branch current with a quarter of itself and is high at any
running current. In OFF an EN-gated NMOS holds READY low. That alone did not cover a slow supply ramp
(the last note).

Up-shifters powered up high
---------------------------
Without VDDL, both pull-downs of ``lsup`` are off and the gate capacitance of the OUTB-side load dragged
OUT up with VDD, so in the shifter's scratch runs every copy settled with OUT high at every corner. That
would have enabled the bias and the comparators with no logic rail (the review's finding 7). A PMOS gate
capacitor from OUTB to VDD now lifts OUTB first, and a small NMOS from OUT to VSS, gated by OUTB, pulls
OUT low. Neither carries current once settled, and OUT stays low on 10 us and 1 ms VDD ramps with VDDL
at 0 V at every corner.

Bias core stayed dead on a slow ramp
------------------------------------
At the slow corner, with ON already high while VDD ramped in 1 ms, the core ended at 0.19 nA instead of
1.45 uA (``signoff sim signoff/namret.toml startup --corner slow``, schematic). EN then follows VDD from
0 V, so the EN-gated pull-down never held READY low. The READY sense compares the branch current with a
quarter of itself, which it also does at leakage-level currents, so READY drifted high before the loop
had started and turned the injector off for good. The start-up row still passed, because a dead core also
settles. A weak NMOS (XM34, 0.3 um by 50 um) driven by READYB now holds READY low from power-up until the
injected loop overpowers it, and the ``startup_running`` row requires the core's current at the end of
the start-up bench to be above 0.5 uA. The core now starts at every locked corner on steps and on 1 us to
1 ms ramps.
