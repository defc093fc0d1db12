import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("write_table", ROOT / "crossings" / "write_table.py")
write_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_table)

CONFIG = """
kind = "models"
[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 70
[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = 0
[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
[[spec]]
name = "leak"
figure = "off.idd_nA"
max = 100
unit = "nA"
corners = ["hot"]
"""


def write_inputs(folder, values, verdict="SIGNOFF FAIL"):
    (folder / "c.toml").write_text(CONFIG)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (folder / "run.log").write_text("some output\n" + verdict + "\n")
    return ["--config", str(folder / "c.toml"), "--values", str(folder / "values.csv"),
            "--log", str(folder / "run.log"), "--out", str(folder / "out.rst")]


def test_known_table(tmp_path):
    args = write_inputs(tmp_path, "margin,hot,75.5,deg,schematic\nmargin,cold,55,deg,schematic\n"
                                  "leak,hot vdd=1.62,6.2,nA,schematic\nleak,hot vdd=1.98,120,nA,schematic\n")
    assert write_table.main(args) == 0
    text = (tmp_path / "out.rst").read_text()
    assert "75.5 " in text and "55 miss" in text
    assert "120 miss" in text and "6.2" not in text
    assert "margin at cold: 55 deg against at least 60 deg" in text
    assert "leak at hot vdd=1.98: 120 nA against at most 100 nA" in text
    assert "SIGNOFF FAIL" in text


@pytest.mark.parametrize("order", [("61", "90"), ("90", "61")])
def test_worst_of_a_minimum_is_the_least(tmp_path, order):
    first, second = order
    args = write_inputs(tmp_path, f"margin,hot vdd=1.62,{first},deg,schematic\nmargin,hot vdd=1.98,{second},deg,schematic\n"
                                  "margin,cold,70,deg,schematic\nleak,hot,1,nA,schematic\n")
    assert write_table.main(args) == 0
    text = (tmp_path / "out.rst").read_text()
    assert " 61 " in text and " 90 " not in text
    assert "None." in text


@pytest.mark.parametrize("order", [("3", "80"), ("80", "3")])
def test_worst_of_a_maximum_is_the_greatest(tmp_path, order):
    first, second = order
    args = write_inputs(tmp_path, "margin,hot,70,deg,schematic\nmargin,cold,70,deg,schematic\n"
                                  f"leak,hot vdd=1.62,{first},nA,schematic\nleak,hot vdd=1.98,{second},nA,schematic\n")
    assert write_table.main(args) == 0
    text = (tmp_path / "out.rst").read_text()
    assert " 80" in text and " 3 " not in text


def test_missing_value_is_listed(tmp_path):
    args = write_inputs(tmp_path, "margin,hot,70,deg,schematic\nleak,hot,1,nA,schematic\n")
    assert write_table.main(args) == 0
    assert "margin at cold: not measured" in (tmp_path / "out.rst").read_text()


def test_missing_values_file_fails(tmp_path):
    args = write_inputs(tmp_path, "")
    (tmp_path / "values.csv").unlink()
    assert write_table.main(args) == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_value_fails(tmp_path):
    args = write_inputs(tmp_path, "margin,hot,seventy,deg,schematic\n")
    assert write_table.main(args) == 1


def test_log_without_verdict_fails(tmp_path):
    args = write_inputs(tmp_path, "margin,hot,70,deg,schematic\n", verdict="Traceback (most recent call last)")
    assert write_table.main(args) == 1


def test_note_follows_the_sources(tmp_path):
    args = write_inputs(tmp_path, "margin,hot,70,deg,schematic\nmargin,cold,70,deg,schematic\nleak,hot,1,nA,schematic\n")
    assert write_table.main(args) == 0
    plain = (tmp_path / "out.rst").read_text()
    assert write_table.main(args + ["--note", "The leak was read early."]) == 0
    lines = (tmp_path / "out.rst").read_text().splitlines()
    assert lines[lines.index("The leak was read early.") - 1].startswith("sf and fs crossings")
    assert "The leak was read early." not in plain
