#!/usr/bin/env python3
"""Datasheet plots from a signoff run's folders: calibration, drift, line regulation and start-up."""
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
CORNERS = ("tt", "slow", "fast")


def calibration(spec, out):
    figure, axes = plt.subplots(figsize=(7, 4))
    for sel in range(5):
        path = spec / "cal" / f"tt_sel_{sel}" / "cal.dat"
        time, vdd, vref = read_columns(path, 2)
        axes.plot(time * 1e6, vref, label=f"SEL {sel} ({LEVELS[sel]:.1f} V)")
    axes.plot(time * 1e6, vdd, "k:", label="VDD")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Start-up calibration, whole circuit with extracted blocks, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "calibration_tt.png", dpi=90)


def drift(spec, out):
    figure, panels = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for sel in range(5):
            log = (spec / "drift" / f"{corner}_sel_{sel}" / "run.log").read_text()
            values = [float(value) for value in re.findall(r"(?m)^drift_pct = (\S+)", log)]
            if len(values) != len(TEMPERATURES):
                fail(f"drift log for {corner}, SEL {sel} has {len(values)} points, not {len(TEMPERATURES)}")
            axes.plot(list(TEMPERATURES), values, "o-", markersize=3, label=f"{LEVELS[sel]:.1f} V")
        axes.axhspan(-8, 8, color="g", alpha=0.05)
        axes.set_xlabel("temperature (C)")
        axes.set_title(corner)
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("VREF change from 27 C (%)")
    panels[0].legend(fontsize=7)
    figure.suptitle("Drift at a frozen 27 C code, extracted blocks")
    figure.tight_layout()
    figure.savefig(out / "drift.png", dpi=90)


def line(spec, out):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    width = 0.25
    for index, corner in enumerate(CORNERS):
        values = []
        for sel in range(5):
            log = (spec / "line" / f"{corner}_sel_{sel}" / "run.log").read_text()
            found = re.findall(r"(?m)^line_pct_per_v = (\S+)", log)
            if len(found) != 1:
                fail(f"line log for {corner}, SEL {sel} has {len(found)} readings, not 1")
            values.append(float(found[0]))
        axes.bar(np.arange(5) + (index - 1) * width, values, width, label=corner)
    axes.axhline(3, color="r", linewidth=0.8)
    axes.set_xticks(range(5), [f"{level:.1f} V" for level in LEVELS[:5]])
    axes.set_ylabel("VREF change, % of level per V")
    axes.set_title("Line regulation, 3.0 to 3.6 V, code frozen, extracted blocks")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "line.png", dpi=90)


def startup(spec, out):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for corner in CORNERS:
        time, vdd, on, current = read_columns(spec / "startup" / f"{corner}_ramp_us_0" / "startup.dat", 3)
        axes.plot(time * 1e6, current * 1e6, label=corner)
    axes.set_xlim(4, 10)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("core supply current (uA)")
    axes.set_title("Bias core start-up, ON rising on a steady supply, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=90)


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
    line(args.spec, args.out)
    startup(args.spec, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
