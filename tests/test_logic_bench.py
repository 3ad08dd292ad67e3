"""Tests for scripts/logic_bench.py, with stand-ins for iverilog and vvp."""
import os
import stat
import sys
from pathlib import Path

import pytest

from figures import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

BENCH_OUTPUT = "FAIL dip at the end, run 3: code 42 at DONE, expected 43\nlogic bench finished: 5 runs\nfailures = 3\n"
RESET_OUTPUT = "reset test finished: unknown 00000000000011\nunknown_outputs = 2\n"


def fake_tools(folder, bench_output, reset_output, vvp_status=0):
    """iverilog that writes an empty image, and vvp that prints the given text for each image.
    They use shell built-ins alone, as PATH holds only their folder."""
    folder.mkdir()
    (folder / "bench.txt").write_text(bench_output)
    (folder / "reset.txt").write_text(reset_output)
    show = 'while IFS= read -r line; do printf "%s\\n" "$line"; done < '
    scripts = {
        "iverilog": '#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\n: > "$2"\n',
        "vvp": (f'#!/bin/sh\ncase "$2" in\n  *reset_tb*) {show}"{folder}/reset.txt" ;;\n'
                f'  *) {show}"{folder}/bench.txt" ;;\nesac\nexit {vvp_status}\n'),
    }
    for name, text in scripts.items():
        path = folder / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)


def run_with(tmp_path, path_dirs):
    env_path = os.pathsep.join(str(d) for d in path_dirs)
    old = os.environ["PATH"]
    os.environ["PATH"] = env_path
    try:
        return run_script(SCRIPT, "--work", tmp_path / "work")
    finally:
        os.environ["PATH"] = old


def test_known_answer(tmp_path):
    fake_tools(tmp_path / "bin", BENCH_OUTPUT, RESET_OUTPUT)
    result, figures = run_with(tmp_path, [tmp_path / "bin"])
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 3, "unknown_outputs": 2}
    assert "code 42 at DONE" in result.stdout


@pytest.mark.parametrize("bench_output, reset_output", [
    (BENCH_OUTPUT.replace("failures = 3", "failures = three"), RESET_OUTPUT),
    (BENCH_OUTPUT.replace("failures = 3", "failures = -3"), RESET_OUTPUT),
    (BENCH_OUTPUT + "failures = 0\n", RESET_OUTPUT),
    (BENCH_OUTPUT.replace("failures = 3\n", ""), RESET_OUTPUT),
    (BENCH_OUTPUT.replace("logic bench finished: 5 runs\n", ""), RESET_OUTPUT),
    (BENCH_OUTPUT, RESET_OUTPUT.replace("unknown_outputs = 2", "unknown_outputs = 2.5")),
    (BENCH_OUTPUT, RESET_OUTPUT.replace("reset test finished", "reset test")),
    (BENCH_OUTPUT, ""),
])
def test_garbled_output_fails(tmp_path, bench_output, reset_output):
    fake_tools(tmp_path / "bin", bench_output, reset_output)
    result, figures = run_with(tmp_path, [tmp_path / "bin"])
    assert result.returncode != 0
    assert result.stderr.strip()
    assert figures == {}


def test_simulator_error_fails(tmp_path):
    fake_tools(tmp_path / "bin", BENCH_OUTPUT, RESET_OUTPUT, vvp_status=1)
    result, figures = run_with(tmp_path, [tmp_path / "bin"])
    assert result.returncode != 0
    assert figures == {}


def test_missing_simulator_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    result, figures = run_with(tmp_path, [tmp_path / "empty"])
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert figures == {}


def test_parse_figure():
    assert logic_bench.parse_figure("x\nfailures = 12\n", "failures") == 12
    assert logic_bench.parse_figure("unknown_outputs = 0", "unknown_outputs") == 0
    for text in ("", "failures =", "failures = 1e3", "failures = 1\nfailures = 1", "failure = 1"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.parse_figure(text, "failures")
