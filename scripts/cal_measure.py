#!/usr/bin/env python3
"""Reference error and ready time from the calibration bench's wrdata file."""
import argparse
import sys
import warnings
from pathlib import Path

import numpy as np


# SEL 5 to 7 select 1.0 V as well
LEVELS = (1.0, 1.5, 1.8, 2.0, 2.5, 1.0, 1.0, 1.0)


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def read_columns(path, vectors):
    """Time and the vectors of a wrdata file that holds a (time, value) pair of columns a vector."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        fail(f"{path}: no such file")
    except (OSError, ValueError, UserWarning) as error:
        fail(f"{path}: cannot read ({error})")

    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        fail(f"{path}: expected rows of {2 * vectors} numbers (a time and a value for each vector), got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: non-finite values")

    time = data[:, 0]
    # Equal neighbours are allowed because wrdata prints eight digits and can
    # repeat a time around a breakpoint
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        fail(f"{path}: time column is not monotonic")
    tolerance = 1e-9 * (time[-1] - time[0])
    if np.any(np.abs(data[:, 2::2] - time[:, None]) > tolerance):
        fail(f"{path}: the time columns disagree")
    return (time, *data[:, 1::2].T)


def window_average(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start)


def crossing(t0, t1, v0, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def supply_up_time(time, vdd, threshold):
    above = np.nonzero(vdd >= threshold)[0]
    if above.size == 0:
        return None
    i = above[0]
    if i == 0:
        return time[0]
    return crossing(time[i - 1], time[i], vdd[i - 1], vdd[i], threshold)


def band_entry_time(time, vref, low, high):
    """Time of the last entry into [low, high], or None if VREF ends outside it."""
    outside = (vref < low) | (vref > high)
    if outside[-1]:
        return None
    if not outside.any():
        return time[0]

    # The entry lies between the last outside sample and the one after it
    k = np.nonzero(outside)[0][-1]
    edge = low if vref[k] < low else high
    return crossing(time[k], time[k + 1], vref[k], vref[k + 1], edge)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with columns time v(vdd) time v(vref)")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--level", type=float, help="nominal VREF in volts")
    target.add_argument("--sel", type=float, help="SEL code 0 to 7, for its nominal level")
    parser.add_argument("--from", dest="start", type=float, help="averaging window start (s)")
    parser.add_argument("--to", dest="stop", type=float, help="averaging window end (s)")
    parser.add_argument("--last", type=float, default=20e-6, help="without --from and --to, average over this much of the end (s)")
    parser.add_argument("--vdd-ok", type=float, default=3.0, help="supply threshold (V)")
    parser.add_argument("--band", type=float, default=3.0, help="settling band (percent of level)")
    args = parser.parse_args(argv)

    if args.sel is not None:
        if args.sel not in range(len(LEVELS)):
            fail(f"--sel {args.sel:g} is no SEL code")
        args.level = LEVELS[int(args.sel)]
    if args.level <= 0 or args.band <= 0 or args.last <= 0:
        fail("--level, --band and --last must be positive")
    if (args.start is None) != (args.stop is None):
        fail("--from and --to go together")

    time, vdd, vref = read_columns(args.data, 2)

    if args.start is None:
        args.start, args.stop = time[-1] - args.last, time[-1]
    if not args.start < args.stop:
        fail("the averaging window must have a positive length")

    if args.start < time[0] or args.stop > time[-1]:
        fail(f"window {args.start:g} to {args.stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    t_supply = supply_up_time(time, vdd, args.vdd_ok)
    if t_supply is None:
        fail(f"VDD never reaches {args.vdd_ok:g} V")

    average = window_average(time, vref, args.start, args.stop)
    error_pct = (average - args.level) / args.level * 100
    low = args.level * (1 - args.band / 100)
    high = args.level * (1 + args.band / 100)
    t_enter = band_entry_time(time, vref, low, high)

    print(f"vref_err_pct = {error_pct:.6f}")
    if t_enter is None:
        print(f"VREF is outside the {args.band:g} % band at the end of the data, so there is no ready time")
    else:
        print(f"t_ready_us = {max(0.0, t_enter - t_supply) * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
