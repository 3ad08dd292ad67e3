#!/usr/bin/env python3
"""VREF against every trim code at each corner from the compiled model, and the search's quantisation error."""
import argparse
import sys
from pathlib import Path

import numpy as np

import ref_model
from core_runs import SimulationError
from model_fit import ROOT, SAVED, fail, run_model, worst_signed

CORNERS = ("tt", "slow", "fast")
CODES = range(2**ref_model.BITS)


def search(vrefs, level):
    """The calibration's search on a curve of VREF against code: from the MSB, keep a bit if VREF stays at or
    above the level."""
    vrefs = np.asarray(vrefs, dtype=float)
    if vrefs.shape != (2**ref_model.BITS,) or not np.all(np.isfinite(vrefs)):
        raise ValueError(f"a curve needs {2**ref_model.BITS} finite values")
    code = 0
    for bit in range(ref_model.BITS - 1, -1, -1):
        if vrefs[code + 2**bit] >= level:
            code += 2**bit
    return code


def sweep(folder, corner):
    p, record = ref_model.load(SAVED / f"{corner}.json")
    try:
        vdd, temp = float(record["vdd"]), float(record["temp"])
    except (KeyError, TypeError, ValueError):
        fail(f"{SAVED / (corner + '.json')}: no corner supply and temperature")
    points = [{"sel": sel, "code": code, "temp": temp, "vdd": vdd} for sel in range(len(ref_model.LEVELS))
              for code in CODES]
    values = run_model(folder, p, points).reshape(len(ref_model.LEVELS), len(CODES))
    measured = [(point["sel"], point["code"], point["vref"]) for point in record.get("core_points", [])
                if isinstance(point.get("code"), int) and point.get("vdd") == vdd and point.get("temp") == temp]
    return values, vdd, temp, measured


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(10, 3.4), sharey=True)
    for axis, (corner, (values, vdd, temp, measured)) in zip(np.atleast_1d(axes), curves.items()):
        for sel, level in enumerate(ref_model.LEVELS):
            line, = axis.plot(CODES, values[sel] / level, label=f"{level:.1f} V")
            points = [(code, vref / level) for point_sel, code, vref in measured if point_sel == sel]
            if points:
                axis.plot(*zip(*points), "o", color=line.get_color(), markersize=4)
        axis.axhline(1.0, color="k", linewidth=0.6)
        axis.set_title(f"{corner}, {vdd:g} V, {temp:g} C", fontsize=9)
        axis.set_xlabel("trim code")
        axis.set_ylim(0.6, 2.05)
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("VREF / level")
    figure.suptitle("VREF against code: lines from the model, dots from the extracted core", fontsize=9)
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "model_sweep.png")
    args = parser.parse_args(argv)

    folder = ROOT / "build" / "model" / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    curves = {}
    errors = []
    print("corner  SEL  level  code  VREF V    error %  step %")
    for corner in args.corners:
        try:
            values, vdd, temp, _ = curves[corner] = sweep(folder, corner)
        except (ref_model.FitError, SimulationError) as error:
            fail(f"{corner}: {error}")
        for sel, level in enumerate(ref_model.LEVELS):
            if np.any(np.diff(values[sel]) >= 0):
                print(f"{corner:6s}  {sel:3d}  VREF does not fall at every step of the code")
            code = search(values[sel], level)
            error = (values[sel][code] - level) / level * 100
            step = (values[sel][max(code - 1, 0)] - values[sel][min(code + 1, CODES[-1])]) / 2 / level * 100
            errors.append((error, corner, sel))
            print(f"{corner:6s}  {sel:3d}  {level:5.2f}  {code:4d}  {values[sel][code]:.5f}  {error:+7.3f}  "
                  f"{step:6.3f}")

    worst = worst_signed([e for e, _, _ in errors])
    _, corner, sel = next(item for item in errors if item[0] == worst)
    print(f"worst quantisation error {worst:+.3f} % of level, SEL {sel} at {corner}")
    plot(curves, args.plot)
    print(f"plot: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
