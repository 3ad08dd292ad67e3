Namret datasheet
================

Namret is a programmable voltage reference hard macro on IHP SG13G2 thick-oxide (sg13_hv) devices. It
gives one of five levels (1.0, 1.5, 1.8, 2.0 and 2.5 V) from a 3.0 to 3.6 V supply over 0 to 70 C, and
trims itself at every rise of ON against a shared 2.5 V reference. After calibration it runs on about
2.4 uA at 3.3 V, and the comparators, dividers and the shared reference are no longer needed.

A beta-multiplier sets a branch current that depends on a resistor R and on device parameters. A PMOS
copy of twice that current flows into the selected branch of the reference array, which turns it into
VREF. The trim changes R in 64 binary steps. A successive-approximation search in the logic compares
VREF with a tap of the shared reference and keeps the largest code whose VREF is at or above the tap.
While it searches, a switch holds the VREF pin low, so a master stage sees nothing of the trial steps.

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
VREF25     input      analog        shared 2.5 V reference, needed from ON's rise until DONE
VREF       output     analog        the reference, for a gate load (the master-stage OTA input)
DONE       output     VDDL          calibration finished, VREF valid and code held
=========  =========  ============  ====================================================================

The following rules are part of the interface, and no bench runs outside them.

* ON must be held low while VDDL comes up and for at least two CLK cycles after VDDL is valid. The only
  reset of the logic is ON low, so ON strapped high, or rising together with VDDL, can leave the
  sequencer in any state, DONE included, without a calibration. A power-on reset on VDDL would be needed
  to allow strapping.
* SEL must be stable from before ON rises until DONE. The level is captured once ON has passed its
  two-flop synchroniser, which is 4 to 12 us after the pin rises.
* VREF25 must be present from ON's rise until DONE. Without it the search ends at code 63 and DONE still
  rises.
* VREF is held low from ON's rise until one cycle before DONE, and is valid when DONE rises. It may drive
  only a gate: the pin switch has up to 7.5 kOhm on (2.0 V level, slow corner), and nothing may draw DC
  current from the pin.
* A change of level needs an ON cycle.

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
at {DECISION_MAX} at most, so each decision has at least {DECISION_SPARE} to spare. Each sample then has
half a cycle to resolve before the decision. A SUPPLY_OK that is low at any sample restarts the search
from 100000, and the MSB after a restart gets one cycle more. After the LSB the logic takes one more
supply sample, 4 us after the last decision's, and restarts the search if it is low. Only then does ENC
fall, which releases the pin, and DONE rises one cycle later. The code is held until ON falls.

==============================================  ==================
Step                                            Time
==============================================  ==================
ON rising to EN and ENC (synchroniser)          3 clock edges
READY rising to the MSB decision                5 clock edges
each further decision                           2 cycles
LSB decision to ENC falling (supply check)      1 cycle
ENC falling to DONE                             1 cycle
SUPPLY_OK low to the MSB decision, on restart   at least 3 cycles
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
0     1.0 V  saturated over triode, 1 um / 3.4 um each           21
1     1.5 V  saturated over triode, 1 um / 2 um, over 360 um     27
             of rhigh (R16)
2     1.8 V  two stacked saturated, 1 um / 2 um                  21
3     2.0 V  two stacked saturated, 1 um / 3.5 um                20
4     2.5 V  two stacked saturated, 1 um / 10 um                 21
====  =====  ==================================================  ============

R is 104 kOhm of rppd (four 100 um strips) in series with 63 binary-weighted units of rhigh, each
2.6 um long (about 3.5 kOhm), and each bit is shorted by an NMOS switch when it is 0. The rppd part
narrows the resistor corner's spread to about ±10 % and lowers the current's temperature coefficient.
R16 takes about half a volt of the 1.5 V level off its pair, whose overdrive alone drifted +8.7 %.

Electrical characteristics
--------------------------

Min and max are over the three locked corners (tt at 3.3 V and 27 C; ss with wcs resistors at 3.0 V and
0 C; ff with bcs resistors at 3.6 V and 70 C) and every level, typ is at tt. Every figure is from the CI
run of ``signoff run signoff/namret.toml`` for this release. The source column says what was simulated:
"extracted core" means the drawn core's C-extracted netlist (bias, trim and reference array) with the pin
switch, comparators, dividers and shifters as schematics and the logic in d_cosim.

{CHARACTERISTICS}

The stretch rows are printed and gate nothing: drift within ±4 % is missed at {DRIFT_STRETCH}, and the
OFF current within 1 nA at {OFF_STRETCH}.

Current after DONE
~~~~~~~~~~~~~~~~~~

VDD current after DONE, comparators off, from ``cal`` in the same run (extracted core). Only tt has a
limit (3 uA).

{IDD_TABLE}

At fast the current rises with the bias current's positive temperature coefficient and the PMOS copy's
output conductance at 3.6 V.

Crossings
---------

The locked corners pair ss with wcs resistors and ff with bcs, where the MOS and resistor shifts partly
cancel. ``signoff/crossings.toml`` adds the corners where they add up, with the project's own limits:
ss with bcs resistors at 3.0 V, 1.08 V logic, 0 and 70 C; ff with wcs resistors at 3.6 V, 1.32 V logic,
0 and 70 C; and ff with bcs resistors at 3.0 V and 70 C. Figures from the CI run of
``signoff run signoff/crossings.toml`` (extracted core).

{CROSSINGS_TABLE}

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

The drawn core (bias, trim array and reference array) measures {AREA} (115.7 um by 119.6 um), with zero
DRC errors and an LVS match of 117 devices in ``signoff run signoff/namret_core.toml``. It is placed by
``layout/namret_core.tcl`` in Magic from the kit's device generators, with the sizes read from the
schematic netlists. The PMOS mirror (M1, M2 and the two fingers each of M24 and M26) is one
common-centroid row with dummies at its ends, M3 and M4 sit side by side, and M7 sits among the four M8
units in a 1:4 centroid with dummies. The 63 trim units form one array with a dummy at each end, the
fixed rppd strips are cut like their neighbours, and R16's four strips run beside the trim array with a
dummy at each end. Every port is labelled on metal in the top cell. ``scripts/kit_rules.py`` counts 0
N+ areas outside a well further than 20 um from a substrate tie and 0 wide-line spacing violations. The
bias core starts within {CORE_STARTUP} of the later of ON and VDD at 3.0 V on the extracted netlist at
every locked corner (``core_startup``).

Curves
------

.. image:: plots/drift_tt.png

Drift from a 27 C calibration on the extracted core at tt. Drift is largest for the 1.5 V and 2.5 V
levels, whose branches carry the most overdrive or resistor drop. Most of it comes from the bias
current's positive temperature coefficient, which the rppd part of R only partly offsets.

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
EN, ENC, TRIM, LVL, DONE   settled within 20 ns of the clock edge at CLK
=========================  ==========================================================================

The inputs carry a zero input delay against CLK only to give the bound a start point. The down-shifters
drive READY, CMP and SUPPLY_OK through an sg13g2_inv_1, and CLK, ON and SEL are driven by an
sg13g2_buf_4. Each output into an up-shifter is loaded with 5 fF, and DONE with 10 fF.

Simulation cost
---------------

{COST}

The plots are drawn by ``scripts/plots.py`` from the run folders of the same CI run, and the layout plot
by ``make layout-plot``.
