import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import write_tables  # noqa: E402
from write_tables import OUTSIDE_CI, Parameter, Result, figure, row, span, stretch  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tables"
NOT_RUN = write_tables.NOT_RUN

RESULTS = [
    Result("settle", "start.settle_us, worst of 1.62 and 1.98 V", "at most 10 us"),
    Result("margin", "loop.pm_deg", "at least 60 deg"),
    Result("spread", "bench.spread_c, 3 sigma of 30 samples", "at most 6 C"),
    Result("energy (stretch)", "bench.energy_nJ", "at most 30 nJ at tt", otherwise=stretch("bench.energy_nJ")),
    Result("mid (stretch)", "bench.mid_c", "at most 0.5 C"),
    Result("drift", "bench.drift_c", "at most 1 C"),
]

ELECTRICAL = [
    Parameter("current (bench.current_uA)", figure("bench.current_uA"), "uA", "", "schematic"),
    Parameter("of which the logic (bench.logic_uA)", figure("bench.logic_uA") | stretch("bench.logic_uA"), "uA", "", "gates"),
    Parameter("en edge to en_late (start.edge_us)", figure("start.edge_us"), "us", "", "schematic"),
    Parameter("output about vcm (bench.low, high)", figure("bench.low", "bench.high", signed=True), "V", "0.15 V budget", "schematic"),
    Parameter("loop against model (bench.err_0c to 70c)", span("bench.err_0c", "bench.err_35c", "bench.err_70c"), "C", "", "schematic"),
    Parameter("settling, worst of two supplies", row("settle"), "us", "10 us", "schematic"),
    Parameter("spread at 35 C", row("spread") | OUTSIDE_CI, "C", "6 C at tt", "model"),
    Parameter("comparator delay (leaf.delay)", row("leaf:delay"), "ns", "10 ns", "leaf"),
]


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def write(case, *more, modes=()):
    arguments = ["--run", str(case / "runs" / "tiny"), "--config", str(case / "signoff" / "tiny.toml"),
                 "--readme", str(case / "README.md"), "--datasheet", str(case / "datasheet.rst"), *more]
    return write_tables.main(arguments, results=RESULTS, electrical=ELECTRICAL, modes=list(modes))


def results(case):
    lines = [line for line in (case / "README.md").read_text().splitlines() if line.startswith("| ")]
    assert lines[0] == "| row | figure | limit | tt | slow | fast | status |"
    return {cells[0]: cells[1:] for cells in ([cell.strip() for cell in line[1:-1].split("|")] for line in lines[1:])}


def electrical(case):
    table = {}
    for line in (case / "datasheet.rst").read_text().splitlines():
        if line.startswith("   * - "):
            cells = table.setdefault(line[7:], [])
        elif line.startswith("     - "):
            cells.append(line[7:])
    return table


def set_values(case, name, corner, values):
    path = case / "runs" / "tiny" / "spec" / "values.csv"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{name},{corner}")]
    added = [f"{name},{corner} vdd={vdd},{value},us,schematic" for vdd, value in zip((1.62, 1.98), values)]
    path.write_text("\n".join(kept + added) + "\n")


def test_known_cells(case):
    assert write(case) == 0
    table = results(case)
    assert table["settle"] == ["start.settle_us, worst of 1.62 and 1.98 V", "at most 10 us", "3.21", "3.44", "2.91", "met"]
    assert table["margin"][2:5] == ["77.9", "80.1", "75.5"]
    assert table["drift"][2:5] == ["0.551", "0.732", "1.25"]
    sheet = electrical(case)
    assert sheet["parameter"] == ["tt", "slow", "fast", "limit", "source"]
    assert sheet["current (bench.current_uA)"] == ["7.08 uA", "6.33 uA", "8.29 uA", "", "schematic"]
    assert sheet["en edge to en_late (start.edge_us)"][:3] == ["1.10, 1.20 us", "", ""]
    assert sheet["output about vcm (bench.low, high)"][:3] == ["-0.122, +0.119 V", "-0.110, +0.109 V", "-0.147, +0.144 V"]
    assert sheet["loop against model (bench.err_0c to 70c)"][:3] == ["-0.0410 to +0.0789 C", "-0.201 to -0.136 C", "+0.101 to +0.287 C"]
    assert sheet["comparator delay (leaf.delay)"][:3] == ["4.92 ns", "7.49 ns", "3.96 ns"]


def test_first_line_names_the_values(case):
    assert write(case) == 0
    readme = (case / "README.md").read_text().splitlines()
    sheet = (case / "datasheet.rst").read_text().splitlines()
    values = case / "runs" / "tiny" / "spec" / "values.csv"
    for lines, begin in ((readme, write_tables.README_MARKERS[0]), (sheet, write_tables.DATASHEET_MARKERS[0])):
        first = lines[lines.index(begin) + 1]
        assert "tools/write_tables.py" in first and str(values) in first and "not to be edited by hand" in first
    assert readme[-1] == "The text after the table." and sheet[-1] == "The text after the table."


@pytest.mark.parametrize("values", [(3.3, 4.25), (4.25, 3.3)])
def test_worst_of_a_maximum_is_the_largest(case, values):
    set_values(case, "settle", "tt", values)
    assert write(case) == 0
    assert results(case)["settle"][2] == "4.25"


@pytest.mark.parametrize("values", [(61.5, 88.25), (88.25, 61.5)])
def test_worst_of_a_minimum_is_the_smallest(case, values):
    set_values(case, "margin", "tt", values)
    assert write(case) == 0
    assert results(case)["margin"][2] == "61.5"


def test_sampled_row_prints_both_statistics(case):
    assert write(case) == 0
    assert results(case)["spread"][2:5] == ["-3.28, +3.42", "", ""]
    assert electrical(case)["spread at 35 C"][:3] == ["-3.28, +3.42 C", NOT_RUN, NOT_RUN]


def test_status_words(case):
    assert write(case) == 0
    table = results(case)
    assert table["settle"][-1] == "met"
    assert table["energy (stretch)"][-1] == "met"
    assert table["mid (stretch)"][-1] == "not met (stretch)"
    assert table["drift"][-1] == "not met at fast (pending)"


@pytest.mark.parametrize("key, status", [("tiny:spec:marg*", "not met (pending)"), ("other:spec:margin", "not met")])
def test_pending_in_signoff_form(case, key, status):
    report = case / "runs" / "tiny" / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"][1]["status"] = "fail"
    report.write_text(json.dumps(data))
    (case / "signoff" / "pending").write_text(f"{key}  margin under its limit\n")
    assert write(case) == 0
    assert results(case)["margin"][-1] == status
    assert results(case)["drift"][-1] == "not met"


def test_stretch_figures_in_brackets(case):
    assert write(case) == 0
    assert results(case)["energy (stretch)"][2:5] == ["14.1", NOT_RUN, NOT_RUN]
    assert electrical(case)["of which the logic (bench.logic_uA)"][:3] == ["0.441 uA", NOT_RUN, NOT_RUN]
    assert write(case, "--stretch", str(case / "stretch")) == 0
    assert results(case)["energy (stretch)"][2:5] == ["14.1", "(11.0)", NOT_RUN]
    assert electrical(case)["of which the logic (bench.logic_uA)"][:3] == ["0.441 uA", "(0.338 uA)", NOT_RUN]
    assert str(case / "stretch") in (case / "README.md").read_text()


def test_check(case, capsys):
    assert write(case, "--check") == 1
    assert "<!-- written by" not in (case / "README.md").read_text()
    assert write(case) == 0
    assert write(case, "--check") == 0
    readme = case / "README.md"
    edited = readme.read_text().replace("| 3.21 |", "| 3.2 |")
    readme.write_text(edited)
    assert write(case, "--check") == 1
    assert readme.read_text() == edited
    assert "README.md would change" in capsys.readouterr().err


@pytest.mark.parametrize("value, signed, text", [
    (3.2071, False, "3.21"), (2.9004, False, "2.90"), (9.3951e-05, False, "9.40e-5"), (0.0020199, False, "0.00202"),
    (14.0, False, "14"), (0.0, False, "0"), (9.996, False, "10.0"), (1234.5, False, "1230"),
    (-3.2814, True, "-3.28"), (3.4177, True, "+3.42"), (-0.031999, True, "-0.0320"),
])
def test_three_significant_figures(value, signed, text):
    assert write_tables.number(value, signed) == text


def remove(path):
    shutil.rmtree(path) if path.is_dir() else path.unlink()


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


BROKEN = {
    "no run folder": lambda case: remove(case / "runs" / "tiny"),
    "no report": lambda case: remove(case / "runs" / "tiny" / "report.json"),
    "no values": lambda case: remove(case / "runs" / "tiny" / "spec" / "values.csv"),
    "no leaf run": lambda case: remove(case / "runs" / "leaf"),
    "garbled report": lambda case: (case / "runs" / "tiny" / "report.json").write_text("{\"verdict\": "),
    "report without items": lambda case: (case / "runs" / "tiny" / "report.json").write_text('{"verdict": "PASS", "checks": {}}'),
    "failed run": lambda case: replace(case / "runs" / "tiny" / "report.json", '"OPEN"', '"FAIL"'),
    "garbled values line": lambda case: replace(case / "runs" / "tiny" / "spec" / "values.csv", "margin,slow,80.12,deg,schematic", "margin,slow 80.12"),
    "values header": lambda case: replace(case / "runs" / "tiny" / "spec" / "values.csv", "row,where,value", "row,place,value"),
    "unparsed value": lambda case: replace(case / "runs" / "tiny" / "spec" / "values.csv", "77.93", "77.9.3"),
    "value not finite": lambda case: replace(case / "runs" / "tiny" / "spec" / "values.csv", "77.93", "nan"),
    "unparsed figure": lambda case: replace(case / "runs" / "tiny" / "spec" / "bench" / "slow" / "command.log", "6.3342", "6,3342"),
    "figure not printed": lambda case: replace(case / "runs" / "tiny" / "spec" / "bench" / "fast" / "run.log", "current_ua", "currant_ua"),
    "no log": lambda case: remove(case / "runs" / "tiny" / "spec" / "start" / "tt_vdd_1.98" / "command.log"),
    "row not held": lambda case: replace(case / "runs" / "tiny" / "spec" / "values.csv", "margin,", "margins,"),
    "row not judged": lambda case: replace(case / "runs" / "tiny" / "report.json", '"name": "margin"', '"name": "margins"'),
    "stretch row not judged": lambda case: replace(case / "runs" / "tiny" / "report.json", "stretch row mid,", "stretch row mids,"),
    "no such stretch folder": lambda case: remove(case / "stretch"),
    "readme marker missing": lambda case: replace(case / "README.md", "<!-- results table: end -->\n", ""),
    "readme marker twice": lambda case: replace(case / "README.md", "# Tiny\n", "# Tiny\n\n<!-- results table: begin -->\n"),
    "datasheet marker missing": lambda case: replace(case / "datasheet.rst", ".. electrical table: begin\n", ""),
    "datasheet marker twice": lambda case: replace(case / "datasheet.rst", "The text", ".. electrical table: end\n\nThe text"),
    "markers reversed": lambda case: replace(case / "datasheet.rst", ".. electrical table: begin\n.. electrical table: end",
                                             ".. electrical table: end\n.. electrical table: begin"),
}


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_input_fails_and_writes_nothing(case, capsys, fault):
    BROKEN[fault](case)
    before = [(case / name).read_bytes() for name in ("README.md", "datasheet.rst")]
    assert write(case, "--stretch", str(case / "stretch")) == 2
    assert capsys.readouterr().err.startswith("write_tables: ")
    assert [(case / name).read_bytes() for name in ("README.md", "datasheet.rst")] == before


def lengths(case):
    lines = (case / "datasheet.rst").read_text().split(".. length table: begin")[1].splitlines()
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_length_table_takes_the_worst_corner(case):
    assert write(case, modes=[write_tables.Mode("fine", "10", 8192)]) == 0
    rows = lengths(case)
    assert rows[0] == write_tables.MODE_HEADINGS
    assert rows[1] == ["fine (10)", "8192", "0.0814 C", "8212 clocks", "112 nJ", "0.300 C", "0.0700 C", "0.600 C",
                       "0.0600 C"]


def test_length_table_without_its_figures_fails(case):
    (case / "runs" / "tiny" / "spec" / "noise" / "slow" / "command.log").write_text("resolution_fast_c = 0.2\n")
    before = (case / "datasheet.rst").read_text()
    assert write(case, modes=[write_tables.Mode("fine", "10", 8192)]) == 2
    assert (case / "datasheet.rst").read_text() == before
    shutil.rmtree(case / "runs" / "tiny" / "spec" / "model_trim" / "tt")
    assert write(case, modes=[write_tables.Mode("fine", "10", 8192)]) == 2


def test_length_table_needs_its_markers(case):
    path = case / "datasheet.rst"
    path.write_text(path.read_text().replace(".. length table: end\n", ""))
    assert write(case, modes=[write_tables.Mode("fine", "10", 8192)]) == 2


def test_samples_take_the_largest_in_any_order(case):
    run = write_tables.Run.whole(case / "runs" / "tiny", case / "signoff" / "tiny.toml")
    assert write_tables.Samples("bench.current_uA").cell(run, "tt", "uA") == "99 uA"
    (case / "runs" / "tiny" / "spec" / "bench" / "tt_sample_1" / "command.log").write_text("current_uA = 5.25\n")
    run = write_tables.Run.whole(case / "runs" / "tiny", case / "signoff" / "tiny.toml")
    assert write_tables.Samples("bench.current_uA").cell(run, "tt", "uA") == "7.50 uA"
    assert write_tables.Samples("bench.current_uA").cell(run, "slow", "uA") is None
    with pytest.raises(write_tables.TableError):
        write_tables.Samples("bench.voltage_v").cell(run, "tt", "V")
