Namret datasheet
================

Namret is a programmable voltage reference hard macro on IHP SG13G2 thick-oxide (sg13_hv) devices. It
gives one of five levels (1.0, 1.5, 1.8, 2.0 and 2.5 V) from a 3.0 to 3.6 V supply over 0 to 70 C, and
trims itself at every rise of ON against a shared 2.5 V reference. After calibration it runs on about
2.2 uA and the comparators, dividers and the shared reference are no longer needed.

A beta-multiplier sets a branch current that depends on a resistor R and on device parameters. A PMOS
copy of twice that current flows into the selected branch of the reference array, where two stacked
NMOS devices (or, for 1.0 V, a saturated device over a triode one) turn it into VREF. The trim changes R
in 64 binary steps. A successive-approximation search in the logic compares VREF with a tap of the shared
reference and keeps the largest code whose VREF is at or above the tap.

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
* VREF25 must be present from ON's rise until DONE. Without it the search ends at an end of the code
  range and DONE still rises.
* A change of level needs an ON cycle.

Calibration sequence
--------------------

ON low resets the logic asynchronously. Once ON has passed the synchroniser, the logic captures SEL,
raises EN, ENC and the level, and loads code 100000. ENC powers both comparators, the reference divider
and the supply sense, and holds the VREF pin low. The logic then waits for READY, which the bias core
raises once its loop runs.

Each bit from the MSB is set and, two cycles later, cleared if VREF is below the tap. CMP and SUPPLY_OK
(VDD above 2.90 V) are sampled together on the falling clock edge in the middle of the second cycle,
6 us after the trial code changed, which leaves 2 us over the slowest one-code step (3.98 us at SEL 4,
slow corner). Each sample then has half a cycle to resolve before the decision. A SUPPLY_OK that is low
at any sample restarts the search from 100000, and the MSB after a restart gets one cycle more. After
the LSB the logic takes one more supply sample, 4 us after the last decision's, and restarts the search
if it is low. Only then does ENC fall, which releases the pin, and DONE rises one cycle later. The code
is held until ON falls.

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
READY, SUPPLY_OK           two-flop synchronisers, 20 ns bound to the first stage, no hold check
CMP                        sampled directly by the trim register, 20 ns bound, no hold check
EN, ENC, TRIM, LVL, DONE   settled within 20 ns of the clock edge at CLK
=========================  ==========================================================================

The inputs carry a zero input delay against CLK only to give the bound a start point. The down-shifters
drive READY, CMP and SUPPLY_OK through an sg13g2_inv_1, and CLK, ON and SEL are driven by an
sg13g2_buf_4. Each output into an up-shifter is loaded with 5 fF, and DONE with 10 fF.

On the routed and extracted block at the slow corner, the outputs settle at most 0.89 ns after the clock
edge at CLK (ENC), and the path from CMP to the trim register takes 0.68 ns plus 0.2 ns of setup. The logic
therefore takes under 2 ns of the comparator's cycle.

Levels
------

====  =====  ===================================  ============
SEL   Level  Branch                               Code at tt
====  =====  ===================================  ============
0     1.0 V  saturated over triode, 1 um / 3.7 um  27
1     1.5 V  two stacked, 4.5 um / 2 um           16
2     1.8 V  two stacked, 1 um / 2.2 um           27
3     2.0 V  two stacked, 1 um / 3.85 um          27
4     2.5 V  two stacked, 1 um / 11 um            27
====  =====  ===================================  ============

R is 51 kOhm of rppd and 60 kOhm of rhigh, plus 63 binary units of 3.26 kOhm rhigh, each bit shorted
by an NMOS switch when it is 0. For 1.5 V a further 39 kOhm segment is switched in, because its stack
sits near threshold and trims weakly. The 1.5 V level uses nearly the whole code range over the corners
(code 1 at fast and 62 at slow), so it has the least margin.

Results
-------

Every figure below comes from the CI run of ``signoff run signoff/namret.toml`` for this release, on the
schematic with the kit's junction areas and estimated wire loads. No layout is drawn yet, so no figure is
from an extracted netlist, and the behavioural model does not exist yet. "Worst" is over the three locked
corners and every level unless the row names one corner.

==============================================  ============  =====================================  ==============
Figure                                          Limit         Worst                                  Row
==============================================  ============  =====================================  ==============
Error after calibration, whole circuit          ±3 %          -0.15 to +0.33 %                       vref_cal
Supply at 3.0 V to VREF within 3 %              100 us        49.7 us                                t_ready
VDD current after DONE (tt)                     3 uA          2.19 uA                                idd_on
Error after trim, 30 mismatch samples (tt)      ±4 %          1.14 % (mean + 3 sigma, 1.0 V)         vref_trim_mc
Untrimmed error at nominal R, 30 samples (tt)   printed       -2.82 % (mean - 3 sigma, 1.0 V)        vref_raw_mc
Drift 0 to 70 C from a 27 C calibration         ±8 %          -3.6 to +6.5 % (2.5 V, fast)           drift
Line regulation, 3.0 to 3.6 V                   3 %/V         0.47 %/V                               line
OFF current (fast, 3.6 V, 70 C)                 10 nA         1.09 nA                                idd_off
Bias core start-up                              20 us         10.1 us (slow, 1 us ramp)              startup
2.5 V level on a 1 ms or stalled ramp           ±3 %          +0.45 %                                cal_ramp_vref
Supply at 3.0 V to VREF on those ramps          100 us        17.8 us                                cal_ramp_t_ready
==============================================  ============  =====================================  ==============

The stretch rows are missed: drift reaches +6.5 % against ±4 %, and the OFF current is 1.09 nA against
1 nA.

.. image:: plots/drift_tt.png

Drift is largest for 2.5 V, whose stack carries the most overdrive, and has the opposite sign for 1.5 V,
whose stack runs near threshold. Most of the drift comes from the bias current's positive temperature
coefficient, which the rppd part of R only partly offsets.

Simulation cost
---------------

One ``cal`` run (150 us of the whole circuit with the logic in d_cosim) takes about 70 s of CPU, and one
``trim_mc`` sample (a power-up, a six-step search and the readings, continued in one transient) about
7 s. The ``cal_ramp`` run with the 1 ms ramp takes about 5.5 minutes. The whole sign-off took 12 minutes
on 8 cores (70 CPU-minutes).

The plots are drawn by ``scripts/plots.py`` from the folders of the same run.
