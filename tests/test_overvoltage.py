"""Tests for scripts/overvoltage.py on a two-level circuit with hand-worked voltages."""
import shutil
from pathlib import Path

from figures import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "overvoltage.py"
CASE = ROOT / "tests" / "cases" / "overvoltage"


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def test_known_answer():
    result, figures = run_script(SCRIPT, CASE)
    assert result.returncode == 0, result.stderr
    # the buffer is no hv device; the PMOS and both NMOS of the inner cell are
    assert figures["hv_devices"] == 3
    assert figures["over_terminal_max"] == 3
    assert abs(figures["worst_vds"] - 3.4) < 1e-9
    assert abs(figures["worst_vgs"] - 3.6) < 1e-9
    assert abs(figures["worst_vsb"] - 1.0) < 1e-9


def test_junction_sign_follows_the_device_type():
    # the PMOS drain sits 3.4 V below its well, which a sign slip would read as forward
    result, figures = run_script(SCRIPT, CASE)
    assert figures["over_junction_max"] == 2
    assert abs(figures["worst_vdb"] - 3.6) < 1e-9


def test_missing_raw_fails(tmp_path):
    run = copy_case(tmp_path)
    (run / "stress.raw").unlink()
    result, figures = run_script(SCRIPT, run)
    assert result.returncode != 0
    assert not figures


def test_garbled_raw_fails(tmp_path):
    run = copy_case(tmp_path)
    raw = run / "stress.raw"
    raw.write_text(raw.read_text().replace("3.300000000000000e+00", "3.3e+0x"))
    result, figures = run_script(SCRIPT, run)
    assert result.returncode != 0
    assert not figures


def test_node_missing_from_raw_fails(tmp_path):
    run = copy_case(tmp_path)
    cells = run / "cells.spice"
    cells.write_text(cells.read_text().replace("XM2 mid b vss", "XM2 mid b other"))
    result, figures = run_script(SCRIPT, run)
    assert result.returncode != 0
    assert not figures
