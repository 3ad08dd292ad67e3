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

Trim window ran out where MOS and resistor corners cross
--------------------------------------------------------
With R mostly rhigh, the first cut's trim search ended at code 0 or 63 at the crossings (ss MOS with bcs
resistors, ff MOS with wcs resistors) and missed ±3 % there at the 1.5 V and 2.5 V levels. The fixed part
scaled with the units in the rhigh corner models, so the resistor corner moved the current by about -36 to
+78 % on top of the MOS corner. The fixed part is now 104 kOhm of rppd (four 100 um strips), which spreads
±10 % instead of ±25 %, and the units are 2.6 um long (about 3.9 kOhm). The level-selected 1.5 V segment
is gone. At the three locked corners and the five crossings, every level now calibrates between codes 5
and 55 and within -0.2 to +0.7 % (``signoff sim signoff/crossings.toml trim_mc`` and
``signoff/namret.toml trim_mc``, no mismatch, schematic).

VREF kicked at every start
--------------------------
At each rise of EN the injector pulls PC to about 0.2 V, so PB undershoots to 1.94 V against its final
2.48 V for about 0.5 us and M24 pours several times its current into the lightly loaded VREF (+49.6 % at
SEL 0 in ``cal`` at tt). Gating the VREF clamp with READYB alone still left +31.7 %, because READY rises
within 40 ns of EN, long before PB has recovered. A weaker injector (XM31 at 0.5 um by 20 um, then 0.3 um
by 60 um) gave +16.5 and +15.5 % of level in a start-up deck at tt, since the loop's own regeneration
overshoots as well. The clamp's gate is now HOLD, which XM35, XM36 and XM37 release about 0.25 us after
READY, once the loop has passed its overshoot. In the same deck VREF then peaks 3.4 to 3.9 % above its
final value at tt, slow and fast, and the ``vref_peak`` row of ``cal`` reads 2.3 to 4.0 % at tt. The
search's own trial steps are now the larger part, for example +9.5 % at SEL 4 after a rise of ON in the
OFF bench at fast, where the first trial below the final code is 16 against a final 28.

1.5 V triode/saturation pair drifts past ±8 %
---------------------------------------------
The 1.5 V level moved from its near-threshold stack to the triode/saturation pair, which trims well (codes
6 to 47 over the corners and crossings) but carries about 0.8 V of overdrive above one threshold. It drifts
-4.4 to +8.7 % at fast and +8.1 % at tt from a 27 C calibration, against ±8 %. The other four levels stay
within -2.5 to +5.0 %. Three attempts, each with ``signoff sim ... drift --corner fast --at sel=1``
(schematic, no mismatch), and the trim search at every corner and crossing:

1. Fixed part all rppd (104 kOhm) with 2.6 um units, pair at 1 um by 15 um: +8.7 % at fast, window codes
   5 to 55. This is the design kept.
2. Bias pair M7 and M8 four times wider (8 um by 8 um), units 3 um, stacks about twice as long: +8.5 %
   at fast. The window then reached code 63 at the 1.8 V level at ss/bcs, 0 C.
3. Six rppd strips (156 kOhm) with 2.2 um units, so that less of R is rhigh at the calibrated code: +7.1 %
   at fast, but the window no longer covers the crossings (code 0 and -4.8 % at 1.5 V, ff/wcs, 0 C, code
   63 at 1.8 V, ss/bcs, 0 C).

A fourth run put M7 and M8 in weak inversion (40 um by 2 um) with 78 kOhm of rppd: +8.3 %, with the
1.5 V level at code 1 at ff/wcs, 0 C. Across these runs the drift follows the share of rhigh in R at the
calibrated code far more than the inversion level of the bias pair, and the window that the crossings need
keeps that share near 40 %. A body-biased split of the pair (2 um by 4 um over 1 um by 30 um) gave +8.8 %.
The drift row at 1.5 V stays listed as unmet with its best figure.
