import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


def test_codes_known_answer(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.0000 488\n35.0000 542\n70.0000 596\n")
    temps, codes = plot_datasheet.read_codes(path)
    assert list(temps) == [0, 35, 70]
    assert list(codes) == [488, 542, 596]


@pytest.mark.parametrize("text", ["", "0.0 488\n", "0 488\n35 542.5\n", "35 542\n0 488\n", "0 488 1\n35 542 1\n", "a b\nc d\n"])
def test_codes_rejects_garbled(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(PlotError):
        plot_datasheet.read_codes(path)


def test_codes_of_the_fine_length(tmp_path):
    path = tmp_path / "codes_fine.txt"
    path.write_text("0.0000 3910\n70.0000 4768\n")
    assert list(plot_datasheet.read_codes(path, 8192)[1]) == [3910, 4768]
    with pytest.raises(PlotError):
        plot_datasheet.read_codes(path)


def test_codes_rejects_missing(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.read_codes(tmp_path / "codes.txt")


def test_figure_known_answer_and_sign(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("reading_35c = 35.1\nuntrimmed_c = -1.2500\n")
    assert plot_datasheet.read_figure(path, "untrimmed_c") == -1.25


@pytest.mark.parametrize("text", ["", "untrimmed_c = x\n", "untrimmed_c = 1\nuntrimmed_c = 2\n", "untrimmed_c = nan\n"])
def test_figure_rejects_missing_and_garbled(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(PlotError):
        plot_datasheet.read_figure(path, "untrimmed_c")


def write_startup(path, edge_us=1.0, final=0.054):
    time = np.linspace(0, 100e-6, 1001)
    enable = np.where(time >= edge_us * 1e-6, 1.8, 0.0)
    ptat = final * (1 - np.exp(-np.clip(time - edge_us * 1e-6, 0, None) / 1e-6))
    lines = ["time v(en) v(en_late) v(xafe.xbias.ns2)"]
    lines += [f"{t:.6e} {e:.4f} {e:.4f} {p:.6e}" for t, e, p in zip(time, enable, ptat)]
    path.write_text("\n".join(lines) + "\n")


def test_startup_counts_from_the_en_edge(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup(path, edge_us=2.0)
    time, ptat = plot_datasheet.read_startup(path)
    assert time[0] == pytest.approx(-2.0, abs=0.11)
    assert ptat[-1] == pytest.approx(1.0, abs=1e-3)
    assert np.interp(1.0, time, ptat) == pytest.approx(1 - np.exp(-1), abs=0.05)


def test_startup_rejects_wrong_columns(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup(path)
    path.write_text(path.read_text().replace("v(xafe.xbias.ns2)", "v(xafe.vbp)", 1))
    with pytest.raises(PlotError):
        plot_datasheet.read_startup(path)


def test_startup_rejects_missing(tmp_path):
    with pytest.raises(PlotError):
        plot_datasheet.read_startup(tmp_path / "startup.dat")
