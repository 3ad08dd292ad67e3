"""Tests for scripts/startup_measure.py on piecewise-linear signals with known answers."""
from pathlib import Path

import numpy as np

from figures import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "startup_measure.py"
US = 1e-6


def write(path, vdd_knots, on_knots, current_knots, stop_us=40):
    time = np.unique(np.concatenate((np.arange(0, stop_us, 0.05), [stop_us]))) * US
    columns = [np.interp(time, np.array(t) * US, v) for t, v in (vdd_knots, on_knots, current_knots)]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.12e")
    return path


def run(path, *extra):
    return run_script(SCRIPT, path, "--vddl", "1.2", *extra)


STEADY = ([0, 40], [3.3, 3.3])
# ON passes 0.6 V at 5.05 us
ON_AT_5 = ([0, 5, 5.1, 40], [0, 0, 1.2, 1.2])
# 2 uA final; the current enters the 2 % band (1.96 uA) at 5 + 3*0.98 = 7.94 us
RISE = ([0, 5, 8, 40], [0, 0, 2e-6, 2e-6])


def test_known_answer_on_steady_supply(tmp_path):
    result, figures = run(write(tmp_path / "a.dat", STEADY, ON_AT_5, RISE))
    assert result.returncode == 0, result.stderr
    assert abs(figures["i_final_ua"] - 2.0) < 1e-6
    assert abs(figures["t_start_us"] - (7.94 - 5.05)) < 0.005


def test_later_of_supply_and_on(tmp_path):
    # ON high from the start, VDD crosses 3.0 V at 10 * 3.0 / 3.3 us; the current settles at 12.94 us
    ramp = ([0, 10, 40], [0, 3.3, 3.3])
    on_high = ([0, 0.01, 40], [0, 1.2, 1.2])
    rise = ([0, 10, 13, 40], [0, 0, 2e-6, 2e-6])
    result, figures = run(write(tmp_path / "b.dat", ramp, on_high, rise))
    assert result.returncode == 0, result.stderr
    assert abs(figures["t_start_us"] - (12.94 - 10 * 3.0 / 3.3)) < 0.005


def test_overshoot_counts_its_last_exit(tmp_path):
    # Overshoot to 3 uA, back inside the band (2.04 uA) at 20 + 0.96*5 = 24.8 us
    overshoot = ([0, 5, 6, 20, 25, 40], [0, 0, 3e-6, 3e-6, 2e-6, 2e-6])
    result, figures = run(write(tmp_path / "c.dat", STEADY, ON_AT_5, overshoot))
    assert result.returncode == 0, result.stderr
    assert abs(figures["t_start_us"] - (24.8 - 5.05)) < 0.005


def test_dead_core_fails(tmp_path):
    result, figures = run(write(tmp_path / "d.dat", STEADY, ON_AT_5, ([0, 40], [0, 0])))
    assert result.returncode != 0
    assert figures == {}


def test_missing_and_garbled_fail(tmp_path):
    result, figures = run(tmp_path / "absent.dat")
    assert result.returncode != 0 and figures == {}
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 3.3 0 0 0\n1e-6 3.3 x 1.2\n")
    result, figures = run(garbled)
    assert result.returncode != 0 and figures == {}
