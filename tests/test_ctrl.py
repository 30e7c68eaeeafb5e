import os
import subprocess
import sys
from pathlib import Path

import pytest

from bench import ctrl

ROOT = Path(__file__).resolve().parents[1]


def test_reads_a_finished_run(cases):
    figures = ctrl.parse((cases / "ctrl" / "good.log").read_text())
    assert figures == {"failures": 7, "unknowns": 2}


@pytest.mark.parametrize("name, message", [
    ("missing.log", "missing: unknowns"),
    ("garbled.log", "garbled"),
    ("repeated.log", "failures printed twice"),
    ("early.log", "missing: failures, unknowns"),
    ("unfinished.log", "did not complete"),
])
def test_bad_runs_fail(cases, name, message):
    with pytest.raises(ValueError, match=message):
        ctrl.parse((cases / "ctrl" / name).read_text())


@pytest.mark.parametrize("line", ["failures = -1", "failures = 1.5", "failures=0", "failures = 0 0"])
def test_malformed_figures_fail(line):
    with pytest.raises(ValueError, match="garbled"):
        ctrl.parse(f"{line}\nunknowns = 0\nran 10 cycles and 30 checks\n")


def test_empty_run_fails():
    with pytest.raises(ValueError, match="ran nothing"):
        ctrl.parse("failures = 0\nunknowns = 0\nran 0 cycles and 0 checks\n")


def test_compile_error_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(ctrl, "SOURCES", [cases / "ctrl" / "broken_tb.sv"])
    with pytest.raises(RuntimeError, match="iverilog exited"):
        ctrl.run(tmp_path)


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "bench.ctrl"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert result.stdout == ""


def test_clean_rtl_passes(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "bench.ctrl"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknowns = 0"]
    assert "ran 20472 cycles and 82407 checks" in result.stderr
