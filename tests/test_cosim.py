import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COSIM_SO = ROOT / "build/cosim/fervane_cosim.so"
COSIM_VVP = ROOT / "build/cosim/fervane_cosim.vvp"
SMOKE_DECK = ROOT / "tests/cases/cosim_smoke.sp"
LINK = ROOT / "benches/ctrl_link.spi"

SIGNALS = ["clk", "en_late", "cmp_out", "afe_en", "int_rst", "cmp_en", "bs", "chop", "rot1", "rot0", "done"]
SIGNALS += [f"code{bit}" for bit in range(13)]
OUTPUTS = SIGNALS[3:]
VDD = 1.8
HALF = VDD / 2

# rising clk edges from en_late to done: 2 synchroniser, 16 wake, 2 reset, 128 convert
DONE_EDGE = 148
CONVERT_CLOCKS = 128
# the first window integrates ix alone, so cmp_out tied high counts 127 of 128
CASES = [(0.0, 32), (35.0, 127), (70.0, 0)]
ROTATION = [0, 1, 3, 2]
EN_RISE_US = 2.0
EN_FALL_US = 155.005


def read_figures(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not values:
        raise ValueError(f"{name} is not in the log")
    return [float(value) for value in values]


def read_runs(path):
    if Path(path).stat().st_size == 0:
        raise ValueError(f"{path} is empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path} has {data.shape[1]} columns")
    time = data[:, 0]
    starts = [0, *(np.flatnonzero(np.diff(time) < 0) + 1), len(time)]
    runs = []
    for first, last in zip(starts[:-1], starts[1:]):
        block = data[first:last]
        run = {"time": block[:, 0] * 1e6}
        for index, name in enumerate(SIGNALS):
            run[name] = block[:, 2 * index + 1]
        runs.append(run)
    return runs


def crossings(time, value, level, rising=True):
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    return time[index]


def level_at(run, name, when):
    return np.interp(when, run["time"], run[name])


def run_deck(folder, deck_text, link_text):
    for built in (COSIM_SO, COSIM_VVP):
        if not built.is_file():
            pytest.fail(f"{built.relative_to(ROOT)} is missing; run make cosim")
    (folder / "ctrl_link.spi").write_text(link_text.replace("$ROOT", str(ROOT)))
    deck_text = deck_text.replace("$ROOT/benches/ctrl_link.spi", "ctrl_link.spi")
    deck_text = deck_text.replace("$PDK_ROOT", PDK_ROOT).replace("$ROOT", str(ROOT))
    (folder / "smoke.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "mismatched" not in log, "d_cosim did not start the logic"
    return log, read_runs(folder / "waves.txt")


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("smoke"), SMOKE_DECK.read_text(), LINK.read_text())


@pytest.fixture(scope="module")
def smoke_icarus(tmp_path_factory):
    deck = SMOKE_DECK.read_text().replace("foreach case 0 1 2", "foreach case 0")
    link = re.sub(r'simulation="[^"]*"', 'simulation="ivlng" sim_args=["$ROOT/build/cosim/fervane_cosim.vvp"]',
                  LINK.read_text())
    assert "ivlng" in link
    return run_deck(tmp_path_factory.mktemp("icarus"), deck, link)


def test_temperature_changes_each_run(smoke):
    log, runs = smoke
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    assert temps == [temp for temp, _ in CASES]
    assert len(runs) == len(CASES)


def test_codes(smoke):
    log, runs = smoke
    codes = read_figures(log, "code")
    assert len(codes) == len(CASES)
    assert abs(codes[0] - 32) <= 1
    assert codes[1:] == [code for _, code in CASES[1:]]
    for run, code in zip(runs, codes):
        bits = [level_at(run, f"code{bit}", 152.0) > HALF for bit in range(13)]
        assert sum(2**bit for bit, high in enumerate(bits) if high) == code


def test_done_after_148_clocks(smoke):
    log, runs = smoke
    for run, done_us in zip(runs, read_figures(log, "done_us")):
        rises = crossings(run["time"], run["done"], HALF)
        assert len(rises) == 1
        assert abs(rises[0] - done_us) < 0.01
        edges = crossings(run["time"], run["clk"], HALF)
        en_rise = crossings(run["time"], run["en_late"], HALF)[0]
        assert np.count_nonzero((edges > en_rise) & (edges < rises[0])) == DONE_EDGE


def test_bitstream_matches_code(smoke):
    log, runs = smoke
    for run, code in zip(runs, read_figures(log, "code")):
        edges = crossings(run["time"], run["clk"], HALF)
        edges = edges[edges > EN_RISE_US]
        windows = edges[DONE_EDGE - CONVERT_CLOCKS - 1:DONE_EDGE - 1] + 0.25
        assert np.count_nonzero(level_at(run, "bs", windows) > HALF) == code
        assert np.all(level_at(run, "cmp_en", windows) > HALF)
        assert np.all(level_at(run, "int_rst", windows) < HALF)
        chop = level_at(run, "chop", windows) > HALF
        half = CONVERT_CLOCKS // 2
        assert not chop[:half].any() and chop[half:].all()
        rot = 2 * (level_at(run, "rot1", windows) > HALF) + (level_at(run, "rot0", windows) > HALF)
        assert list(rot) == [state for state in ROTATION for _ in range(CONVERT_CLOCKS // 4)]


def test_outputs_low_while_en_late_low(smoke):
    _, runs = smoke
    for run in runs:
        off = (run["time"] < EN_RISE_US) | (run["time"] > EN_FALL_US + 0.1)
        assert off.sum() > 10
        for name in OUTPUTS:
            assert run[name][off].max() < 0.1 * VDD, name


def test_icarus_link_single_run(smoke_icarus):
    log, runs = smoke_icarus
    assert len(runs) == 1
    assert abs(read_figures(log, "code")[0] - 32) <= 1
    rises = crossings(runs[0]["time"], runs[0]["done"], HALF)
    assert len(rises) == 1


def test_read_figures_rejects_missing_and_garbled():
    assert read_figures("code = 3.2e+01\n", "code") == [32.0]
    with pytest.raises(ValueError):
        read_figures("done_us = 1.0\n", "code")
    with pytest.raises(ValueError):
        read_figures("code = 3.2x+01\n", "code")


def test_read_runs_rejects_short_rows(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0\n1e-9 1 1e-9 1\n")
    with pytest.raises(ValueError):
        read_runs(path)
    path.write_text("")
    with pytest.raises(ValueError):
        read_runs(path)


def test_read_runs_splits_at_time_reset(tmp_path):
    path = tmp_path / "waves.txt"
    rows = [[time] + [time, float(index)] * len(SIGNALS) for index, time in enumerate([0, 1e-6, 2e-6, 0, 1e-6])]
    rows = [row[:1] + row[2:] for row in rows]
    np.savetxt(path, rows)
    runs = read_runs(path)
    assert [len(run["time"]) for run in runs] == [3, 2]
    assert runs[1]["clk"][0] == 3.0


def test_crossings_known_edges():
    time = np.arange(8.0)
    value = np.array([0, 1, 1, 0, 0, 1, 0, 1])
    assert list(crossings(time, value, 0.5)) == [1.0, 5.0, 7.0]
    assert list(crossings(time, value, 0.5, rising=False)) == [3.0, 6.0]
