# Namret

Namret is a self-calibrating programmable voltage reference, built as a hard macro on IHP SG13G2
thick-oxide (sg13_hv) devices. One copy sits in each unit-cell master stage of a wafer-scale prototyping
substrate and feeds the master-slave regulator of the die that lands on its pads. It gives 1.0, 1.5,
1.8, 2.0 or 2.5 V from a 3.0 to 3.6 V supply over 0 to 70 C, and holds each level within ±3 % after
calibrating itself at start-up against a shared 2.5 V reference, on about 1.6 uA.

```
             VDD (3.0-3.6 V)                           VREF25 (shared 2.5 V, start-up only)
               |                                          |
   +-----------+-----------------------------+       +----+----+   +-----------+
   | namret_core (drawn)                     |       |  rdiv   |   | vdd_sense | VDD x 25/29
   |                                         |       | buffer, |   |           |
   |                                         |       | string  |   |           |
   |  bmref: beta multiplier, cascoded PMOS  |       +----+----+   +-----+-----+
   |         mirror, start-up, kill switch   |            | TAP          |
   |  rtrim: 6-bit binary rhigh trim   <--+  |         +--+---+    +-----+-----+
   |  refarray: PMOS copy, 5 branches ----+--+----+----+ cmp  |    | cmp       | against VREF25
   +---^-------^----------^-------------|---+    |    +--+---+    +-----+-----+
       |EN     |TRIM[5:0] |LVL[4:0]     |READY  vrefsw --> VREF pin (low unless EN and not ENC)
       |       |          |             |               |CMP           |SUPPLY_OK
   +---+-------+----------+-------+  +--v---------------v--------------v---+
   | lsup x15 (1.2 V to VDD)      |  | lsdn x3 (VDD to 1.2 V)               |
   +---^--------------------------+  +-----------------+-------------------+
       |                                               |
   +---+-----------------------------------------------v--+
   | namret_ctrl (SystemVerilog, sg13g2_stdcell)          |<-- ON, SEL[2:0], CLK (VDDL 1.2 V)
   +------------------------------------------------------+--> DONE, FAIL, EN/ENC/TRIM/LVL/CHK
```

At each rise of ON the logic searches the 6-bit code of the bias resistor until VREF matches a tap of
VREF25, then switches the comparators and dividers off and raises DONE. While it searches, the pin
switch holds VREF low, so that a master stage sees neither the start-up nor the trial steps. A search
that ends at either end of the code range gets one more comparison with the taps moved 3 % outwards,
and a VREF outside that window (the reference absent, for example) raises FAIL instead of DONE, with the
pin held low. The shared line reaches only two gates in each copy, through a buffer that powers the
divider from VDD. The design, ports and results are in [doc/datasheet.rst](doc/datasheet.rst).

## Results

`bash .ci/run` on a clean clone with this change's circuits and benches (49.3 minutes and 319.1
CPU-minutes on 8 cores, over the 200 CPU-minutes of CI's budget, which is listed in `signoff/pending`;
196 to 281.8 CPU-minutes in four other runs with the same figures) ended `SIGNOFF PASS blocks`,
`SIGNOFF PASS crossings`, `SIGNOFF PASS namret_core` and `SIGNOFF OPEN namret`. Every row that ran is
met. The one open row, the error after trim over mismatch, is not measured because 2 of its 150 runs of
the trim search rig stop with "Timestep too small" (the other 148 meet it). It is listed in
`signoff/pending`. The whole circuit, with the logic co-simulated in ngspice, calibrates every level at
the three locked corners (tt; ss, 3.0 V, 0 C; ff, 3.6 V, 70 C), and the trim search does at the five
crossings of `signoff/crossings.toml` too. Every analog block is drawn and simulated from its C-extracted
netlist, and the wiring between blocks is still estimated: the figures are from blocks extracted, wiring
between blocks estimated.

| Figure | Limit | Worst result | Run |
|---|---|---|---|
| Error after calibration, every level and corner | ±3 % | +0.02 to +0.67 % | `namret`, `cal` |
| Supply at 3.0 V to calibrated VREF | 100 us | 66.6 us | `namret`, `cal` |
| VDD current after DONE, tt | 3 uA | 1.67 uA | `namret`, `cal` |
| VDD current after DONE, every corner (project row) | 3 uA | 2.67 uA | `namret`, `cal` |
| Error after trim over mismatch, mean and 3 sigma, tt | ±4 % | -0.99 to +2.25 % over 148 of 150 runs (pending) | `namret`, `trim_mc` |
| Drift 0 to 70 C, 27 C calibration | ±8 % | +4.93 % | `namret`, `drift` |
| Line regulation 3.0 to 3.6 V | 3 %/V | 1.56 %/V | `namret`, `line` |
| OFF current, fast | 10 nA | 0.54 nA | `namret`, `off` |
| Bias core start-up | 20 us | 2.33 us | `namret`, `startup` |
| Without VREF25: DONE, FAIL, VREF pin | DONE low, FAIL high, pin low | 0.0002 % of VDDL, 100 %, 0.79 mV | `namret`, `no_ref` |
| Error after a brown-out in the search | ±3 % | +0.35 % | `namret`, `brownout` |
| Line current, unpowered or OFF copy | 10 nA | 335 pA | `namret`, `line_unpowered` |
| Line current, calibrating copy | 40 nA | 26 pA | `namret`, `shared_line` |
| Error with fifteen more copies on the line | ±3 % | +0.69 % | `namret`, `shared_line` |
| Comparator decision, one-code step | 4 us | 3.47 us | `namret`, `decision` |
| Divider buffer phase margin | ≥ 45 deg | 58.6 deg | `namret`, `rdiv_loop` |
| Model against the extracted core, 0 to 70 C | ±1 % | -0.18 % | `namret`, `model` |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | `namret`, `logic` |
| Routed logic: violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 18.38 ns, 0.126 ns | `namret`, `flow` |
| Drawn core: DRC, LVS, area | 0, match, 4,000 um2 | 0, match, 3,246 um2 | `namret_core` |
| Other drawn blocks: DRC, LVS, one row each | 0, match, met | 0, match, met | `blocks` |
| Divider tap ratio, sigma over 300 samples, 1.0 V | 0.167 % | 0.162 % | `blocks` |
| Analog area, every block and copy | reported | 15,191 um2 | `blocks` |
| Error after trim at the five crossings, every level | ±3 % | -0.57 to +1.20 % | `crossings` |

The stretch rows are printed and gate nothing: drift within ±4 % is missed (+4.93 %), the OFF current
within 1 nA is met (0.54 nA), the core's area is above the 1,350 um2 of the small trimmed references
(3,246 um2), and the comparator's offset over mismatch reads 5.26 mV at 3 sigma against 5 mV.

## Running it

On a fresh machine of the project's kind (IHP SG13G2 under `$PDK_ROOT`, ngspice, Verilator, Icarus
Verilog):

```
make cal-tt             # the whole circuit calibrating every level at tt, printed as a table
make logic              # the sequencer's bench against a model of the analog side, and its reset test
make test               # the measurement scripts' tests
make flow               # the calibration logic through the kit's OpenROAD flow, with violations and slack
make model-sweep        # the behavioural model over every trim code at tt, slow and fast (outside CI)
make layout             # every drawn block's GDS from its script in layout/, in build/layout (cal-tt and signoff build them too)
make plots layout-plot  # the datasheet's curves from the last whole run, and the layout plot of every drawn block
make crossings-blocks   # each block's shortest bench at the five crossings (outside CI)
```

`bash .ci/run` builds everything, runs the tests and runs the whole sign-off.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part
of this repository. It runs every bench at the locked corners, holds each figure to the specification,
and ends with one verdict line. Four configurations are signed off: `signoff/namret.toml` (the whole
macro, kind models), `signoff/namret_core.toml` (the drawn core: DRC, LVS, extraction, start-up, area
and two kit rules measured by `scripts/kit_rules.py`), `signoff/blocks.toml` (the other drawn analog
blocks, each alone with one row on it) and `signoff/crossings.toml` (the project's own limits at the
corners where the MOS and resistor corners cross). `signoff/cells.toml` lists every drawn cell with its
layout, and each configuration includes it, so that every bench simulates the extracted blocks. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | one SPICE subcircuit a block, and the levels `namret_core`, `namret_analog` and `namret` |
| `rtl/` | the calibration sequencer and its co-simulation wrapper |
| `layout/` | one Magic Tcl script a drawn block, the drawing primitives they share, and the layer and plot helpers |
| `model/` | the behavioural model of the core in Verilog-A, compiled by OpenVAF |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and run script |
| `benches/` | ngspice testbenches, one a bench of `signoff/namret.toml`, and in `benches/logic/` the sequencer's Icarus benches |
| `scripts/` | measurement scripts run after the benches, the logic bench's runner, the model bench and its fit, and the datasheet plots |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table and design failures |
