#!/usr/bin/env python3
"""Start-up time of the bias core from the start-up bench's wrdata file."""
import argparse
import sys

from cal_measure import band_entry_time, fail, read_columns, supply_up_time, window_average


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with columns time v(vdd) time v(on) time idd")
    parser.add_argument("--vdd-ok", type=float, default=3.0, help="supply threshold (V)")
    parser.add_argument("--vddl", type=float, default=1.2, help="logic rail; ON is read at half of it (V)")
    parser.add_argument("--band", type=float, default=2.0, help="settling band (percent of the final current)")
    parser.add_argument("--last", type=float, default=5e-6, help="final current averaged over this much of the end (s)")
    args = parser.parse_args(argv)
    if args.band <= 0 or args.last <= 0 or args.vddl <= 0:
        fail("--band, --last and --vddl must be positive")

    time, vdd, on, current = read_columns(args.data, 3)
    if time[-1] - time[0] <= args.last:
        fail(f"{args.data}: the data is shorter than the final window")

    t_supply = supply_up_time(time, vdd, args.vdd_ok)
    t_on = supply_up_time(time, on, args.vddl / 2)
    if t_supply is None:
        fail(f"VDD never reaches {args.vdd_ok:g} V")
    if t_on is None:
        fail(f"ON never rises through {args.vddl / 2:g} V")

    final = window_average(time, current, time[-1] - args.last, time[-1])
    if final <= 0:
        fail(f"the final current is {final:g} A, so the core never started")
    low, high = final * (1 - args.band / 100), final * (1 + args.band / 100)
    t_settled = band_entry_time(time, current, low, high)
    if t_settled is None:
        fail("the current is outside its band at the end of the data")

    print(f"i_final_ua = {final * 1e6:.6f}")
    print(f"t_start_us = {max(0.0, t_settled - max(t_supply, t_on)) * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
