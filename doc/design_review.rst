Design review findings
======================

The plan was reviewed before any design work. Each row below is a fault that the reviewers showed with a
concrete case, what was done about it, and the bench and row that now cover it. Bench names are those of
``signoff/namret.toml``. A second reading of the plan added rows 15 to 17, and the review of the first cut
rows 18 to 24. Two later changes of structure, the degenerated 1.5 V branch and the VREF pin switch, had
their own review, whose findings are rows 25 to 33. The review of the release found rows 34 to 40, and
the review of the plan that followed rows 41 to 45. Rows 51 to 54 come from the review of the fail-safe
sequence and the buffered divider as built, and row 55 from a reading of the datasheet. The review of
the plan for the compact core and the drawn blocks found rows 46 to 50, which stand after row 45.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ON high and VDD ramped in 1 ms, the search ends near 2.4 V, SEL 4 cannot reach its tap,
       code 000000 is held and VREF sits about 16 % high once VDD is up.
     - serious
     - ``vdd_sense`` and a second ``cmp`` make SUPPLY_OK (VDD above 2.90 V against VREF25). The search
       waits for it and restarts from 100000 if it falls before the LSB.
     - ``cal_ramp`` at ramp_case 1 (1 ms ramp) and 2 (stall at 2.4 V for 100 us), SEL 4, rows
       ``cal_ramp_vref`` and ``cal_ramp_t_ready`` at every corner.
   * - 2
     - The start-up injector runs in OFF and fights the kill switch, about 0.2 uA against a 10 nA limit.
     - serious
     - EN gates the injector and the READY sense, and the kill switch also holds the NMOS gates at VSS.
     - ``off`` at fast, from power-up and after a calibration (``idd_off``). ``startup`` at ramp_us 0.
       The injector's own current was printed while the core was schematic; the extracted core renumbers
       its devices, so the bench now reads the whole VDD current only.
   * - 3
     - A buffer after the hv inverter in ``lsdn`` inverts READY and CMP, so every decision is inverted and
       the code rails.
     - serious
     - ``lsdn`` is an hv inverter followed by a kit inverter and keeps the VDD-side polarity.
     - ``vref_cal_tt`` at every level. ``lsdn_level`` (rows ``lsdn_low`` and ``lsdn_high``).
   * - 4
     - The 2.5 V level drifts past ±8 % at the fast corner with R all in rhigh.
     - serious
     - Part of R_0 is rppd, which lowers the current's temperature coefficient. Drift is judged at every
       corner, the fast one included.
     - ``drift`` at every corner and level, with ``sweep_repeat_pct`` repeating the corner's own
       temperature.
   * - 5
     - The near-threshold 1.5 V stack trims weakly and misses at the crossings (ss with bcs at 0 C, ff with
       wcs at 70 C). 1.8 V sits near the edge too.
     - serious
     - First kept the stack with a level-selected segment of R_0. That still ran out at the crossings
       (row 19), so 1.5 V moved to the triode/saturation pair and the segment went.
     - ``signoff/crossings.toml`` (``vref_trim``, ``code_low``, ``code_high`` at every level), and
       ``code_low`` and ``code_high`` in ``signoff/namret.toml``.
   * - 6
     - After the search the comparator's second stage is left with its gate floating low and draws tens of
       uA, in ON and in OFF.
     - serious
     - Disabled, ``cmp`` opens its tail, pulls the second-stage gate to VDD and holds its output low.
     - ``idd_on`` from ``cal`` after DONE at every level. ``off`` after a completed calibration.
   * - 7
     - With VDD up and VDDL absent, the up-shifters drift high and the bias, comparators and divider run.
     - serious
     - Every ``lsup`` is skewed to power up with OUT low, so EN and ENC read low without VDDL.
     - ``off`` with VDD up 50 us before VDDL, and with VDDL up before VDD.
   * - 8
     - A model fitted at one code and one temperature cannot hold 1 % over temperature.
     - serious
     - The model is fitted at 0, 27 and 70 C and at codes 0, 32 and 63 for each corner.
     - The ``model`` bench fits each corner from the extracted core at those points and compares the
       compiled model with it from 0 to 70 C at the calibrated code (``model_agreement``).
   * - 9
     - CI time near 300 CPU-minutes with a trim sample made of seven power-up transients.
     - minor
     - One power-up per search, later steps continue the same transient (``stop`` and ``resume``).
     - The timing of one ``cal`` run and one ``trim_mc`` sample, given in the datasheet (Simulation cost).
   * - 10
     - Narrow divider units and a large string current under-budget the divider and line errors.
     - minor
     - Units 1 um wide. Since the buffered divider of row 35 the string is fed from VDD through the
       buffer and draws nothing from the line, so its current (about 1.0 uA at tt and 1.5 uA at fast)
       no longer enters the line budget. The buffer's tail is sized so that the string's share of it
       keeps the tap within 0.25 %.
     - ``rdiv_tap_mc`` in ``signoff/blocks.toml`` (sigma of the 1.0 V tap ratio at most 0.167 %, 300
       samples at tt), and ``trim_mc`` prints ``tap_ratio_pct`` (TAP against VREF25)
       for each sample.
   * - 11
     - The calibration time line missed the ON synchroniser and could end near 96 us.
     - minor
     - ON rising with the VDD ramp in ``cal``. The search took one clock cycle a bit, and takes two since
       the repair of row 22, which leaves ``t_ready`` near 66 us at tt.
     - ``t_ready`` at every corner and level.
   * - 12
     - The untrimmed figure at code 100000 is not the untrimmed point.
     - minor
     - vref_raw_pct is read at the code of nominal R at tt (21, and 27 for 1.5 V).
     - ``trim_mc`` (row ``vref_raw_mc``).
   * - 13
     - The comparator bias gate sat inside the drawn core with no ENC port.
     - minor
     - The core exports PB, and each comparator has its own PMOS copy switched by ENC.
     - LVS of the drawn core in ``signoff/namret_core.toml`` matches PB as a port of ``namret_core`` and
       finds no ENC inside it. ``core_startup`` on the extracted core.
   * - 14
     - Without VREF25 at an ON rise the search ends at code 63 and DONE still rises.
     - minor
     - The datasheet states that VREF25 must be present from ON's rise until DONE.
     - The logic bench (``logic_bench``): without VREF25 every SEL code ends at code 63 with DONE high.
   * - 15
     - The rows bound to the extracted core would run on its schematic, because only the leaves are listed as
       cells and the benches include the schematic of ``namret_core``.
     - serious
     - Once the core is drawn, ``namret_core`` becomes the listed, drawn cell and ``cal``, ``drift``,
       ``line`` and ``startup`` simulate its extracted netlist.
     - Done. ``namret_core`` is the listed, drawn cell of ``signoff/namret.toml`` and
       ``signoff/crossings.toml``, and each run folder's ``cells.spice`` holds its extracted netlist.
   * - 16
     - With ON strapped high or powered up high together with VDDL, no register sees a reset and the
       sequencer can wake up with DONE high and no calibration.
     - serious
     - The ports table requires ON to be held low until VDDL is valid and for two CLK cycles after. A
       power-on reset on VDDL is the alternative if strapping is to be allowed.
     - A port rule in the datasheet (Ports). No bench powers VDDL up with ON high. The reset test
       (``logic_reset``) shows that ON low alone, with no clock edge, clears every output from an
       unknown state.
   * - 17
     - SEL is captured once ON has passed its synchroniser, 4 to 12 us after the pin rises, so a change of
       SEL in that time calibrates the wrong level.
     - minor
     - The ports table requires SEL to be stable from before ON rises until DONE, and says that the capture
       follows the synchroniser.
     - A port rule in the datasheet (Ports). The logic bench moves SEL at random after the capture and
       checks that the level and the code follow the captured value.
   * - 18
     - The trim window runs out where the MOS and resistor corners cross. At ss with bcs resistors, 3.0 V,
       0 C, SEL 1 ended at code 63 and +4.69 %, and at ff with wcs, 3.6 V, 70 C at code 0 and -8.10 %.
     - serious
     - The fixed part of R is all rppd (four 100 um strips, 104 kOhm), which spreads ±10 % against the
       ±25 % of rhigh, and the units are 2.6 um long. Codes now run from 5 to 55 over the locked corners
       and the crossings.
     - ``signoff/crossings.toml`` at the four crossings and fast, hot at 3.0 V (``vref_trim``,
       ``code_low``, ``code_high``). ``code_low`` and ``code_high`` at the locked corners.
   * - 19
     - The near-threshold 1.5 V stack moves by only about 9 % of its level over the whole code range, and 13
       of 30 mismatch samples at fast ended at code 0.
     - serious
     - 1.5 V is a triode/saturation pair (1 um by 2 um each) over 360 um of rhigh, which trims by its
       overdrive and by the resistor's drop. The pure pair drifted +8.7 % at fast (design failures); the
       degenerated pair drifts at most +4.9 % over the corners and crossings.
     - ``code_mc_1v5``: 30 samples at SEL 1 at slow and fast, none at code 0 or 63. ``drift`` at SEL 1 in
       both configurations.
   * - 20
     - The drift bench took the corner's temperature after the search had set 27 C, so its repeated point
       was at 27 C at every corner and checked nothing.
     - serious
     - The bench reads the corner's temperature from ``$temp`` before the search changes it, and prints it
       as ``corner_temp``.
     - ``drift`` (``sweep_repeat_pct`` and ``corner_temp`` in every run).
   * - 21
     - VREF peaked at 1.4957 V (+49.6 %) at SEL 0 for about 0.5 us after EN, and again at each rise of ON.
     - serious
     - The VREF clamp is released by HOLD about 0.25 us after READY, once the bias loop has passed its
       overshoot (XM35 to XM37 in ``bmref``). The search's trial steps then still reached the pin (up to
       +23.6 %), so ``vrefsw`` opens the pin from the core and holds it low from EN's rise until the
       search ends.
     - ``vref_peak`` in ``cal`` at every corner and level, and at SEL 0 and 4 at the crossings.
       ``vref_restart_peak`` in ``off`` at fast.
   * - 22
     - A one-code step at SEL 4 at slow takes 3.98 us of the 4 us period to reach CMP, and CMP is sampled
       unsynchronised.
     - minor
     - Two cycles a bit. CMP is sampled on the falling edge 6 us after each trial code (2.02 us over the
       3.98 us step) and resolves for half a cycle before the decision. DONE now rises at 78 us in
       ``cal`` at tt, against 58 us before.
     - The logic bench, in which CMP is random for 5.98 us after every change, and fails from 6.1 us.
       ``decision_time`` in the ``decision`` bench: a one-code step at the calibrated code, SEL 1 and 4,
       every corner, at most 4 us. With the pin switch open the core's VREF node is lightly loaded, and
       the step now takes 2.66 us at most (CI run of the release, extracted core).
   * - 23
     - A supply dip during the last two decisions leaves a wrong code with DONE high, because SUPPLY_OK
       reaches the sequencer two clocks late.
     - minor
     - SUPPLY_OK is sampled with CMP, so each decision sees the supply at its own instant. After the LSB
       one more supply sample, 4 us later, restarts the search if it is low, before ENC falls. This
       covers a SUPPLY_OK that answers a dip up to one cycle later than CMP does.
     - The logic bench's dips over the last two decisions and the check after them (``logic_bench``),
       and the planted fault ``logic_check_no_restart``.
   * - 24
     - At 3.6 V, 80 to 88 hv devices exceed the models' 3.0 V VGS, VGD and VDS maxima by up to 0.6 V.
     - minor
     - The datasheet's ratings give the count and the worst values, terminal and junction, in OFF, after
       DONE and during calibration.
     - ``overvoltage`` bench at fast with ``scripts/overvoltage.py``, run by hand (no row).
   * - 25
     - One code moves the 1.5 V level by 1.0 to 1.9 % of level against 0.33 to 0.78 % for the other
       levels, so its quantisation alone can take +1.9 %.
     - minor
     - Kept. The level uses codes 21 to 37 over the corners and crossings, and a shorter R16 would give back
       drift. The trimmed error stays within 0.8 % without mismatch and 1.8 % at 3 sigma at tt.
     - ``trim_mc`` and ``vref_trim_mc`` at SEL 1. ``make model-sweep`` gives a worst quantisation error of
       +0.98 % at 1.5 V at fast (datasheet, Curves).
   * - 26
     - The drop across R16 does not track a resistor ratio. The bias pair is in strong inversion, so the
       current goes as 1/(mu R^2) and I*R16 rises by about 1900 ppm/K, 41.7 mV of the level's 72 mV drift
       at tt.
     - minor
     - The comment and the docs say so. Drift stays within -2.7 to +4.9 %, inside ±8 % and outside the
       ±4 % stretch.
     - ``drift`` at SEL 1 at the locked corners and the crossings.
   * - 27
     - The untrimmed 1.5 V figure was read at code 18, the old pair's nominal code, and showed +17 %.
     - minor
     - ``rawcode`` is 27 for SEL 1, its code at tt.
     - ``trim_mc`` (``vref_raw_mc``).
   * - 28
     - At ss with bcs resistors, 70 C, VREF reached +12.3 % at SEL 0 before DONE, because the pin took the
       kick and then held the start code's value, which sits about 9 % high there, through the search.
     - minor
     - ENC now rises with EN, and the pin switch holds VREF low from then until the search ends.
     - ``vref_peak`` in ``signoff/crossings.toml`` at SEL 0 and 4 at every crossing.
   * - 29
     - VREF was not valid when DONE rose. ENC fell and DONE rose on one edge, so the pin closed onto the
       core at DONE (-7.1 % at tt, SEL 1, and -18.3 % at ff with wcs resistors, SEL 4).
     - minor
     - DONE rises one cycle after ENC falls, once the pin has settled.
     - ``vref_peak`` and ``t_ready`` in ``cal``. The logic bench checks that ENC falls exactly one cycle
       before DONE (``logic_bench``).
   * - 30
     - The pin floated for about 36 us during the search, held only by the load's gate charge.
     - note
     - XM3 in ``vrefsw`` holds the pin low while the switch is open. The datasheet says that VREF is low
       from ON's rise until DONE and may drive only a gate.
     - ``vref_peak`` in ``cal``. A port rule in the datasheet.
   * - 31
     - The pin switch is in neither the specification's block list nor the drawn core, and the comparator's
       gate is now on the core's side of it.
     - note
     - ``vrefsw`` stays schematic, as the comparator does, and the datasheet says so. Enabling the
       comparators moves the core's VREF by under 0.001 %.
     - The README's and datasheet's source column.
   * - 32
     - The docs and pending rows still described the pure 1.5 V pair and its unmet drift.
     - minor
     - Rewritten with the degenerated pair's figures.
     - This table, the design failures and the datasheet.
   * - 33
     - The switch adds devices past the hv models' 1.6 V VSB and VDB maxima (NMOS body at VSS under 2.5 V,
       PMOS well at 3.6 V over 1.0 V).
     - note
     - The ratings' over-voltage count takes in junction voltages as well.
     - ``overvoltage`` bench at fast, in the datasheet's ratings.
   * - 34
     - A calibration without the shared reference ended at code 63 with DONE high, VREF 12 to 29 % low
       at tt. A level change after start-up calibrates with the line released, so it would have hit
       this every time. SUPPLY_OK stayed high, because it compares the supply sense with the same 0 V.
     - serious
     - The search brackets every code from 1 to 62. A code at 63 or 0 gets one more decision with every
       tap moved 3 % outwards (CHK_HI, CHK_LO), and a VREF outside that window fails the calibration:
       EN falls, then ENC, and the new FAIL pin rises, with the pin held low until ON falls. The
       datasheet states what DONE vouches for.
     - ``no_reference``, ``no_reference_pin`` and ``no_reference_fail`` in ``no_ref`` at SEL 0 and 4,
       every corner. The logic bench's no-reference cases at every level.
   * - 35
     - The divider's PMOS tap switches put P+ on VREF25 and on string taps into n-wells on VDD. An
       unpowered copy drew 206 uA from the line at tt and pulled its pin to 1.47 V, and every powered copy
       on the same line then ended at code 63.
     - serious
     - A buffer between VREF25 and the string, powered from VDD while ENC is high, drives the string's
       top. The line reaches only two gates in each copy, and no diffusion.
     - ``line_load_unpowered`` at VDD from 0 to 3.6 V, VDDL at 0 and 1.2 V, ON low, every corner.
   * - 36
     - A supply dip to 0.3 V between two SUPPLY_OK samples left code 15 (+5.08 %) with DONE high, because
       SUPPLY_OK had recovered by its sample.
     - serious
     - A low READY or SUPPLY_OK at any instant of the search sets a flag asynchronously, and the search
       restarts through the wait for READY.
     - ``brownout_restart`` in ``brownout`` at every corner. The logic bench's short losses between
       every pair of samples.
   * - 37
     - M1 and M2 were single devices 13.04 um apart, so the mirror row was not common-centroid for them.
     - minor
     - Two fingers each of M1, M2, M24 and M26 in one mirrored row. The layout script prints each
       device's centroid and fails the build where M1's and M2's differ by more than 0.05 um.
     - ``make layout``, and LVS in ``signoff/namret_core.toml``.
   * - 38
     - The drawn core's box of 13,832 um2 holds 8.9 % device bodies.
     - minor
     - The core is redrawn by hand placement with shared diffusion, wiring over the devices and narrow
       resistor strips (row 48), 3,246 um2.
     - ``core_area`` in ``signoff/namret_core.toml`` (at most 4,000 um2), and ``core_area_goal``, a
       stretch row at the 1,350 um2 of the small trimmed references.
   * - 39
     - The current after DONE reached 3.0 to 4.02 uA at fast and 4.10 uA at ff with wcs resistors,
       against 2.48 uA at tt.
     - minor
     - A project row of 3 uA at every corner and level. The bias branches now run at about 0.7 of
       their current, with the stacks lengthened to keep the codes (three recorded attempts in the
       design failures).
     - ``idd_after_done`` in ``cal``: 2.67 uA at most (fast, SEL 2).
   * - 40
     - The wait for READY had no bound, so a core that never starts would hold the comparators on and the
       pin low for as long as ON is high.
     - minor
     - After 16 cycles without READY the logic drops EN and ENC for four cycles and tries again, as long
       as ON is high.
     - The logic bench's cases with READY never, or only on the second to fourth try.
   * - 41
     - Sixteen copies calibrating together on one 5 kOhm line lost 76 mV (-3.0 %) through the 3.9 MOhm
       divider strings, and every search ended one code off.
     - serious
     - As row 35: the string is powered from VDD through the buffer, so a calibrating copy draws only gate
       current from the line. The datasheet gives that current and the rule for the substrate.
     - ``line_load_calibrating`` (the current, every corner) and ``shared_line`` (the search with a sink
       of fifteen copies' current on the same line, every level and corner).
   * - 42
     - Failing every search that ends at a code end would fail good copies: at ss with bcs resistors, 0 C,
       roughly one copy in five at the top level ends at 63, most of them within 3 %.
     - serious
     - The end check passes a copy within 3 % of its tap and fails one outside, instead of failing the
       end code itself.
     - ``end_check`` in ``signoff/crossings.toml``: 30 mismatch samples at the crossing and level nearest
       each end of the range, none misjudged.
   * - 43
     - A line left floating droops through every value, and a level change then calibrates against, for
       example, 2.3 V and raises DONE on VREF -8 %.
     - serious
     - The datasheet states that DONE vouches for VREF against the reference as present, and that the
       substrate must pull the line to VSS when it stops driving it.
     - The datasheet (What DONE vouches for). With the line at VSS a calibration fails (row 34).
   * - 44
     - A recall mode could raise DONE without a running core or a good supply.
     - serious
     - Waits for the recall mode, which is later work. Nothing recalls today.
     - None yet.
   * - 45
     - A power-on reset on VDDL would turn a glitch into the loss of every running reference.
     - serious
     - Waits for the recall mode and its power-on reset, which are later work. The logic has no
       power-on reset today, and the shifters' latches keep EN, TRIM and LVL through a VDDL dip.
     - None yet.
   * - 46
     - Removing a block's estimated wire loads reaches every configuration that still simulates its
       schematic. ``crossings.toml`` gave a layout only for the core, so once the comparator, the divider
       and the up-shifter lost their loads the crossings would simulate them with neither loads nor
       extraction, and the core's start-up bench holds an up-shifter too. A layout key with no build rule
       fails every bench that holds the block.
     - serious
     - One unlocked file of cell entries (``signoff/cells.toml``) lists every drawn leaf cell with its
       layout and is included by ``namret.toml``, ``crossings.toml``, ``namret_core.toml`` and
       ``blocks.toml``. ``make layout`` builds every block's GDS, and every make target that simulates
       depends on them.
     - ``signoff/crossings.toml`` and ``core_running`` in ``signoff/namret_core.toml``, on extracted
       blocks.
   * - 47
     - CI was already over its CPU budget before six more configurations would each add DRC, LVS and
       extraction at a fixed cost, with the slow corner's 1 ms ramp starting later still.
     - serious
     - One configuration of kind analog for the six blocks (``signoff/blocks.toml``), one row on each
       block alone. The whole-circuit benches use KLU.
     - The datasheet's simulation cost gives each configuration's user time.
   * - 48
     - The area goal cannot be met at the old sizes: device bodies of 1,227 um2, with the long resistors
       at 62 % of them, and the divider and supply sense strings alone larger than the core's target.
     - serious
     - The fixed rppd part and R16 are drawn as 0.5 um strips, with drift, line, mismatch and noise rerun.
       The datasheet gives the analog area by block with its sum.
     - ``core_area`` (3,246 um2 against 4,000), ``core_area_goal`` (stretch, 1,350 um2), the datasheet's
       area table.
   * - 49
     - A trim bit drawn as one continuous strip passes LVS and breaks monotonicity, because a unit of 2.6
       squares carries about 12 % of its resistance in its heads, so code 32 would fall 2.6 LSB below code
       31. LVS merges series resistors and does not compare bodies.
     - serious
     - Every unit is a strip of its own with its own heads. The layout script prints each bit's unit and
       head count and fails the build where they differ from the binary weights.
     - ``make layout`` (the core's build stops on a wrong count).
   * - 50
     - The wiring between blocks stays a hand estimate in ``cir/namret_analog.sp`` (10 fF on the tap, 5 fF
       on the sense, the trim lines) until the macro is assembled, so not every net of a whole-circuit
       bench is extracted.
     - minor
     - Figures of the whole circuit say "blocks extracted, wiring between blocks estimated".
     - README and the datasheet.
   * - 51
     - The pin saw the core's VREF node before DONE on two paths that drop EN and ENC on one edge. The
       bounded wait timed out at slow with READY already in its synchroniser, threw a running core away
       and put 1.26 V on the pin. ON falling in the search put 1.34 V on it.
     - serious
     - A READY that the synchroniser has sampled holds the time-out off. The pin switch is driven by a
       NAND of EN and ENCB inside it, so that it stays open, with the pin held low, on every path on
       which EN falls.
     - ``onfall_pin`` and ``onfall_vref`` in ``onfall`` at slow. The logic bench's cases with READY
       14.0 to 14.9 cycles after EN (a copy of the old time-out fails 8 checks there).
   * - 52
     - ``idd_after_done`` read 2.98 to 4.02 uA at fast and would fail CI with nothing pending.
     - serious
     - The bias branches were brought down to about 0.7 of their current (row 39 and the design
       failures), and the row is met: 2.67 uA at most, at fast, SEL 2, in this change's CI run.
     - ``idd_after_done`` in ``cal``.
   * - 53
     - Every divider tap moves with the trim code, because the buffer's tail copies the core's current,
       so the end check's window sat off-centre: the high check tripped at +2.77 % of the level at slow
       and +2.74 % at ss with bcs resistors, 0 C, the low check at -2.91 % (before any comparator
       offset or divider mismatch). A copy at 63 between +2.8 and +3.0 % would be failed.
     - minor
     - Each feedback node is placed by the buffer's lag measured at the code where the search uses it
       (CHKHI's at 63, CHKLO's at 0). The guard band is stated: the window's edges lie within about
       0.2 % of ±3 % without mismatch, and the comparator's offset (0.47 % of the 1.0 V tap at 3 sigma)
       and the divider's mismatch blur them further, so a copy within about 0.5 % of either edge may be
       judged either way.
     - ``rdiv_loop`` prints each mode's tap ratio at its own code at every corner. ``end_check_high``
       and ``end_check_low`` at the crossings.
   * - 54
     - The divider's buffer rang after a change of feedback node: at slow, code 19, the tap peaked at
       +3.6 % after CHKHI rose and settled in about 8 lobes at 3.3 MHz (phase margin near 25 degrees).
     - note
     - A 1 pF MIM capacitor from the string's top to the feedback node leads the loop.
     - ``rdiv_phase_margin``: at least 45 degrees by double injection in every feedback mode, every
       corner.
   * - 55
     - With 1 pF on VREF the pin is still charging when DONE rises, outside ±3 % at slow and tt.
     - minor
     - The datasheet rates VREF at DONE for the calibration bench's gate only.
     - No bench; the datasheet's interface rules.
