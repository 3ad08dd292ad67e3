"""Tests for scripts/cal_measure.py on piecewise-linear signals with known answers."""
from pathlib import Path

import numpy as np

from figures import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "cal_measure.py"
CASES = Path(__file__).resolve().parent / "cases" / "cal_measure"

US = 1e-6
VDD_KNOTS = ([0, 10, 200], [0, 3.3, 3.3])

# VREF rises through the lower band edge and then slopes gently down
SETTLING = ([0, 20, 60, 200], [0, 0, 1.02, 1.006])

# VREF jumps above the band late and comes back down through the upper edge
LATE_EXCURSION = ([0, 20, 60, 170, 175, 180, 185, 200], [0, 0, 1.02, 1.009, 1.1, 1.1, 1.0, 1.0])

# threshold 3.0 V on the 3.3 V ramp
T_SUPPLY_US = 10 * 3.0 / 3.3


def make_time(knots_us):
    # Dense from 130 to 140 us and sparse elsewhere, so an unweighted mean is off
    dense = np.arange(130, 140, 0.1)
    sparse = np.arange(0, 200, 3.7)
    return np.unique(np.round(np.concatenate((knots_us, dense, sparse, [200])), 6)) * US


def write_data(path, vref_knots, vdd_knots=VDD_KNOTS):
    time = make_time(np.concatenate((vref_knots[0], vdd_knots[0])))
    vdd = np.interp(time, np.array(vdd_knots[0]) * US, vdd_knots[1])
    vref = np.interp(time, np.array(vref_knots[0]) * US, vref_knots[1])
    np.savetxt(path, np.column_stack((time, vdd, time, vref)), fmt="%.12e")
    return path


def run(path, level=1.0):
    return run_script(SCRIPT, path, "--level", level, "--from", "130e-6", "--to", "150e-6", "--vdd-ok", "3.0", "--band", "3")


def assert_fails(path):
    result, figures = run(path)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert figures == {}


def test_known_answer(tmp_path):
    result, figures = run(write_data(tmp_path / "settling.txt", SETTLING))
    assert result.returncode == 0

    # VREF is linear over the window, so its mean is the 140 us value 1.012 V
    assert abs(figures["vref_err_pct"] - 1.2) < 1e-5

    # lower edge 0.97 V is crossed on the 20 to 60 us ramp
    t_enter = 20 + 40 * 0.97 / 1.02
    assert abs(figures["t_ready_us"] - (t_enter - T_SUPPLY_US)) < 1e-5


def test_negative_error(tmp_path):
    below = (SETTLING[0], [0, 0, 0.98, 0.994])
    _, figures = run(write_data(tmp_path / "below.txt", below))
    assert abs(figures["vref_err_pct"] + 1.2) < 1e-5


def test_last_entry_counts(tmp_path):
    _, figures = run(write_data(tmp_path / "late.txt", LATE_EXCURSION))

    # back through the upper edge 1.03 V on the 180 to 185 us fall
    t_enter = 180 + 5 * (1.1 - 1.03) / 0.1
    assert abs(figures["t_ready_us"] - (t_enter - T_SUPPLY_US)) < 1e-5


def test_in_band_before_supply(tmp_path):
    steady = ([0, 200], [1.0, 1.0])
    _, figures = run(write_data(tmp_path / "steady.txt", steady))
    assert figures["t_ready_us"] == 0
    assert abs(figures["vref_err_pct"]) < 1e-9


def test_outside_band_at_end(tmp_path):
    dropping = ([0, 20, 60, 190, 195, 200], [0, 0, 1.0, 1.0, 0.9, 0.9])
    result, figures = run(write_data(tmp_path / "dropping.txt", dropping))
    assert result.returncode == 0
    assert "vref_err_pct" in figures
    assert "t_ready_us" not in figures
    assert "outside" in result.stdout


def test_missing_file(tmp_path):
    assert_fails(tmp_path / "absent.txt")


def test_garbled_file():
    assert_fails(CASES / "garbled.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert_fails(path)


def test_time_not_increasing(tmp_path):
    path = write_data(tmp_path / "data.txt", SETTLING)
    data = np.loadtxt(path)
    data[[10, 11]] = data[[11, 10]]
    np.savetxt(path, data)
    assert_fails(path)


def test_time_columns_disagree(tmp_path):
    path = write_data(tmp_path / "data.txt", SETTLING)
    data = np.loadtxt(path)
    data[50, 2] += 1 * US
    np.savetxt(path, data)
    assert_fails(path)


def test_window_outside_data(tmp_path):
    short = ([0, 20, 60, 140], [0, 0, 1.02, 1.01])
    time = make_time(np.array([0, 10, 20, 60, 140]))
    time = time[time <= 140 * US]
    vdd = np.interp(time, np.array(VDD_KNOTS[0]) * US, VDD_KNOTS[1])
    vref = np.interp(time, np.array(short[0]) * US, short[1])
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack((time, vdd, time, vref)))
    assert_fails(path)


def test_sel_and_last_window(tmp_path):
    # SEL 4 is 2.5 V; the last 20 us of a 200 us file are 180 to 200 us, where VREF is flat
    path = write_data(tmp_path / "sel.dat", ([0, 20, 60, 180, 200], [0, 0, 2.55, 2.45, 2.45]))
    result, figures = run_script(SCRIPT, path, "--sel", "4.0")
    assert result.returncode == 0, result.stderr
    assert abs(figures["vref_err_pct"] + 2.0) < 1e-6


def test_sel_out_of_range_fails(tmp_path):
    path = write_data(tmp_path / "sel.dat", SETTLING)
    result, figures = run_script(SCRIPT, path, "--sel", "8")
    assert result.returncode != 0
    assert figures == {}
