#!/usr/bin/env python3
"""Logic bench and reset test of the calibration sequencer in Icarus Verilog."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "namret_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

# Each simulation: its sources (bench first, so that the RTL takes its timescale), the line that it
# prints once it has run to the end, and the figure that it prints
SIMULATIONS = (
    ("namret_ctrl_tb", ["namret_analog_model.sv", "namret_ctrl_tb.sv"], "logic bench finished:", "failures"),
    ("namret_ctrl_reset_tb", ["namret_ctrl_reset_tb.sv"], "reset test finished:", "unknown_outputs"),
)
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """The integer printed once as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def check_finished(text, marker):
    if not any(line.startswith(marker) for line in text.splitlines()):
        raise BenchError(f"the simulation stopped before '{marker}'")


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{' '.join(map(str, command))} exited {result.returncode}:\n{tail}")
    return result.stdout


def simulate(work, top, sources, marker, figure):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, *(BENCHES / name for name in sources), RTL],
        work / f"{top}.compile.log")
    output = run(["vvp", "-n", image], work / f"{top}.log")
    check_finished(output, marker)
    for line in [line for line in output.splitlines() if line.startswith("FAIL")][:SHOWN_FAILURES]:
        print(line)
    return parse_figure(output, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic", help="folder for images and logs")
    args = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        args.work.mkdir(parents=True, exist_ok=True)
        figures = [(figure, simulate(args.work.resolve(), top, sources, marker, figure))
                   for top, sources, marker, figure in SIMULATIONS]
    except (BenchError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
