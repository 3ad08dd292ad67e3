"""Tests for the reference model's fit, its compiled form and the model bench's readings."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import core_runs  # noqa: E402
import model_fit  # noqa: E402
import model_sweep  # noqa: E402
import ref_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_fit"
SWEEP_TEMPS = np.arange(0, 71, 10.0)


def typical():
    return ref_model.load(CASES / "typical.json")[0]


def synthetic(p, vdd=3.3):
    """The bench's fit grid and supply points, computed from known parameters."""
    sweep = (SWEEP_TEMPS, {name: ref_model.with_tc(p, name, SWEEP_TEMPS) for name in ref_model.RESISTORS})
    grid = [(sel, code, temp, vdd) for sel in range(5) for temp in (0, 27, 70) for code in (0, 32, 63)]
    grid += [(sel, 32, 27, supply) for sel in range(5) for supply in (3.0, 3.6)]
    points = [{"sel": sel, "code": code, "temp": temp, "vdd": supply,
               "vref": float(ref_model.vref(sel, code, temp, supply, p)),
               "idd": float(ref_model.supply_current(code, temp, p))} for sel, code, temp, supply in grid]
    return sweep, points


@pytest.fixture(scope="module")
def recovered():
    sweep, points = synthetic(typical())
    current = [q for q in points if q["sel"] == 0 and q["vdd"] == 3.3]
    return ref_model.fit_all(sweep, current, points)[0]


# known answer
def test_fit_recovers_known_parameters(recovered):
    p = typical()
    for name in ref_model.RESISTOR_PARAMETERS + ("temp_exp", "temp_bend", "r_exp", "r_bend"):
        assert recovered[name] == pytest.approx(p[name], rel=1e-6, abs=1e-12), name
    assert recovered["clm"] == pytest.approx(p["clm"], rel=0.02)

    # codes and temperatures off the fit grid
    for sel, level in enumerate(ref_model.LEVELS):
        for code in (10, 21, 45):
            for temp in (10, 50):
                error = (ref_model.vref(sel, code, temp, 3.3, recovered) - ref_model.vref(sel, code, temp, 3.3, p))
                assert abs(error) / level < 1e-3, (sel, code, temp)


def test_equations_have_the_expected_size_and_direction():
    p = typical()
    # VREF falls with code, the 2.5 V level sits near 2.5 V at mid-range
    curve = ref_model.vref(4, np.arange(64), 27, 3.3, p)
    assert np.all(np.diff(curve) < 0)
    assert 2.4 < curve[20] < 2.6
    # one closed switch for each bit at 0
    assert list(ref_model.switches_on([0, 1, 32, 63])) == [6, 5, 5, 0]
    # a higher supply gives a higher VREF through the copy's output conductance
    assert ref_model.vref(0, 21, 27, 3.6, p) > ref_model.vref(0, 21, 27, 3.0, p)


# swapped sign
def test_reversed_unit_coefficient_is_seen_and_moves_vref():
    p = typical()
    values = {name: ref_model.with_tc(p, name, SWEEP_TEMPS) for name in ref_model.RESISTORS}
    flipped = dict(values, unit=p["r_unit"] * (1 - p["tc1_unit"] * (SWEEP_TEMPS - 27)))
    q = dict(p, **ref_model.fit_resistors(SWEEP_TEMPS, flipped))
    assert q["tc1_unit"] == pytest.approx(-p["tc1_unit"], rel=1e-6)
    shift = (ref_model.vref(4, 40, 70, 3.3, q) - ref_model.vref(4, 40, 70, 3.3, p)) / 2.5
    assert abs(shift) > 0.01


def test_reversed_threshold_drift_is_fitted_with_its_sign():
    p = typical()
    truth = dict(p, dvth_2v0=-p["dvth_2v0"])
    _, points = synthetic(truth)
    fitted, residual = ref_model.fit_levels(points, p)
    assert fitted["dvth_2v0"] > 0
    assert np.max(np.abs(residual)) < 0.01
    drift = ref_model.vref(3, 20, 70, 3.3, fitted) - ref_model.vref(3, 20, 0, 3.3, fitted)
    assert drift > 0.05


def test_worst_is_taken_in_both_orders():
    assert model_fit.worst_signed([0.2, -0.5, 0.3]) == -0.5
    assert model_fit.worst_signed([0.3, -0.5, 0.2]) == -0.5
    assert model_fit.worst_signed([-0.2, 0.6]) == 0.6
    assert model_fit.worst_signed([0.6, -0.2]) == 0.6


def test_trim_bits_in_order():
    assert core_runs.trim_gains(1) == [0, 1, 1, 1, 1, 1]
    assert core_runs.trim_gains(32) == [1, 1, 1, 1, 1, 0]
    assert core_runs.trim_gains(0) == [1] * 6
    for code in (-1, 64, 2.5):
        with pytest.raises(ValueError):
            core_runs.trim_gains(code)


def test_search_takes_the_lowest_vref_at_or_above_the_level():
    curve = 1.2 - 0.01 * np.arange(64)
    assert model_sweep.search(curve, 1.0) == 20
    assert model_sweep.search(curve, 1.005) == 19
    # a level above the whole range ends at 0, one below it at 63
    assert model_sweep.search(curve, 1.3) == 0
    assert model_sweep.search(curve, 0.5) == 63


# the compiled model against the equations
def test_compiled_model_matches_equations(tmp_path):
    p = dict(typical(), copy_16=0.7, clm=0.03)
    points = [{"sel": sel, "code": code, "temp": temp, "vdd": vdd}
              for sel in range(5) for code, temp, vdd in ((0, 0, 3.0), (1, 70, 3.6), (32, 27, 3.3), (63, 70, 3.0))]
    compiled = model_fit.run_model(tmp_path, p, points)
    equations = np.array([ref_model.vref(q["sel"], q["code"], q["temp"], q["vdd"], p) for q in points])
    assert np.max(np.abs(compiled - equations)) < 1e-5
    # bit 0 and bit 5 land on different VREF
    assert abs(compiled[1] - compiled[2]) > 0.05


# bench readings
def search_deck():
    deck = core_runs.CoreDeck("search_a", 27, 3.3, "header.spice", "cells.spice", {"sel": 0, "code": 32})
    deck.search(0)
    deck.point(0, "cal")
    deck.point(0, 0)
    return deck


def test_log_known_answer():
    points, codes = core_runs.read_log((CASES / "search.log").read_text(), search_deck())
    assert codes == {0: 25}
    cal = [q for q in points if q["tag"] == "p6"][0]
    assert cal["code"] == 25 and cal["vref"] == pytest.approx(1.0025)
    assert cal["idd"] == pytest.approx(2.41e-6)
    assert [q["code"] for q in points if q["tag"] == "p7"] == [0]


@pytest.mark.parametrize("case", ["search_garbled.log", "search_stopped.log", "search_no_code.log"])
def test_bad_log_fails(case):
    with pytest.raises(core_runs.SimulationError):
        core_runs.read_log((CASES / case).read_text(), search_deck())


def test_missing_reading_fails():
    text = "\n".join(line for line in (CASES / "search.log").read_text().splitlines() if "idd_p6" not in line)
    with pytest.raises(core_runs.SimulationError):
        core_runs.read_log(text, search_deck())


# missing or garbled inputs
def test_garbled_or_missing_parameters_fail(tmp_path):
    with pytest.raises(ref_model.FitError):
        ref_model.load(CASES / "garbled.json")
    with pytest.raises(ref_model.FitError):
        ref_model.load(tmp_path / "none.json")


def test_incomplete_points_fail():
    p = typical()
    sweep, points = synthetic(p)
    current = [dict(q) for q in points if q["sel"] == 0 and q["vdd"] == 3.3]
    del current[3]["idd"]
    with pytest.raises(ref_model.FitError):
        ref_model.fit_current(current, dict(p))

    broken = [dict(q) for q in points]
    broken[5]["vref"] = float("nan")
    with pytest.raises(ref_model.FitError):
        ref_model.fit_levels(broken, p)

    one_supply = [q for q in points if q["vdd"] == 3.3]
    with pytest.raises(ref_model.FitError):
        ref_model.fit_levels(one_supply, p)

    with pytest.raises(ref_model.FitError):
        ref_model.fit_resistors(SWEEP_TEMPS[:2], {name: [1.0, 1.0] for name in ref_model.RESISTORS})


def test_bench_outside_signoff_fails():
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_fit.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "err_pct" not in result.stdout
