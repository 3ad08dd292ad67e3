#!/usr/bin/env python3
"""Datasheet plots from a signoff run's folders: calibration transients and drift at the typical corner."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cal_measure import LEVELS, fail, read_columns  # noqa: E402

TEMPERATURES = range(0, 71, 10)


def calibration(spec, out):
    figure, axes = plt.subplots(figsize=(7, 4))
    for sel in range(5):
        path = spec / "cal" / f"tt_sel_{sel}" / "cal.dat"
        time, vdd, vref = read_columns(path, 2)
        axes.plot(time * 1e6, vref, label=f"SEL {sel} ({LEVELS[sel]:.1f} V)")
    axes.plot(time * 1e6, vdd, "k:", label="VDD")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Start-up calibration, whole circuit, tt (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "calibration_tt.png", dpi=90)


def drift(spec, out):
    figure, axes = plt.subplots(figsize=(7, 4))
    for sel in range(5):
        log = (spec / "drift" / f"tt_sel_{sel}" / "run.log").read_text()
        values = [float(value) for value in re.findall(r"(?m)^drift_pct = (\S+)", log)]
        if len(values) != len(TEMPERATURES):
            fail(f"drift log for SEL {sel} has {len(values)} points, not {len(TEMPERATURES)}")
        axes.plot(list(TEMPERATURES), values, "o-", label=f"{LEVELS[sel]:.1f} V")
    axes.axhspan(-8, 8, color="g", alpha=0.05)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF change from 27 C (%)")
    axes.set_title("Drift at a frozen 27 C code, tt (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "drift_tt.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, e.g. build/signoff/namret/spec")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        fail(f"{args.spec}: no such folder")
    args.out.mkdir(parents=True, exist_ok=True)
    calibration(args.spec, args.out)
    drift(args.spec, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
