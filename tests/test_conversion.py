import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import conversion  # noqa: E402
import model_trim  # noqa: E402
from tools.decks import BenchError, read_figures  # noqa: E402

VDD = 1.62
START_S = 21.5e-6
DONE_S = START_S + 128e-6
# select lines of the states 0, 1, 3 and 2 in the four quarters
LOW_LINES = [0, 1, 3, 2]


def pins(code, start=START_S, done=DONE_S, done_level=VDD, levels=None):
    if levels is None:
        levels = [VDD - 0.01 if code >> bit & 1 else 0.003 for bit in range(13)]
    values = {"start_at": start, "done_at": done, "done_level": done_level}
    return values | {f"level{bit}": level for bit, level in enumerate(levels)}


def selects(low_lines=LOW_LINES):
    return {f"sbq{quarter}{line}": 0.01 if line == low else VDD - 0.01
            for quarter, low in enumerate(low_lines) for line in range(4)}


# the integrator falls by FALL in a window without is and rises by RISE - FALL in one with it
FALL = 0.0318
RISE = 0.06


def bitstream(code, windows=128):
    """Windows with is, code of them, spread as a first-order loop spreads them."""
    return [(window + 1) * code // windows > window * code // windows for window in range(windows)]


def integrator(pulled, fall=FALL, rise=RISE, start=0.84):
    edges = [start]
    for window in pulled:
        edges.append(edges[-1] - fall + (rise if window else 0.0))
    return edges


def windows(code, fall=FALL, rise=RISE):
    pulled = bitstream(code)
    values = {f"vint_edge{window}": level for window, level in enumerate(integrator(pulled, fall, rise))}
    return values | {f"phs_window{window}": VDD - 0.002 if high else 0.001 for window, high in enumerate(pulled)}


def written(code, temp, **changes):
    values = pins(code, **changes) | selects() | windows(code)
    values |= {"frontend_ua": 6.9 + temp / 100, "wake_ua": 3.0, "wake_us": 21.0 + temp / 100,
               "vint_low_v": -0.13 - temp / 1000, "vint_high_v": 0.14, "excursion_mv": 200 + temp}
    return "".join(f"{name:<20}= {value:.6e}\n" for name, value in values.items())


# code from the pins

@pytest.mark.parametrize("code", [75, 1, 64, 0, 127])
def test_pins_give_their_code(code):
    assert conversion.read_code(pins(code), VDD, "figures.txt") == code


@pytest.mark.parametrize("values", [
    pins(67, levels=[VDD] * 5 + [0.8] + [0.0] * 7),
    pins(128),
    pins(1023),
    pins(8191),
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


def test_loop_ratio_of_each_temperature():
    figures = conversion.summary(results([61, 67, 75]))
    for temp in conversion.TEMPS_C:
        assert figures[f"mu_loop_{temp}c"] == pytest.approx(FALL / RISE, rel=1e-9)


@pytest.mark.parametrize("code, fall", [(61, 0.0286), (67, 0.0314), (75, 0.0351), (20, 0.0094)])
def test_loop_ratio_known_answer(code, fall):
    pulled = bitstream(code)
    assert conversion.loop_ratio(integrator(pulled, fall), pulled, "figures.txt") == pytest.approx(fall / RISE, rel=1e-9)


def test_windows_a_clock_late_fail():
    pulled = bitstream(67)
    with pytest.raises(BenchError):
        conversion.loop_ratio(integrator(pulled, 0.0314), pulled[-1:] + pulled[:-1], "figures.txt")


def test_windows_out_of_step_with_the_code_fail():
    values = windows(67)
    values["phs_window0"], values["phs_window1"] = VDD - 0.002, 0.001
    with pytest.raises(BenchError):
        conversion.own_ratio(values, 66, VDD, "figures.txt")


@pytest.mark.parametrize("pulled, edges", [
    (bitstream(67), integrator(bitstream(67))[:-1]),
    ([True] * 128, integrator([True] * 128)),
    ([False] * 128, integrator([False] * 128)),
    (bitstream(67), integrator(bitstream(67), fall=-FALL, rise=-RISE)),
    (bitstream(67), integrator(bitstream(67), fall=0.05, rise=0.03)),
])
def test_loop_ratio_of_garbled_samples_fails(pulled, edges):
    with pytest.raises(BenchError):
        conversion.loop_ratio(edges, pulled, "figures.txt")


def test_a_phs_level_between_fails():
    with pytest.raises(BenchError):
        conversion.pulled_windows([0.0, VDD, 0.9, VDD], VDD, "figures.txt")
    assert conversion.pulled_windows([0.001, VDD - 0.01], VDD, "figures.txt") == [False, True]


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


@pytest.mark.parametrize("drop", ["level3", "sbq12", "frontend_ua", "vint_edge128", "phs_window5"])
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
    assert lines[0].startswith("fervane conversion of the fast mode at 70 C")
    assert "set num_threads=1" in lines and "set celsius=70" in lines
    assert f".include {conversion.MEASURES}" in lines


def test_measures_print_every_figure():
    text = conversion.MEASURES.read_text()
    printed = text[text.index("print start_at"):].replace("+", " ").replace(">", " ").split()
    for name in [*conversion.PIN_FIGURES, *conversion.RUN_FIGURES, *conversion.SELECT_FIGURES]:
        assert name in printed
    assert "option temp=$celsius" in text
    assert f"dowhile window le {conversion.CONVERT_CLOCKS}" in text
    assert "print vint_edge{$&window} >> figures.txt" in text and "print phs_window{$&window} >> figures.txt" in text


def test_a_supply_deck_sets_vdd_after_the_header():
    circuit = [".include fervane_chip.spi"]
    lines = conversion.conversion_deck("header.spice", "cells.spice", "kit.spice", circuit, 35, 1.62).splitlines()
    assert lines.index(".param vdd=1.62") == lines.index(".include header.spice") + 1
    assert conversion.supply_name(1.62) == "conversion_35c_1v62" and conversion.supply_name(1.98) == "conversion_35c_1v98"
    assert not any(line.startswith(".param") for line in
                   conversion.conversion_deck("header.spice", "cells.spice", "kit.spice", circuit, 35).splitlines())


def test_figures_are_read_from_each_run_folder(tmp_path):
    with pytest.raises(BenchError):
        conversion.read_written(tmp_path)
    (tmp_path / conversion.FIGURES).write_text("code = 3\n")
    assert read_figures(conversion.read_written(tmp_path), ["code"], "figures.txt") == {"code": 3.0}


# the three conversions in the bench's own run folder

def fake_ngspice(work, name, nice=0):
    temp = int(name.split("_")[1].rstrip("c"))
    (work / conversion.FIGURES).write_text(written(61 + temp // 10, temp))


def test_conversions_stay_in_the_bench_folder(tmp_path, monkeypatch):
    work = tmp_path / "run" / "spec" / "conversion" / "tt"
    work.mkdir(parents=True)
    monkeypatch.setattr(conversion, "setting", lambda: (tmp_path / "header.spice", tmp_path / "cells.spice",
                                                        tmp_path / "kit.spice"))
    monkeypatch.setattr(conversion, "run_ngspice", fake_ngspice)
    results = conversion.transistor_conversions(work, VDD)
    assert [results[temp]["code"] for temp in conversion.TEMPS_C] == [61, 64, 68]
    outside = [path for path in tmp_path.rglob("*") if work not in path.parents and path != work
               and path not in work.parents]
    assert outside == []
    for temp in conversion.TEMPS_C:
        name = conversion.conversion_name(temp)
        assert (work / name / f"{name}.sp").is_file()


def test_supply_conversions_give_the_loop_ratio(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "setting", lambda: (tmp_path / "header.spice", tmp_path / "cells.spice",
                                                        tmp_path / "kit.spice"))
    monkeypatch.setattr(conversion, "run_ngspice", fake_ngspice)
    results = conversion.transistor_conversions(tmp_path, VDD, conversion.SUPPLIES)
    assert set(results["supplies"]) == set(conversion.SUPPLIES)
    assert results["supplies"][1.98] == pytest.approx(FALL / RISE, rel=1e-9)
    assert (tmp_path / "conversion_35c_1v98" / "conversion_35c_1v98.sp").read_text().count(".param vdd=1.98") == 1


def test_a_failed_conversion_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion, "setting", lambda: (tmp_path / "header.spice", tmp_path / "cells.spice",
                                                        tmp_path / "kit.spice"))

    def ngspice(work, name, nice=0):
        if name != conversion.conversion_name(35):
            fake_ngspice(work, name, nice)

    monkeypatch.setattr(conversion, "run_ngspice", ngspice)
    with pytest.raises(BenchError):
        conversion.transistor_conversions(tmp_path, VDD)


# model against transistors

TRANSISTOR = {0: 61, 35: 67, 70: 75}


@pytest.mark.parametrize("model, error", [
    ({0: 62, 35: 64, 70: 76}, 3),
    ({0: 58, 35: 68, 70: 76}, 3),
    ({0: 61, 35: 67, 70: 80}, 5),
    ({0: 61, 35: 67, 70: 75}, 0),
])
def test_largest_difference_in_both_orders(model, error):
    assert conversion.largest_difference(TRANSISTOR, model) == error
    assert conversion.largest_difference(model, TRANSISTOR) == error


@pytest.mark.parametrize("model", [{0: 61, 35: 67}, {}, {0: 61, 35: 67, 71: 75}])
def test_missing_model_code_fails(model):
    with pytest.raises(BenchError):
        conversion.largest_difference(TRANSISTOR, model)
    with pytest.raises(BenchError):
        conversion.largest_difference(model, TRANSISTOR)


MODEL_MU = {0: 0.4766, 35: 0.5291, 70: 0.5816}
SLOPE = (0.5816 - 0.4766) / 70


def model_figures(codes):
    return ({f"model_code_{temp}c": code for temp, code in zip(conversion.TEMPS_C, codes)} | {"ns2_min_mv": 120.0}
            | {f"mu_model_{temp}c": mu for temp, mu in MODEL_MU.items()})


def loop_figures(codes, shifts_c=(0.0, 0.0, 0.0)):
    return ({f"code_{temp}c": code for temp, code in codes.items()}
            | {f"mu_loop_{temp}c": MODEL_MU[temp] + shift * SLOPE for temp, shift in zip(conversion.TEMPS_C, shifts_c)})


def test_agreement_of_the_printed_codes():
    result = conversion.agreement(loop_figures(TRANSISTOR), model_figures([61, 69, 74]))
    assert result["error_max_counts"] == 2
    assert result["model_code_35c"] == 69 and result["ns2_min_mv"] == 120.0


def test_agreement_without_a_transistor_code_fails():
    figures = loop_figures(TRANSISTOR)
    del figures["code_35c"]
    with pytest.raises(BenchError):
        conversion.agreement(figures, model_figures([61, 67, 75]))


@pytest.mark.parametrize("shifts, largest", [((0.11, 0.30, 0.53), 0.53), ((-0.4, 0.1, 0.2), 0.4),
                                             ((0.2, -0.1, -0.4), 0.4), ((0.0, 0.0, 0.0), 0.0)])
def test_loop_against_the_model_in_degrees(shifts, largest):
    result = conversion.agreement(loop_figures(TRANSISTOR, shifts), model_figures([61, 67, 75]))
    for temp, shift in zip(conversion.TEMPS_C, shifts):
        assert result[f"loop_model_{temp}c"] == pytest.approx(shift, abs=1e-9)
    assert result["loop_model_max_c"] == pytest.approx(largest, abs=1e-9)
    assert "loop_supply_shift_c" not in result


def test_loop_supply_shift_in_degrees():
    supplies = {1.62: MODEL_MU[35] - 0.05 * SLOPE, 1.98: MODEL_MU[35] + 0.11 * SLOPE}
    result = conversion.agreement(loop_figures(TRANSISTOR), model_figures([61, 67, 75]), supplies)
    assert result["loop_supply_shift_c"] == pytest.approx(0.16, abs=1e-9)


def test_a_falling_model_ratio_fails():
    falling = {0: MODEL_MU[70], 35: MODEL_MU[35], 70: MODEL_MU[0]}
    with pytest.raises(BenchError):
        conversion.loop_against_model(MODEL_MU, falling)


def test_model_ratio_weights_the_states_equally():
    assert conversion.model_ratio([0.5, 0.5, 0.5, 0.5], [1.0, 1.0, 1.0, 1.0]) == pytest.approx(0.5)
    assert conversion.model_ratio([0.4, 0.5, 0.6, 0.5], [1.0, 1.0, 1.0, 2.0]) == pytest.approx(0.4375)
    for ix, is_ in [([0.5, 0.5, 0.5], [1.0, 1.0, 1.0]), ([0.5, 0.5, 0.5, 1.2], [1.0] * 4), ([0.5, -0.1, 0.5, 0.5], [1.0] * 4)]:
        with pytest.raises(BenchError):
            conversion.model_ratio(ix, is_)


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


# the model's run from the block currents

def state_runs(temps, ix_ua, is_ua):
    """Currents of four states as model_trim.simulate returns them, ix a little apart in each state."""
    columns = model_trim.COLUMNS
    runs = np.zeros((4, len(temps), len(columns)))
    for state in range(4):
        runs[state, :, columns.index("ix")] = (np.array(ix_ua) + 0.01 * (state - 1.5)) * 1e-6
        runs[state, :, columns.index("is")] = np.array(is_ua) * 1e-6
        runs[state, :, columns.index("ns2")] = 0.12
        runs[state, :, columns.index("enl")] = VDD
    return runs


def model_setting(monkeypatch, temps, codes=(61, 67, 75)):
    runs = state_runs(temps, [0.45, 0.52, 0.60], [0.98, 0.99, 1.0])
    monkeypatch.setattr(model_trim, "simulate", lambda work, vdd, step_c, nominal: (np.array(temps, float), runs, None))
    monkeypatch.setattr(model_trim, "build_model", lambda work: work / "model.vvp")
    monkeypatch.setattr(model_trim, "run_model", lambda image, table, out, mode: (np.array(temps, float), np.array(codes))
                        if mode == "fast" else None)


def test_model_run_prints_codes_and_currents(tmp_path, monkeypatch):
    model_setting(monkeypatch, [0, 35, 70])
    figures = conversion.model_run(tmp_path, VDD)
    assert [figures[f"model_code_{temp}c"] for temp in conversion.TEMPS_C] == [61, 67, 75]
    assert figures["ix_0c_uA"] == pytest.approx(0.45, abs=1e-9)
    assert figures["ix_70c_uA"] == pytest.approx(0.60, abs=1e-9)
    assert figures["is_35c_uA"] == pytest.approx(0.99, abs=1e-9)
    assert figures["ns2_min_mv"] == pytest.approx(120.0)
    assert figures["mu_model_0c"] == pytest.approx(np.mean([(0.45 + 0.01 * (state - 1.5)) / 0.98 for state in range(4)]))
    table = np.loadtxt(tmp_path / conversion.MODEL_TABLE)
    assert table.shape == (3, 9) and table[2, 0] == 70


def test_model_run_at_other_temperatures_fails(tmp_path, monkeypatch):
    model_setting(monkeypatch, [0, 35, 71])
    with pytest.raises(BenchError):
        conversion.model_run(tmp_path, VDD)


def test_model_run_with_a_missing_code_fails(tmp_path, monkeypatch):
    model_setting(monkeypatch, [0, 35, 70], codes=(61, 67))
    with pytest.raises(BenchError):
        conversion.model_run(tmp_path, VDD)


def test_energy_of_each_length():
    energies = conversion.mode_energies(7.5, 1.8, 0.25)
    assert energies["energy_wake_default_nJ"] == pytest.approx(7.5 * 1.8 * 1.024 + 0.25)
    assert energies["energy_wake_fine_nJ"] == pytest.approx(7.5 * 1.8 * 8.192 + 0.25)
    assert energies["energy_wake_fast_nJ"] == pytest.approx(7.5 * 1.8 * 0.128 + 0.25)


@pytest.mark.parametrize("idd_ua, vdd, wake_nj", [(0.0, 1.8, 0.2), (-7.5, 1.8, 0.2), (7.5, 1.8, -0.2), (float("nan"), 1.8, 0.2)])
def test_energy_of_impossible_currents_fails(idd_ua, vdd, wake_nj):
    with pytest.raises(BenchError):
        conversion.mode_energies(idd_ua, vdd, wake_nj)
