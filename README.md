# Namret

Namret is a self-calibrating programmable voltage reference, built as a hard macro on IHP SG13G2
thick-oxide (sg13_hv) devices. One copy sits in each unit-cell master stage of a wafer-scale prototyping
substrate and feeds the master-slave regulator of the die that lands on its pads. It gives 1.0, 1.5,
1.8, 2.0 or 2.5 V from a 3.0 to 3.6 V supply over 0 to 70 C, and holds each level within ±3 % after
calibrating itself at start-up against a shared 2.5 V reference, on about 2.2 uA.

```
             VDD (3.0-3.6 V)                           VREF25 (shared 2.5 V, start-up only)
               |                                          |
   +-----------+-----------------------------+       +----+----+   +-----------+
   | namret_core (drawn)                     |       |  rdiv   |   | vdd_sense | VDD x 25/29
   |  bmref: beta multiplier, cascoded PMOS  |       +----+----+   +-----+-----+
   |         mirror, start-up, kill switch   |            | TAP          |
   |  rtrim: 6-bit binary rhigh trim   <--+  |         +--+---+    +-----+-----+
   |  refarray: PMOS copy, 5 branches ----+--+----+----+ cmp  |    | cmp       | against VREF25
   +---^-------^----------^-------------|---+    |    +--+---+    +-----+-----+
       |EN     |TRIM[5:0] |LVL[4:0]     |READY  vrefsw --> VREF pin (low while ENC)
       |       |          |             |               |CMP           |SUPPLY_OK
   +---+-------+----------+-------+  +--v---------------v--------------v---+
   | lsup x13 (1.2 V to VDD)      |  | lsdn x3 (VDD to 1.2 V)               |
   +---^--------------------------+  +-----------------+-------------------+
       |                                               |
   +---+-----------------------------------------------v--+
   | namret_ctrl (SystemVerilog, sg13g2_stdcell)          |<-- ON, SEL[2:0], CLK (VDDL 1.2 V)
   +------------------------------------------------------+--> DONE, EN/ENC/TRIM/LVL
```

At each rise of ON the logic searches the 6-bit code of the bias resistor until VREF matches a tap of
VREF25, then switches the comparators and dividers off and raises DONE. While it searches, the pin
switch holds VREF low, so that a master stage sees neither the start-up nor the trial steps. The
design, ports and results are in [doc/datasheet.rst](doc/datasheet.rst).

## Results

All figures are from the CI run of `signoff run signoff/namret.toml` for this release, on the schematic
(no layout is drawn yet, and the behavioural model is not written yet). The whole circuit, with the logic
co-simulated in ngspice, calibrates every level at the three locked corners (tt; ss, 3.0 V, 0 C; ff,
3.6 V, 70 C).

| Figure | Limit | Worst result | Source |
|---|---|---|---|
| Error after calibration, every level and corner | ±3 % | -0.15 to +0.33 % | schematic, `cal` |
| Supply at 3.0 V to calibrated VREF | 100 us | 49.7 us | schematic, `cal` |
| VDD current after DONE, tt | 3 uA | 2.19 uA | schematic, `cal` |
| Error after trim over mismatch, mean and 3 sigma, tt | ±4 % | 1.14 % | schematic, `trim_mc` |
| Drift 0 to 70 C, 27 C calibration | ±8 % | +6.5 % | schematic, `drift` |
| Line regulation 3.0 to 3.6 V | 3 %/V | 0.47 %/V | schematic, `line` |
| OFF current, fast | 10 nA | 1.09 nA | schematic, `off` |
| Bias core start-up | 20 us | 10.1 us | schematic, `startup` |

What is not met or not built yet is listed in `signoff/pending`.

## Running it

On a fresh machine of the project's kind (IHP SG13G2 under `$PDK_ROOT`, ngspice, Verilator, Icarus
Verilog):

```
make cal-tt             # the whole circuit calibrating every level at tt, printed as a table
make logic              # the sequencer's bench against a model of the analog side, and its reset test
make test               # the measurement scripts' tests
make flow               # the calibration logic through the kit's OpenROAD flow, with violations and slack
make model-sweep        # the behavioural model over every trim code at tt, slow and fast (outside CI)
```

`bash .ci/run` builds everything, runs the tests and runs the whole sign-off.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is not part
of this repository. It runs every bench at the locked corners, holds each figure to the specification,
and ends with one verdict line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cir/` | one SPICE subcircuit a block, and the levels `namret_core`, `namret_analog` and `namret` |
| `rtl/` | the calibration sequencer and its co-simulation wrapper |
| `model/` | the behavioural model of the core in Verilog-A, compiled by OpenVAF |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and run script |
| `benches/` | ngspice testbenches, one a bench of `signoff/namret.toml`, and in `benches/logic/` the sequencer's Icarus benches |
| `scripts/` | measurement scripts run after the benches, the logic bench's runner, the model bench and its fit, and the datasheet plots |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table and design failures |
