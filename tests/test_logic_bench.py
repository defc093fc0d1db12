import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = Path("benches/logic/logic_bench.py")
FAULTS = ROOT / "tests/faults"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

FINISHED = "failures = 0\nchecks = 1472\nlogic_bench.sv:456: $finish called at 181800000000 (1ps)\n"


def run_bench(root, work):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=root, env=environment,
                            capture_output=True, text=True)
    return result, dict(line.split(" = ") for line in result.stdout.splitlines())


def copy_tree(destination, folders):
    for folder in folders:
        shutil.copytree(ROOT / folder, destination / folder)


def run_patched(tmp_path, fault):
    copy_tree(tmp_path, ["rtl", "model", "benches/logic"])
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return run_bench(tmp_path, tmp_path / "work")


def test_read_counts_known_answer():
    text = "FAIL length 01 at 3.250 us: code 57, expected 58\nfailures = 12\nchecks = 1472\n"
    assert logic_bench.read_counts(text, ["failures", "checks"]) == {"failures": 12, "checks": 1472}


def test_read_counts_optional():
    counts = logic_bench.read_counts("failures = 0\n", ["failures"], ["clocks_to_done_8192"])
    assert counts == {"failures": 0}


@pytest.mark.parametrize("text", ["", "checks = 1472\n", "failures = \n", "failures = x\n", "failures = 1.5\n",
                                  "failures = -1\n", "failures=0\n", "failures = 0\nfailures = 0\n"])
def test_read_counts_rejects_missing_and_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts(text, ["failures"])


def test_check_finished():
    logic_bench.check_finished(0, FINISHED)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.check_finished(1, FINISHED)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.check_finished(0, "failures = 0\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.check_finished(0, "FATAL: model/fervane_afe_model.sv:72: no currents\n" + FINISHED)


def test_summarize_adds_both_benches():
    logic = {"failures": 3, "checks": 1400, "clocks_to_done_reserved": 1044, "clocks_to_done_8192": 8212,
             "clocks_to_done_1024": 1044}
    reset = {"failures": 2, "unknown_outputs": 5}
    lines = logic_bench.summarize(logic, reset)
    assert lines == ["failures = 5", "unknown_outputs = 5", "checks = 1400", "clocks_to_done_1024 = 1044",
                     "clocks_to_done_8192 = 8212", "clocks_to_done_reserved = 1044"]


def test_bench_on_rtl(tmp_path):
    result, figures = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == "0", result.stderr
    assert figures["unknown_outputs"] == "0"
    assert int(figures["checks"]) > 1000
    assert figures["clocks_to_done_128"] == "148"
    assert figures["clocks_to_done_1024"] == "1044"
    assert figures["clocks_to_done_8192"] == "8212"
    assert figures["clocks_to_done_reserved"] == "1044"


def test_bench_catches_fault(tmp_path):
    result, figures = run_patched(tmp_path, "ones_from_bs.patch")
    assert result.returncode == 0, result.stderr
    assert int(figures["failures"]) > 0
    assert "code 1022, expected 1023" in result.stderr


def test_bench_catches_length_on_en_late(tmp_path):
    result, figures = run_patched(tmp_path, "length_on_en_late.patch")
    assert result.returncode == 0, result.stderr
    assert int(figures["failures"]) > 0
    assert figures["clocks_to_done_8192"] == "1044"
    assert "done after 1044 clocks from en_late, expected 8212" in result.stderr


def test_bench_fails_without_rtl(tmp_path):
    copy_tree(tmp_path, ["model", "benches/logic"])
    result, figures = run_bench(tmp_path, tmp_path / "work")
    assert result.returncode != 0
    assert "failures" not in figures
