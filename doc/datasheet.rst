Namret datasheet
================

Namret is a programmable voltage reference hard macro on IHP SG13G2 thick-oxide (sg13_hv) devices. It
gives one of five levels (1.0, 1.5, 1.8, 2.0 and 2.5 V) from a 3.0 to 3.6 V supply over 0 to 70 C, and
trims itself at every rise of ON against a shared 2.5 V reference. After calibration it runs on 1.4 to
1.7 uA at 3.3 V, and the comparators, dividers and the shared reference are no longer needed.

A beta-multiplier sets a branch current that depends on a resistor R and on device parameters. A PMOS
copy of twice that current flows into the selected branch of the reference array, which turns it into
VREF. The trim changes R in 64 binary steps. A successive-approximation search in the logic compares
VREF with a tap of the shared reference and keeps the largest code whose VREF is at or above the tap.
While it searches, a switch holds the VREF pin low, so a master stage sees nothing of the trial steps.
DONE rises only on a VREF that the macro has checked against the reference as it is present. A
calibration that cannot bring VREF within 3 % of its tap raises FAIL instead and keeps the pin low.

.. image:: plots/calibration_tt.png

Ports
-----

=========  =========  ============  ====================================================================
Port       Direction  Level         Function
=========  =========  ============  ====================================================================
VDD        supply     3.0 to 3.6 V  analog rail
VDDL       supply     1.2 V ±10 %   logic rail
VSS        ground
ON         input      VDDL          high runs, low cuts every branch; each rise starts a calibration
SEL[2:0]   input      VDDL          level: 0 to 4 give 1.0, 1.5, 1.8, 2.0, 2.5 V, and 5 to 7 give 1.0 V
CLK        input      VDDL          250 kHz
VREF25     input      analog        shared 2.5 V reference, needed from ON's rise until DONE or FAIL
VREF       output     analog        the reference, for a gate load (the master-stage OTA input)
DONE       output     VDDL          calibration passed, VREF valid on the rated gate load, code held
FAIL       output     VDDL          calibration failed, VREF held low, until ON falls
=========  =========  ============  ====================================================================

The following rules are part of the interface, and no bench runs outside them.

* ON must be held low while VDDL comes up and for at least two CLK cycles after VDDL is valid. The only
  reset of the logic is ON low, so ON strapped high, or rising together with VDDL, can leave the
  sequencer in any state, DONE included, without a calibration. A power-on reset on VDDL would be needed
  to allow strapping.
* SEL must be stable from before ON rises until DONE. The level is captured once ON has passed its
  two-flop synchroniser, which is 4 to 12 us after the pin rises.
* VREF is held low from ON's rise until one cycle before DONE. It may drive only a gate: the pin switch
  has up to 7.5 kOhm on (2.0 V level, slow corner), and nothing may draw DC current from the pin.
* VREF is valid when DONE rises for a gate load up to that of the calibration bench, one 20 by 2 um
  sg13_hv NMOS. When the switch closes, one cycle before DONE, the pin is at 0 V, and only the
  reference array's branch current, a fraction of a microampere, charges it. A larger gate therefore
  takes longer, and VREF can still be settling when DONE rises. With 1 pF on the pin it is still outside
  ±3 % at DONE at the slow corner and at tt, and enters it a few microseconds later (the whole circuit
  with the logic co-simulated, a 10 us VDD ramp and VREF25 through 5 kOhm and 5 pF, in a run made for
  this rating; no bench of the project loads the pin with more than the rated gate).
* A change of level needs an ON cycle.

What DONE vouches for
~~~~~~~~~~~~~~~~~~~~~

DONE means that VREF lies within 3 % of the tap of VREF25 as it was while the macro calibrated, checked
by the macro's own comparator. It does not vouch for VREF25 itself. The macro has no reference of its
own that could tell a line a few percent off (its untrimmed spread is -7.0 to +5.8 % at 3 sigma), so a
line that sits at 2.3 V while a copy calibrates gives a VREF about 8 % low with DONE high. The substrate
must therefore drive VREF25 at 2.5 V whenever any copy may calibrate, and must pull it to VSS when it
stops driving it. A floating line droops through every value, and no copy can see that.

With the line at VSS a calibration fails. The search then ends at code 63, the end check finds VREF far
above its tap, and FAIL rises (``no_ref`` bench). A copy that fails stays failed until ON falls, so a
level change after start-up needs the line driven again before ON rises.

Shared reference line
~~~~~~~~~~~~~~~~~~~~~

VREF25 reaches only two gates in each copy: the divider's buffer and the supply comparator. The divider
string hangs on the buffer's output and is powered from VDD, so a calibrating copy draws only gate and
leakage current from the line. The search bench prints at most 26 pA (``line_load_calibrating`` in this
change's CI run), and about 20 pA of that flows in the bench's own 1 TOhm shunts from every node to
ground, a numerical aid of the search rig, so the figure is an upper bound. A copy in OFF draws 0.2 to
0.6 pA once its VDD is up, and at most 335 pA at tt while its VDD passes through 0 to 3.6 V
(``line_load_unpowered``, 0.2 V steps, VDDL at 0 or 1.2 V). No junction from VREF25 conducts at any VDD.

N copies on a line of resistance R lose N x I x R. We give that drop 0.2 % of the 2.5 V level (5 mV), so
the rule for the substrate is N x R at most 190 MOhm for calibrating copies (I = 26 pA): sixteen copies
may share any line up to 12 MOhm, and a million copies need a line of at most 190 Ohm, or one driver for
each group. Copies whose VDD is ramping draw up to 335 pA each, so a group should not calibrate while many
copies on its line are powering up. The ``shared_line`` bench runs one copy's search with a sink of
fifteen times its own line current on the same 5 kOhm line, and every level stays within +0.02 to
+0.69 % at the three locked corners.

Absolute ratings
----------------

The supply range is 3.0 to 3.6 V. The kit's hv MOS models carry maxima of 3.0 V for VGS, VGD, VGB and
VDS and of 1.6 V for the source and drain junctions to the body, and Namret goes past them at 3.6 V. The
kit's process specification characterises the thick-oxide devices at 3.3 V with a drain breakdown of at
least 5.3 V, so the figures below are a stress note for the product's qualification, not a fault found
in simulation.

``signoff sim signoff/namret.toml overvoltage --corner fast`` runs the OFF bench's sequence at ff, 3.6 V,
70 C (power-up in OFF, one calibration at SEL 4, OFF again, a supply cycle) on the extracted core with the
other blocks as schematics, and ``scripts/overvoltage.py`` reads every hv device's terminal and junction
voltages over the run.

==================================================  ==========  ======================  ======================
Condition                                           hv devices  past 3.0 V terminal     past 1.6 V junction
==================================================  ==========  ======================  ======================
OFF: power-up, after a calibration, supply cycle    176         93 to 98, worst 3.60 V  56 to 60, worst 3.60 V
after DONE, ON high                                 176         86, worst 3.60 V        74, worst 3.60 V
calibration, 100 to 178 us                          176         132, worst 4.17 V       116, worst 4.07 V
==================================================  ==========  ======================  ======================

The devices that hold a full rail are every level shifter, the pin switch, the clamps and, in OFF, the
core's mirror and pair. The values above 3.6 V are a spike of about 10 ns at ENC's fall: the supply
sense's tap, a high-impedance node, is kicked 0.57 V above VDD when the supply comparator's input pair
turns off, and the comparator's output follows to 4.01 V.

Calibration sequence
--------------------

ON low resets the logic asynchronously. Once ON has passed the synchroniser, the logic captures SEL,
raises EN, ENC and the level, and loads code 100000. ENC powers both comparators, the reference divider
and the supply sense, and holds the VREF pin low. The logic then waits for READY, which the bias core
raises once its loop runs.

Each bit from the MSB is set and, two cycles later, cleared if VREF is below the tap. CMP and SUPPLY_OK
(VDD above 2.90 V) are sampled together on the falling clock edge in the middle of the second cycle,
6 us after the trial code changed. The ``decision`` bench measures a one-code step at the calibrated code
at 3.47 us at most (tt, SEL 4, in this change's CI run), so each decision has more than 2.5 us to spare
against the 6 us. Each
sample then has half a cycle to resolve before the decision. After the LSB the logic takes one more
supply sample, 4 us after the last decision's. Only then does ENC fall, which releases the pin, and DONE
rises one cycle later. The code is held until ON falls.

The search brackets its result. A final code c from 1 to 62 has VREF(c) at or above the tap and
VREF(c + 1) below it, so VREF lies within one step (0.3 to 1.9 % of the level) above the tap. At the ends
of the range one side of the bracket is missing, so the logic takes one more decision there, exactly like
a trial, with every tap of the divider moved 3 % outwards (CHK_HI at code 63, CHK_LO at code 0). At code
63 a VREF at or above 1.03 times the tap fails the calibration, and at code 0 a VREF below 0.97 times the
tap does. A copy whose mismatch takes it to an end of the range but still within 3 % passes. A failure
drops EN first, so that the core clamps its VREF node, then a cycle later drops ENC and raises FAIL. The
pin stays held low, the comparators and dividers are off, and FAIL holds until ON falls.

The pin switch is open, with the pin held low, unless EN is high and ENC low. It is driven by a NAND of
EN and ENC's complement inside the switch, so that when EN and ENC fall together (ON falling in the
search, or a retry of the wait for READY) the switch never closes onto the core's VREF node before the
core's clamp has pulled that node down.

Two more rules guard the search against its surroundings.

* The wait for READY is bounded. If READY has not been seen 16 cycles after EN rose, the logic drops EN
  and ENC for four cycles and then tries again, for as long as ON is high. A READY that the synchroniser
  has already sampled holds the time-out off, so a core that starts in the last cycle of a try is kept.
  FAIL stays low while the logic retries, because a core that has not started yet (on a slow supply
  ramp, for example) is no failed calibration.
* Any loss of the supply or of the core during the search restarts it. From the first good SUPPLY_OK
  sample until ENC falls, a low READY or SUPPLY_OK at any instant, however short, sets a flag
  asynchronously. The flag is sampled with CMP, and the next rising edge takes the logic back to code
  100000 and the wait for READY, with its synchroniser cleared. A loss after the last sample leaves the
  result alone, because the code is then already decided.

==============================================  ==================
Step                                            Time
==============================================  ==================
ON rising to EN and ENC (synchroniser)          3 clock edges
READY rising to the MSB decision                5 clock edges
each further decision                           2 cycles
LSB decision to ENC falling (supply check)      1 cycle
end check at code 0 or 63, when taken           3 cycles more
ENC falling to DONE                             1 cycle
EN falling to FAIL, on a failed end check       1 cycle
READY absent to the next try                    16 cycles, then 4 off
==============================================  ==================

With ON rising at the start of a 10 us VDD ramp, DONE rises at 78 us (``cal`` at tt). The logic bench
(``make logic``) runs the sequencer against a behavioural model of the analog side, in which CMP is
random for 5.98 us after every change of the code or the supply, and the reset test checks that ON low
alone clears every output from an unknown state.

Levels
------

====  =====  ==================================================  ============
SEL   Level  Branch (W / L)                                      Code at tt
====  =====  ==================================================  ============
0     1.0 V  saturated over triode, 1 um / 4.86 um each          21
1     1.5 V  saturated over triode, 1 um / 2.855 um, over 234    27
             um of 0.5 um rhigh (R16)
2     1.8 V  two stacked saturated, 1 um / 2.86 um               22
3     2.0 V  two stacked saturated, 1 um / 5 um                  21
4     2.5 V  two stacked saturated, 1 um / 14.12 um              20
====  =====  ==================================================  ============

R is 104 kOhm of rppd (four 0.5 by 50.455 um strips) in series with 63 binary-weighted units of rhigh, each
2.6 um long (about 3.5 kOhm), and each bit is shorted by an NMOS switch when it is 0. The rppd part
narrows the resistor corner's spread to about ±10 % and lowers the current's temperature coefficient.
R16 takes about half a volt of the 1.5 V level off its pair, whose overdrive alone drifted +8.7 %.

Electrical characteristics
--------------------------

Min and max are over the three locked corners (tt at 3.3 V and 27 C; ss with wcs resistors at 3.0 V and
0 C; ff with bcs resistors at 3.6 V and 70 C) and every level, typ is at tt. Every figure is from the run
of ``signoff run signoff/namret.toml`` in ``bash .ci/run`` on a clean clone of this change, which ended
``SIGNOFF OPEN namret`` with the one row marked pending below. Every analog block is simulated from its
C-extracted netlist, the wiring between blocks is the estimate in ``cir/namret_analog.sp``, the kit's
logic cells in the benches are simulated from their SPICE netlists, and the logic runs in d_cosim
(blocks extracted, wiring between blocks estimated). The mismatch row is given over the 148 of its 150
runs that completed (see Simulation cost and the pending list).

.. list-table::
   :header-rows: 1
   :widths: 26 24 7 12 7 5 8 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Row
   * - Error after calibration
     - every level, whole circuit, at the corner's temperature
     - +0.02
     - +0.05 to +0.52
     - +0.67
     - %
     - ±3
     - vref_cal
   * - Error after trim, mean ± 3 sigma
     - 30 mismatch samples, tt, every level
     - -0.99
     - 148 of 150 runs completed
     - +2.25
     - %
     - ±4
     - vref_trim_mc (pending)
   * - VDD at 3.0 V to VREF within 3 %
     - 10 us VDD ramp with ON
     - 64.4
     - 65.3 to 66.2
     - 66.6
     - us
     - ≤ 100
     - t_ready
   * - VDD current after DONE
     - 3.3 V, 27 C, comparators off
     - 1.36
     - 1.36 to 1.67
     - 1.67
     - uA
     - ≤ 3 at tt
     - idd_on
   * - VDD current after DONE, every corner
     - comparators off
     - 0.86
     -
     - 2.67
     - uA
     - ≤ 3
     - idd_after_done
   * - Drift, 0 to 70 C
     - 27 C calibration, code frozen
     - -2.85
     - -2.85 to +4.88
     - +4.93
     - %
     - ±8
     - drift
   * - Line regulation
     - 3.0 to 3.6 V, code frozen
     - 0.36
     - 0.42 to 1.42
     - 1.56
     - %/V
     - ≤ 3
     - line
   * - OFF current
     - fast, four OFF cases
     - 0.44
     -
     - 0.54
     - nA
     - ≤ 10
     - idd_off
   * - Bias core start-up
     - ON on a steady supply, 1 us and 1 ms ramps
     - 0
     - 0 to 1.83
     - 2.33
     - us
     - ≤ 20
     - startup
   * - 2.5 V error after a slow or stalled ramp
     - 1 ms ramp, or 100 us at 2.4 V
     - +0.08
     -
     - +0.86
     - %
     - ±3
     - cal_ramp_vref
   * - VDD at 3.0 V to VREF on those ramps
     -
     - 27.0
     -
     - 58.6
     - us
     - ≤ 100
     - cal_ramp_t_ready
   * - VREF before DONE, above the level
     - ON's rise to DONE
     - +0.02
     -
     - +0.68
     - %
     - ≤ 10
     - vref_peak
   * - Comparator decision, one-code step
     - SEL 1 and 4, at the calibrated code
     - 1.54
     - 2.23 to 3.47
     - 3.47
     - us
     - ≤ 4
     - decision_time
   * - Calibrated code
     - no mismatch
     - 18
     - 20 to 27
     - 31
     -
     - 2 to 61
     - code_low, code_high
   * - Calibrated code, 1.5 V
     - 30 mismatch samples, slow and fast
     - 23
     -
     - 31
     -
     - 1 to 62
     - code_mc_1v5
   * - Without VREF25: DONE, highest
     - SEL 0 and 4, line pulled low
     -
     -
     - 0.0002
     - % of VDDL
     - ≤ 10
     - no_reference
   * - Without VREF25: FAIL at the end
     - SEL 0 and 4
     - 100
     -
     -
     - % of VDDL
     - ≥ 90
     - no_reference_fail
   * - Without VREF25: VREF pin, highest
     - SEL 0 and 4, after the supply ramp
     -
     - 0.39 to 0.71
     - 0.79
     - mV
     - ≤ 100
     - no_reference_pin
   * - Error after a brown-out in the search
     - VDD at 0.3 V from 35.0 to 35.5 us, SEL 4
     - +0.08
     - +0.08
     - +0.35
     - %
     - ±3
     - brownout_restart
   * - VREF pin after ON falls in the search
     - slow, SEL 4, until the next calibration
     -
     -
     - 0.14
     - mV
     - ≤ 100
     - onfall_pin
   * - Line current, unpowered or OFF copy
     - VDD 0 to 3.6 V, VDDL 0 or 1.2 V
     - 0.23
     -
     - 335
     - pA
     - ≤ 10000
     - line_load_unpowered
   * - Line current, calibrating copy
     - every level
     - 18
     - 21 to 22
     - 26
     - pA
     - ≤ 40000
     - line_load_calibrating
   * - Error with fifteen more copies' line current
     - 5 kOhm line, every level
     - +0.02
     - +0.05 to +0.52
     - +0.69
     - %
     - ±3
     - shared_line
   * - Divider buffer phase margin
     - normal, CHKHI and CHKLO modes
     - 58.6
     - 58.8 to 63.7
     - 64.3
     - deg
     - ≥ 45
     - rdiv_phase_margin
   * - Model against the core
     - calibrated code, 0 to 70 C, every level
     - -0.18
     - -0.18
     - -0.12
     - %
     - ±1
     - model_agreement
   * - Model against the core, supply
     - code 32, 27 C, 3.0 and 3.6 V
     - +0.05
     - +0.05
     - +0.06
     - %
     - ±1
     - model_line
   * - Logic bench failures
     - 1224 cases, 32079 checks
     -
     - 0
     -
     -
     - 0
     - logic_bench
   * - Outputs unknown after reset
     - four-state, from an unknown state
     -
     - 0
     -
     -
     - 0
     - logic_reset
   * - Routed logic, violations
     - slow and fast, 5 % derate
     -
     - 0
     -
     -
     - 0
     - flow_violations
   * - Setup slack, worst
     - slow and fast, 5 % derate
     -
     - 18.38
     -
     - ns
     - ≥ 0
     - flow_setup
   * - Hold slack, worst
     - slow and fast, 5 % derate
     -
     - 0.126
     -
     - ns
     - ≥ 0
     - flow_hold
   * - Core area
     - bounding box
     -
     - 3246
     -
     - um2
     - reported
     - area

The stretch rows are printed and gate nothing: drift within ±4 % is missed at +4.93 % (2.5 V, fast), and
the OFF current within 1 nA is met at 0.54 nA.

Current after DONE
~~~~~~~~~~~~~~~~~~

VDD current after DONE, comparators off, from ``cal`` in the same run (extracted core). The project's
row ``idd_after_done`` holds every corner to 3 uA, and the specification holds tt.

=====  ==================  ==================  ==================
Level  slow (3.0 V, 0 C)   tt (3.3 V, 27 C)    fast (3.6 V, 70 C)
=====  ==================  ==================  ==================
1.0 V  1.21 uA             1.62 uA             2.12 uA
1.5 V  0.99 uA             1.36 uA             2.02 uA
1.8 V  0.86 uA             1.57 uA             2.67 uA
2.0 V  1.05 uA             1.67 uA             2.46 uA
2.5 V  1.29 uA             1.67 uA             2.12 uA
=====  ==================  ==================  ==================

The bias current rises with temperature and with the bias resistor's corner, so the fast corner draws
most. The calibrated code also differs between levels at one corner, which moves the current with it.
The bias branches run at about 0.7 of the release's current, with the array's stacks lengthened to keep
each level near its code.

While it calibrates, most of the macro's current flows in the divider's buffer. Its tail copies the
core's current at a large ratio, so that the string's current is a small share of it, which keeps each
tap within 0.25 % of its share of VREF25. The core's current rises as the trim code falls, and the
buffer's with it, so the current during the search depends on the codes that the search tries, and is
highest near code 0. At code 32, the first trial, the macro draws 13.3 uA at tt, 9.5 uA at slow and
20.8 uA at fast (``idd_search_ua``, the mean from 34 to 38 us, printed by ``trim_mc`` in the same run).
Without mismatch every level calibrates between codes 18 and 31 at the three locked corners (``code_low``
and ``code_high`` in the same run), and down to code 5 at the crossings, so a search draws more than that
on average. These figures are therefore no budget for a substrate that starts many copies together, and
none is given here: no run of the project measures the current at code 0, the lowest code that a copy can
try.

Crossings
---------

The locked corners pair ss with wcs resistors and ff with bcs, where the MOS and resistor shifts partly
cancel. ``signoff/crossings.toml`` adds the corners where they add up, with the project's own limits:
ss with bcs resistors at 3.0 V, 1.08 V logic, 0 and 70 C; ff with wcs resistors at 3.6 V, 1.32 V logic,
0 and 70 C; and ff with bcs resistors at 3.0 V and 70 C. Figures from the run of
``signoff run signoff/crossings.toml`` in the same ``bash .ci/run``, which ended ``SIGNOFF PASS
crossings`` (blocks extracted, wiring between blocks estimated, no mismatch).

==================  ==============  ==========  ==============  ======================  ==============
Corner              Error after     Codes       Drift 0 to      Error after             VREF before
                    trim                        70 C            calibration, SEL 0, 4   DONE
==================  ==============  ==========  ==============  ======================  ==============
ss/bcs, 0 C         -0.37 to +0.10  30 to 60    -2.76 to +4.81  -0.13, -0.20            -0.12 at most
ss/bcs, 70 C        -0.57 to +0.05  37 to 58    (as at 0 C)     -0.42, -0.20            -0.21 at most
ff/wcs, 0 C         +0.44 to +1.20  5 to 21     (as at 70 C)    +1.20, +0.44            +1.20 at most
ff/wcs, 70 C        +0.14 to +1.18  6 to 26     -2.88 to +4.84  +0.90, +1.18            +1.18 at most
ff/bcs, 3.0 V 70 C  -0.17 to +0.45  17 to 29    -2.80 to +4.96  +0.22, -0.17            +0.23 at most
limit               ±3 %            2 to 61     ±8 %            ±3 %                    10 %
==================  ==============  ==========  ==============  ======================  ==============

The drift sweep runs from 0 to 70 C whatever the corner's own temperature, so it runs at one corner of
each pairing. Every search run completed. The end-of-range check at ss with bcs resistors, 0 C, SEL 2
misjudged none of its 30 mismatch samples, and none of them reached code 63. At ff with wcs resistors,
0 C, SEL 2, none of the 30 reached code 0 or was misjudged.

``make crossings-blocks`` ran each block's shortest bench once at the same five corners, outside CI,
with the sequencer of that time (one cycle a decision, DONE at 158 us in the OFF bench). Nothing failed.

==================  ===========================  ==================  ===================================
Corner              Bias start-up, 0 / 1 us /    OFF current         down-shifter, low / high, % of VDDL
                    1 ms ramp
==================  ===========================  ==================  ===================================
ss/bcs, 0 C         1.33 / 1.15 / 0 us           0.016 to 0.051 nA   0.0000 / 100
ss/bcs, 70 C        1.20 / 0.98 / 0 us           0.048 to 0.088 nA   0.0000 / 100
ff/wcs, 0 C         1.56 / 1.43 / 0 us           0.088 to 0.130 nA   0.0000 / 100
ff/wcs, 70 C        1.56 / 1.38 / 0 us           0.93 to 0.99 nA     0.0002 / 100
ff/bcs, 3.0 V 70 C  1.29 / 0.94 / 0 us           0.64 to 0.68 nA     0.0002 / 100
==================  ===========================  ==================  ===================================

A start-up time of 0 means that the core was already running within 2 % when VDD reached 3.0 V.

Layout
------

.. image:: plots/namret_core_layout.png

The drawn core (bias, trim array and reference array) measures 3,246 um2, with zero DRC errors and an LVS
match in ``signoff run signoff/namret_core.toml``. ``layout/namret_core.tcl`` places every device by hand
in Magic from the kit's device generators, with the sizes read from the schematic netlists. The fingers
of one device and the series stacks of the level branches share diffusion, and each pair of MOS rows
shares one substrate or well tie between them. Each row carries its own Metal3 tracks along its
diffusion and gates, and Metal4 spines run over the rows to join them.

The PMOS mirror row holds two fingers each of M1, M2, M24 and M26, mirrored about one centre: M2's two
fingers share a source at the centre, M1 and M26 share sources in pairs on either side, and M24 sits
outside them with a dummy at each end. The script prints each device's centroid in that row and stops
the build where M1's and M2's differ by more than 0.05 um; all four share one centroid. M7 sits between
the two pairs of M8 fingers in the 1:4 row, with a dummy at each end.

Each of the 63 trim units is a strip of its own with its own two heads, so every LSB carries the same
head resistance. The units run in two rows with a dummy at each end, and the script prints the units
and heads it drew for each bit and stops the build where they differ from the binary weights. The fixed
rppd part and R16 are minimum-width (0.5 um) strips lying along the block, four and six of them, each
with a shorted dummy above and below. Every port is labelled on metal in the top cell.
``scripts/kit_rules.py`` counts 0 N+ areas further than 20 um from a substrate tie and 0 wide-line
spacing violations. The bias core starts within 2.33 us of the later of ON and VDD at 3.0 V on the
extracted netlist at every locked corner (``core_startup``, slowest at slow with ON rising on a steady
supply).

Drawn blocks
~~~~~~~~~~~~

Every other analog block is drawn too, each by a short script of its own in ``layout/`` that places the
kit's generated devices by hand, and each is signed off alone in ``signoff/blocks.toml`` (DRC, LVS, C
extraction and one row on the block at tt, slow and fast). The whole-circuit benches simulate every
block's extracted netlist. The wiring between the blocks is still the estimate in
``cir/namret_analog.sp`` (10 fF on the tap, 5 fF on the sense, the trim lines) until the macro is
assembled, so the whole-circuit figures in this datasheet are from blocks extracted, with the wiring
between blocks estimated.

===========  ======  ==========  ===========  ========================================
Block        Copies  Area (um2)  Total (um2)  Layout
===========  ======  ==========  ===========  ========================================
namret_core  1       3,246       3,246        bias, trim array and reference array (above)
rdiv         1       7,452       7,452        23 units of 1 by 66 um and the short feedback strips in one row with a dummy at each end, the buffer and its switches in rows beside it
vdd_sense    1       1,117       1,117        29 units of 0.5 by 27.39 um in one row with a dummy at each end, the enable at the foot
cmp          2       780         1,560        input pair and mirror load each in common centroid between dummies, in two rows
lsup         15      114         1,717        pull-downs in one four-finger row, loads and power-up capacitor above in one well
lsdn         3       19          57           beside the kit's inverter, sharing its taps and well
vrefsw       1       42          42           logic and transmission gate in two rows facing across the well edge
sum                              15,191
===========  ======  ==========  ===========  ========================================

Areas are the bounding boxes that ``signoff run signoff/blocks.toml`` measures, from this change's CI
run. The sum leaves out the sequencer and the wiring between blocks.

.. figure:: plots/rdiv_layout.png

   ``rdiv``, 7,452 um2

.. figure:: plots/vdd_sense_layout.png

   ``vdd_sense``, 1,117 um2

.. figure:: plots/cmp_layout.png

   ``cmp``, 780 um2

.. figure:: plots/lsup_layout.png

   ``lsup``, 114 um2

.. figure:: plots/lsdn_layout.png

   ``lsdn``, 19 um2

.. figure:: plots/vrefsw_layout.png

   ``vrefsw``, 42 um2

The rows on each block alone, from the run of ``signoff run signoff/blocks.toml`` in ``bash .ci/run``
on a clean clone of this change, which ended ``SIGNOFF PASS blocks`` (each block extracted alone). The
comparator's offset over mismatch is a stretch row and misses by 0.26 mV, so a copy's comparator alone
may add up to about 0.5 % of the 1.0 V tap at 3 sigma.

=================  =========  ==========================================  =============  =========  ========
Row                Block      Condition                                   slow / tt /    Limit      Unit
                                                                          fast
=================  =========  ==========================================  =============  =========  ========
cmp_decision       cmp        one-LSB step across the trip point          1.37 / 1.50 /  ≤ 4        us
                                                                          1.64
cmp_offset         cmp        trip point against INN, no mismatch         -0.056 /       ±2.5       mV
                                                                          -0.053 /
                                                                          -0.051
cmp_offset_mc      cmp        mean ± 3 sigma, 30 samples, tt              -4.66 to       ±5         mV
                                                                          +5.26          (stretch)
vrefsw_ron         vrefsw     on-resistance, pin from 1.0 to 2.5 V        6.94 / 4.91 /  ≤ 7.5      kOhm
                                                                          3.74
vrefsw_open        vrefsw     pin on a gate load, switch open             0.00003 at     ≤ 1        mV
                                                                          most
lsup_high, _low    lsup       OUT high, OUT and OUTB low, share of VDD    100, below     ≥ 99, ≤ 1  %
                                                                          0.0001
lsup_delay         lsup       either edge, 20 fF on each output           7.11 / 5.42 /  ≤ 100      ns
                                                                          4.83
lsup_cold          lsup       OUT while VDD ramps with VDDL at 0          0.136 /        ≤ 0.5      V
                                                                          0.108 / 0.071
lsdn_high, _low    lsdn       OUT high, OUT low, share of VDDL            100, below     ≥ 99, ≤ 1  %
                                                                          0.0003
lsdn_delay         lsdn       either edge, into a kit buffer              1.11 / 0.74 /  ≤ 100      ns
                                                                          0.62
rdiv_tap_ratio     rdiv       TAP against its share of VREF25, SEL 0-4    +0.18 / +0.10  ±0.25      %
                                                                          to +0.11 /
                                                                          -0.13
rdiv_tap_mc        rdiv       sigma of the 1.0 V tap, 300 samples, tt     0.162          ≤ 0.167    %
sense_ratio        vdd_sense  SENSE against VDD x 25/29                   0.0018 /       ±0.25      %
                                                                          0.0024 /
                                                                          0.0036
=================  =========  ==========================================  =============  =========  ========

Curves
------

.. image:: plots/drift.png

Drift from a 27 C calibration, every block extracted. Drift is largest for the 1.5 V and 2.5 V levels,
whose branches carry the most resistor drop or overdrive. Most of it comes from the bias current's
positive temperature coefficient, which the rppd part of R only partly offsets.

.. image:: plots/model_sweep.png

VREF against the trim code at each locked corner's supply and temperature, from the behavioural model
(``make model-sweep``), with the extracted core's points at codes 0, 32 and 63 and at the calibrated
code from the model bench of the same corner. VREF falls at every step of the code at every corner. The
calibration's worst quantisation error in this sweep is +0.98 % of level, at 1.5 V at fast (code 29),
where one code moves the level by 1.3 %. The other levels stay within +0.03 to +0.49 %.

.. image:: plots/line.png

.. image:: plots/startup.png

The bias core's current as ON rises on a steady supply, at the three locked corners (``startup``,
extracted core). The spike is the start-up injector charging the mirror's gates.

Noise
~~~~~

ngspice has no periodic noise analysis, and the kit's devices are silent in a transient, so the noise
below is an estimate from ``.noise`` at the running operating point after DONE, with the code of
nominal R (21, and 27 for 1.5 V) and the pin switch closed. The code is fixed, not calibrated, so VREF at
these operating points lies from 1.7 % below to 4.3 % above the level. Run:
``signoff sim signoff/namret.toml noise --corner C --at sel=0,1,2,3,4`` at tt, slow and fast on this
change (extracted core and pin switch). The integrated noise falls as the gate load on the pin grows.

=====  ===============================  =============================================================
Level  Density at 1 kHz (uV/sqrt(Hz))   Integrated, 1 Hz to 1 MHz, on the calibration bench's gate
                                        load (one 20 by 2 um sg13_hv NMOS) (uV rms)
=====  ===============================  =============================================================
1.0 V  1.16 to 1.34                     388 to 419
1.5 V  4.37 to 4.87                     1236 to 1330
1.8 V  1.64 to 1.84                     506 to 538
2.0 V  2.03 to 2.27                     637 to 678
2.5 V  3.10 to 3.51                     925 to 1012
=====  ===============================  =============================================================

Behavioural model
-----------------

``model/namret_ref.va`` (compiled by OpenVAF in ``make``) gives VREF from the level inputs, the trim
inputs, VDD and temperature. R(code, T) sums the rppd part, the rhigh units and the closed switches,
each with its own temperature coefficients. The bias current follows a power law in R and T whose
exponents bend with ln R and ln T, as the beta multiplier moves towards moderate inversion at high R.
Each branch is a stack of one or two EKV-like gate drops, plus the drop across R16 at 1.5 V, and the
PMOS copy adds the line term. The ``model`` bench fits the parameters to the extracted core at each
corner, at 0, 27 and 70 C and codes 0, 32 and 63 for every level and at 3.0 and 3.6 V, and then compares
the compiled model with the core at the calibrated code from 0 to 70 C.

Logic implementation
--------------------

The sequencer is synthesised on sg13g2_stdcell and placed, clocked and routed by the kit's stock
OpenROAD flow (``make flow``, configuration in ``flow/``, work in ``build/flow``). The flow repairs and
reports timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a 5 %
derate on every cell and net delay, early and late. ``flow/run_flow.py`` then prints the violations of the
routed block and the worst setup and hold slack of each corner.

The violations counted are the detailed router's DRC markers, the antenna checker's violating nets, the
slew, capacitance and fanout violations after extraction, and the markers of the kit's minimal KLayout
deck on the final GDS. The deck's density markers are printed apart and not counted, because density is
judged on the filled chip.

=========================  ==========================================================================
Port                       Constraint
=========================  ==========================================================================
CLK                        4 us period, 0.2 ns setup and 0.05 ns hold uncertainty
ON                         asynchronous reset, 20 ns from the pin to every register, no removal check
SEL[2:0]                   static from before ON rises, 20 ns bound, no hold check
READY                      two-flop synchroniser, 20 ns bound to the first stage, no hold check
CMP, SUPPLY_OK             sampled on the falling edge, 20 ns bound, no hold check
READY, SUPPLY_OK           through one gate to the loss flag's asynchronous set, 20 ns bound
EN, ENC, TRIM, LVL, CHK    settled within 20 ns of the clock edge at CLK
DONE, FAIL                 settled within 20 ns of the clock edge at CLK
=========================  ==========================================================================

The inputs carry a zero input delay against CLK only to give the bound a start point. The down-shifters
drive READY, CMP and SUPPLY_OK through an sg13g2_inv_1, and CLK, ON and SEL are driven by an
sg13g2_buf_4. Each output into an up-shifter is loaded with 5 fF, and DONE and FAIL with 10 fF.

Logic verification
~~~~~~~~~~~~~~~~~~

``make logic`` (the ``logic`` bench) runs the sequencer in Icarus against a behavioural model of the
analog side: a falling VREF table for each level with uneven steps and a random crossing, sometimes
past either end of the range by a chosen distance, a comparator that is random for a settling time
after every change, taps moved 3 % outwards under CHK_HI and CHK_LO, a SUPPLY_OK gated by ENC with a
random delay, READY after EN or only from a later try or never, short drops of READY or SUPPLY_OK, and
VREF25 present or absent. From a fixed seed it runs 1220 cases with 31986 checks. Among them: the final
code is the one with the lowest VREF at or above the tap; DONE rises once, only when VREF lies within
3 % of the tap, and the code is then held; a copy at an end of the range within 3 % passes and one
outside fails; FAIL rises after EN has fallen and ENC falls with it, and nothing rises again until ON
falls; without VREF25 every level fails; the wait for READY retries every 20 cycles with EN and ENC low
for four, and calibrates when READY comes on a later try; a drop of READY or SUPPLY_OK at any instant
before the last sample restarts the search through the wait for READY; ON low resets at any state; SEL
is taken at capture and ignored after. The reset test starts from every register and input unknown,
drives ON low, and counts the outputs that are still X or Z.

Simulation cost
---------------

``bash .ci/run`` on a clean clone with this change's circuits and benches, with an empty HOME and 8
cores, the four configurations side by side, took 49.3 minutes and 319.1 CPU-minutes (the time
command's user figure), over the 200 CPU-minutes that CI's budget allows. Four other runs with the
same figures took 196 to 281.8 CPU-minutes, so the host moves the time by more than half.
Each configuration's own time, from the 49.3-minute run:

=================  ============  ===========
Configuration      Wall (min)    User (min)
=================  ============  ===========
blocks             2.6           5.8
crossings          17.8          65.2
namret             47.9          243.2
namret_core        2.8           3.2
=================  ============  ===========

The longest single simulation is ``cal_ramp`` with the 1 ms ramp at the slow corner, about 7 minutes at
reltol=1e-3, and ``namret`` sets the wall time. The trim search rig runs with KLU and takes about 10 to
14 CPU-seconds for one search on the extracted blocks, so its 190 runs in ``crossings`` and 276 in
``namret`` take more than half of the CPU time.

The search rig still stops about one run in a hundred with "Timestep too small", at CMP as the
comparator begins to switch, and a stopped run prints nothing, so its row is not measured. The runs are
deterministic, so the same two runs stop in every CI run: SEL 3 sample 16 and SEL 4 sample 18 of
``trim_mc`` at tt, and ``vref_trim_mc`` is pending. The attempts so far are in the design failures.

The curves are drawn by ``scripts/plots.py`` (``make plots``) from this change's CI run, and the layout
plots by ``make layout-plot`` from this change's blocks.
