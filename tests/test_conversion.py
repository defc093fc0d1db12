import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import conversion  # noqa: E402
from tools.decks import BenchError, read_figures  # noqa: E402

VDD = 1.62
START_S = 21.5e-6
DONE_S = START_S + 128e-6
# select lines of the states 0, 1, 3 and 2 in the four quarters
LOW_LINES = [0, 1, 3, 2]


def pins(code, start=START_S, done=DONE_S, done_level=VDD, levels=None):
    if levels is None:
        levels = [VDD - 0.01 if code >> bit & 1 else 0.003 for bit in range(10)]
    values = {"start_at": start, "done_at": done, "done_level": done_level}
    return values | {f"level{bit}": level for bit, level in enumerate(levels)}


def selects(low_lines=LOW_LINES):
    return {f"sbq{quarter}{line}": 0.01 if line == low else VDD - 0.01
            for quarter, low in enumerate(low_lines) for line in range(4)}


def written(code, temp, **changes):
    values = pins(code, **changes) | selects()
    values |= {"frontend_ua": 6.9 + temp / 100, "wake_ua": 3.0, "wake_us": 21.0 + temp / 100,
               "vint_low_v": -0.13 - temp / 1000, "vint_high_v": 0.14, "excursion_mv": 200 + temp}
    return "".join(f"{name:<20}= {value:.6e}\n" for name, value in values.items())


# code from the pins

@pytest.mark.parametrize("code", [75, 840, 1, 512, 0, 1023])
def test_pins_give_their_code(code):
    assert conversion.read_code(pins(code), VDD, "figures.txt") == code


@pytest.mark.parametrize("values", [
    pins(67, levels=[VDD] * 5 + [0.8] + [0.0] * 4),
    pins(67, done_level=0.2),
    pins(67, done=156e-6, start=28e-6),
    pins(67, done=DONE_S - 1e-6),
    pins(67, done=DONE_S + 1e-6),
])
def test_unclear_pins_fail(values):
    with pytest.raises(BenchError):
        conversion.read_code(values, VDD, "figures.txt")


# rotation

def test_units_in_the_ix_position():
    assert conversion.ix_units(selects(), VDD, "figures.txt") == [2, 1, 3, 0]


@pytest.mark.parametrize("changes", [{"sbq21": 0.01}, {"sbq11": VDD}, {"sbq32": 0.8}])
def test_select_lines_not_one_low_fail(changes):
    with pytest.raises(BenchError):
        conversion.ix_units(selects() | changes, VDD, "figures.txt")


# figures over the three temperatures

def results(codes):
    texts = {conversion.conversion_name(temp): written(code, temp) for temp, code in zip(conversion.TEMPS_C, codes)}
    return conversion.conversion_figures(texts, VDD)


def test_summary_known_answer():
    figures = conversion.summary(results([61, 67, 75]))
    assert figures["code_0c"] == 61 and figures["code_70c"] == 75
    assert figures["code_step_min"] == 6 and figures["code_span"] == 14
    assert figures["frontend_uA"] == pytest.approx(7.6)
    assert figures["vint_min"] == pytest.approx(-0.2)
    assert figures["latch_excursion_mv"] == pytest.approx(270)
    assert [figures[f"ix_unit_q{quarter}"] for quarter in range(4)] == [2, 1, 3, 0]
    assert figures["rotation_units"] == 4


@pytest.mark.parametrize("codes, step", [([61, 75, 67], -8), ([67, 61, 75], -6), ([61, 61, 75], 0)])
def test_code_step_in_any_order(codes, step):
    assert conversion.summary(results(codes))["code_step_min"] == step


def test_stuck_rotation_counts_two_units():
    texts = {conversion.conversion_name(temp): written(67, temp) for temp in conversion.TEMPS_C}
    texts[conversion.conversion_name(35)] = texts[conversion.conversion_name(35)].replace(
        "sbq20               = 1.610000e+00", "sbq20               = 1.000000e-02").replace(
        "sbq23               = 1.000000e-02", "sbq23               = 1.610000e+00")
    figures = conversion.summary(conversion.conversion_figures(texts, VDD))
    assert figures["rotation_units"] == 3


def test_a_missing_temperature_fails():
    texts = {conversion.conversion_name(temp): written(67, temp) for temp in conversion.TEMPS_C[:2]}
    with pytest.raises(KeyError):
        conversion.conversion_figures(texts, VDD)


@pytest.mark.parametrize("drop", ["level3", "sbq12", "frontend_ua"])
def test_a_missing_figure_fails(drop):
    texts = {conversion.conversion_name(temp): written(67, temp) for temp in conversion.TEMPS_C}
    name = conversion.conversion_name(70)
    texts[name] = "".join(line + "\n" for line in texts[name].splitlines() if not line.startswith(drop))
    with pytest.raises(BenchError):
        conversion.conversion_figures(texts, VDD)


# decks

def test_deck_of_one_temperature(tmp_path):
    circuit = conversion.circuit_lines(conversion.CIRCUIT, tmp_path)
    includes = [line.split()[1] for line in circuit if line.startswith(".include")]
    assert all(Path(path).is_file() for path in includes)
    assert any(path.endswith("benches/fervane_chip.spi") for path in includes)
    assert "$ROOT" not in (tmp_path / "ctrl_link.spi").read_text()
    text = conversion.conversion_deck("header.spice", "cells.spice", "kit.spice", circuit, 70)
    lines = text.splitlines()
    assert lines[0].startswith("fervane 128-clock conversion at 70 C")
    assert "set num_threads=1" in lines and "set celsius=70" in lines
    assert f".include {conversion.MEASURES}" in lines


def test_measures_print_every_figure():
    text = conversion.MEASURES.read_text()
    printed = text[text.index("print start_at"):].replace("+", " ").replace(">", " ").split()
    for name in [*conversion.PIN_FIGURES, *conversion.RUN_FIGURES, *conversion.SELECT_FIGURES]:
        assert name in printed
    assert "option temp=$celsius" in text


def test_figures_are_read_from_each_run_folder(tmp_path):
    with pytest.raises(BenchError):
        conversion.read_written(tmp_path)
    (tmp_path / conversion.FIGURES).write_text("code = 3\n")
    assert read_figures(conversion.read_written(tmp_path), ["code"], "figures.txt") == {"code": 3.0}


# the three conversions shared by the conversion and model_agreement benches of a corner

def shared_setting(tmp_path, monkeypatch, header_text=".lib corner tt\n", netlist_text=".subckt a\n.ends\n"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    monkeypatch.setattr(conversion, "setting", lambda: (header, netlist, tmp_path / "kit.spice"))
    return header, netlist


def bench_folder(tmp_path, bench, corner="tt"):
    folder = tmp_path / "run" / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def test_shared_folder_beside_the_bench_folders(tmp_path, monkeypatch):
    header, netlist = shared_setting(tmp_path, monkeypatch)
    first = conversion.shared_folder(bench_folder(tmp_path, "conversion"), header, netlist, 1.8)
    second = conversion.shared_folder(bench_folder(tmp_path, "model_agreement"), header, netlist, 1.8)
    assert first == second
    assert first.parent == tmp_path / "run" / "spec" / conversion.SHARED
    assert conversion.shared_folder(first.parents[1] / "conversion" / "tt", header, netlist, 1.62) != first


def test_shared_folder_ignores_the_bench_named_in_a_comment(tmp_path, monkeypatch):
    header, netlist = shared_setting(tmp_path, monkeypatch, netlist_text="* The cells of bench conversion\n.subckt a\n.ends\n")
    first = conversion.shared_folder(bench_folder(tmp_path, "conversion"), header, netlist, 1.8)
    netlist.write_text("* The cells of bench model_agreement\n.subckt a\n.ends\n")
    assert conversion.shared_folder(bench_folder(tmp_path, "model_agreement"), header, netlist, 1.8) == first
    netlist.write_text("* The cells of bench model_agreement\n.subckt b\n.ends\n")
    assert conversion.shared_folder(tmp_path / "run" / "spec" / "model_agreement" / "tt", header, netlist, 1.8) != first


@pytest.mark.parametrize("change", ["header", "netlist"])
def test_shared_folder_differs_with_its_inputs(tmp_path, monkeypatch, change):
    header, netlist = shared_setting(tmp_path, monkeypatch)
    work = bench_folder(tmp_path, "conversion")
    before = conversion.shared_folder(work, header, netlist, 1.8)
    (header if change == "header" else netlist).write_text(".lib corner ss\n")
    assert conversion.shared_folder(work, header, netlist, 1.8) != before


def test_conversions_run_once_for_both_benches(tmp_path, monkeypatch):
    shared_setting(tmp_path, monkeypatch)
    runs = []

    def run_parallel(work, names, nice=0):
        runs.append(work)
        texts = {name: written(61 + temp // 10, temp) for name, temp in zip(names, conversion.TEMPS_C)}
        for name, text in texts.items():
            (work / name).mkdir(exist_ok=True)
            (work / name / conversion.FIGURES).write_text(text)
        return texts

    monkeypatch.setattr(conversion, "write_conversions", lambda work: [conversion.conversion_name(t) for t in conversion.TEMPS_C])
    monkeypatch.setattr(conversion, "run_parallel", run_parallel)
    first = conversion.transistor_conversions(bench_folder(tmp_path, "conversion"), VDD)
    second = conversion.transistor_conversions(bench_folder(tmp_path, "model_agreement"), VDD)
    assert len(runs) == 1
    assert [first[temp]["code"] for temp in conversion.TEMPS_C] == [61, 64, 68]
    assert {temp: values["code"] for temp, values in second.items()} == {temp: values["code"] for temp, values in first.items()}


def test_an_unfinished_shared_run_is_run_again(tmp_path, monkeypatch):
    shared_setting(tmp_path, monkeypatch)
    calls = []

    def run_parallel(work, names, nice=0):
        calls.append(work)
        raise BenchError("ngspice exited with 1")

    monkeypatch.setattr(conversion, "write_conversions", lambda work: [conversion.conversion_name(t) for t in conversion.TEMPS_C])
    monkeypatch.setattr(conversion, "run_parallel", run_parallel)
    for bench in ("conversion", "model_agreement"):
        with pytest.raises(BenchError):
            conversion.transistor_conversions(bench_folder(tmp_path, bench), VDD)
    assert len(calls) == 2


# the gate-level stretch runs where its rows are judged, or everywhere when asked

@pytest.mark.parametrize("corner, environment, wanted", [
    ("tt", {}, True), ("slow", {}, False), ("fast", {}, False),
    ("slow", {"FERVANE_STRETCH": "all"}, True), ("tt", {"FERVANE_STRETCH": ""}, True),
])
def test_stretch_corners(corner, environment, wanted):
    assert conversion.stretch_wanted(corner, environment) is wanted


@pytest.mark.parametrize("value", ["slow", "1", "ALL"])
def test_a_garbled_stretch_setting_fails(value):
    with pytest.raises(BenchError):
        conversion.stretch_wanted("tt", {"FERVANE_STRETCH": value})
