import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq.py"
SPEC = importlib.util.spec_from_file_location("seq", BENCH)
seq = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq)

GOOD = """FAIL    2875.000 ns TRK expected 0 got 1
failures = 1
checks = 508464
tb/wake_seq_tb.sv:242: $finish called at 1728691500 (1ps)
"""


def copy_sources(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)


def run_bench(folder, **env):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "out"), **env)
    return subprocess.run([sys.executable, str(BENCH)], cwd=folder, env=environment,
                          capture_output=True, text=True)


# READING THE SIMULATOR OUTPUT
def test_good_output_is_read():
    assert seq.read_result(GOOD, "failures", "checks") == (1, 508464)


def test_missing_line_fails():
    with pytest.raises(seq.BenchError):
        seq.read_result(GOOD.replace("failures = 1\n", ""), "failures", "checks")
    with pytest.raises(seq.BenchError):
        seq.read_result(GOOD.replace("checks = 508464\n", ""), "failures", "checks")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5", "failures =",
                                  "failures = 1 2"])
def test_garbled_line_fails(line):
    with pytest.raises(seq.BenchError):
        seq.read_result(GOOD.replace("failures = 1", line), "failures", "checks")


def test_repeated_line_fails():
    with pytest.raises(seq.BenchError):
        seq.read_result(GOOD + "failures = 0\n", "failures", "checks")


def test_nothing_checked_fails():
    with pytest.raises(seq.BenchError):
        seq.read_result("failures = 0\nchecks = 0\n", "failures", "checks")


# THE BENCH ON COPIES
def test_planted_fault_is_counted(tmp_path):
    copy_sources(tmp_path)
    with open(ROOT / "tests" / "faults" / "trk_in_hold.patch") as patch_file:
        subprocess.run(["patch", "-p1"], cwd=tmp_path, stdin=patch_file, check=True,
                       capture_output=True)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert seq.read_count(result.stdout, "failures") > 0


def test_compile_error_prints_no_figure(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "tb" / "wake_seq_model.sv").unlink()
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_iverilog_prints_no_figure(tmp_path):
    copy_sources(tmp_path)
    result = run_bench(tmp_path, PATH=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "=" not in result.stdout
