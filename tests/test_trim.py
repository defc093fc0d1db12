import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_trim  # noqa: E402
import trim  # noqa: E402

TEMPS = [0.0, 35.0, 70.0]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_trim.build_model(tmp_path_factory.mktemp("model"))


def convert(image, tmp_path, ratios, is_a=1.0e-6, temps=TEMPS, extra=(), mode="default"):
    ix = np.tile(np.asarray(ratios, dtype=float) * is_a, (len(temps), 1))
    is_ = np.full_like(ix, is_a)
    table = tmp_path / "currents.tbl"
    model_trim.write_table(table, temps, ix, is_)
    return model_trim.run_model(image, table, tmp_path / "codes.txt", mode, extra)


# model against known ratios

@pytest.mark.parametrize("ratio, code", [(0.25, 256), (0.529, 541.7), (0.6, 614.4)])
def test_known_ratio_gives_its_code(image, tmp_path, ratio, code):
    temps, codes = convert(image, tmp_path, [ratio] * 4)
    assert np.allclose(temps, TEMPS)
    assert np.all(np.abs(codes - code) <= 1)


def test_code_follows_the_mean_ratio_of_the_four_states(image, tmp_path):
    _, codes = convert(image, tmp_path, [0.2, 0.3, 0.4, 0.5])
    assert np.all(np.abs(codes - 358.4) <= 1)


def test_code_does_not_depend_on_current_scale(image, tmp_path):
    _, small = convert(image, tmp_path, [0.53] * 4, is_a=0.5e-6)
    _, large = convert(image, tmp_path, [0.53] * 4, is_a=1.5e-6)
    assert np.all(np.abs(small - 542.7) <= 1)
    assert np.all(np.abs(large - 542.7) <= 1)


def test_short_conversion(image, tmp_path):
    _, codes = convert(image, tmp_path, [0.5] * 4, mode="fast")
    assert np.all(np.abs(codes - 64) <= 1)


@pytest.mark.parametrize("mode, code", [("fast", 63.5), ("default", 511.5), ("fine", 4095.5)])
def test_each_length_counts_its_windows(image, tmp_path, mode, code):
    _, codes = convert(image, tmp_path, [0.5] * 4, temps=[35.0], mode=mode)
    assert abs(codes[0] - code) <= 1


def test_full_scale_reads_the_top_code_of_each_length(image, tmp_path):
    for mode, windows in trim.WINDOWS.items():
        _, codes = convert(image, tmp_path, [1.2] * 4, temps=[35.0], mode=mode)
        assert codes[0] == windows - 1


def test_unknown_length_fails(image, tmp_path):
    with pytest.raises(model_trim.BenchError):
        convert(image, tmp_path, [0.5] * 4, mode="medium")
    result = subprocess.run(["vvp", "-n", str(image), f"+table={tmp_path / 'currents.tbl'}",
                             f"+codes={tmp_path / 'codes.txt'}", "+length=4"], capture_output=True, text=True)
    assert "not a two-bit length" in result.stdout + result.stderr


def reference_count(ratio, clocks, first, charge=0.0, threshold=0.0):
    """First-order loop in units of one IS window, from the charge that reset leaves."""
    bit, count = first, 0
    for _ in range(clocks):
        count += bit
        charge += ratio - bit
        bit = int(charge > threshold)
    return count


# the first window integrates ix alone, so the reference starts from bit 0
@pytest.mark.parametrize("ratio", [0.0123, 0.3137, 0.5291, 0.9311])
def test_short_conversion_matches_a_reference_loop(image, tmp_path, ratio):
    _, codes = convert(image, tmp_path, [ratio] * 4, mode="fast")
    assert np.all(codes == reference_count(ratio, 128, 0))


# 100 mV on 4.4 pF is 0.88 of the charge that 1 uA carries in a 500 ns window
@pytest.mark.parametrize("plusarg, charge, threshold", [
    ("+reset_offset_mv=200", -1.76, 0.0),
    ("+reset_offset_mv=-200", 1.76, 0.0),
    ("+comparator_offset_mv=100", 0.0, -0.88),
])
def test_offsets_move_the_start_of_the_loop(image, tmp_path, plusarg, charge, threshold):
    _, codes = convert(image, tmp_path, [0.3137] * 4, extra=[plusarg], mode="fast")
    expected = reference_count(0.3137, 128, 0, charge, threshold)
    assert expected != reference_count(0.3137, 128, 0)
    assert np.all(codes == expected)


def test_reference_loop_counts_the_first_decision():
    assert reference_count(0.25, 4, 0) == 1
    assert reference_count(0.25, 4, 1) == 1
    assert reference_count(0.25, 2, 1) == 1
    assert reference_count(0.25, 2, 0) == 1
    assert reference_count(0.6, 1, 1) == 1
    assert reference_count(0.6, 1, 0) == 0


# missing or garbled inputs

def test_missing_table_fails(image, tmp_path):
    with pytest.raises(model_trim.BenchError):
        model_trim.run_model(image, tmp_path / "absent.tbl", tmp_path / "codes.txt")


@pytest.mark.parametrize("text", [
    "",
    "35.0 5e-07 1e-06 5e-07 1e-06\n",
    "35.0 5e-07 1e-06 5e-07 1e-06 5e-07 1e-06 5e-07 abc\n",
    "35.0 5e-07 1e-06 5e-07 1e-06 5e-07 1e-06 5e-07 -1e-06\n",
    "35.0 5e-07 1e-06 5e-07 1e-06 5e-07 1e-06 5e-07 nan\n",
])
def test_garbled_table_fails(image, tmp_path, text):
    table = tmp_path / "currents.tbl"
    table.write_text(text)
    with pytest.raises(model_trim.BenchError):
        model_trim.run_model(image, table, tmp_path / "codes.txt")


@pytest.mark.parametrize("text", ["", "0.0 488 1\n", "0.0 48.5\n", "0.0 1024\n", "0.0 -1\n", "0.0 abc\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises((model_trim.BenchError, ValueError)):
        model_trim.read_codes(path)


def test_codes_past_the_fast_length_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.0 127\n")
    assert model_trim.read_codes(path, 128)[1][0] == 127
    path.write_text("0.0 128\n")
    with pytest.raises(model_trim.BenchError):
        model_trim.read_codes(path, 128)


# two-point trim

def test_trim_returns_known_gain_and_offset():
    gain, offset = trim.two_point(400, 540)
    assert gain == pytest.approx(0.5)
    assert offset == pytest.approx(-200.0)


def test_trim_of_swapped_codes_is_not_the_known_answer():
    gain, offset = trim.two_point(540, 400)
    assert gain == pytest.approx(-0.5)
    assert offset == pytest.approx(270.0)


def test_trim_with_equal_codes_fails():
    with pytest.raises(ValueError):
        trim.two_point(500, 500)


def test_trimmed_errors_of_a_straight_code_are_zero_but_one_bump():
    temps = np.arange(0.0, 70.5, 0.5)
    codes = 400 + 2 * temps
    codes[temps == 35.0] += 1
    errors = trim.trimmed_errors(temps, codes)
    assert errors[temps == 35.0][0] == pytest.approx(0.5)
    assert np.allclose(np.delete(errors, np.flatnonzero(temps == 35.0)), 0.0)
    assert trim.max_abs_between(temps, errors, 0, 70) == pytest.approx(0.5)
    assert trim.max_abs_between(temps, errors, 40, 70) == pytest.approx(0.0)


@pytest.mark.parametrize("errors", [[0.3, -0.7, 0.1], [-0.7, 0.3, 0.1], [0.1, 0.3, -0.7]])
def test_worst_error_in_any_order(errors):
    assert trim.max_abs_between([30.0, 35.0, 40.0], errors, 30, 45) == pytest.approx(0.7)


def test_worst_error_outside_range_is_ignored():
    assert trim.max_abs_between([20.0, 35.0, 50.0], [5.0, 0.2, -3.0], 30, 45) == pytest.approx(0.2)


def test_trim_needs_both_end_temperatures():
    with pytest.raises(ValueError):
        trim.trimmed_errors([0.0, 35.0], [400, 470])


def test_nominal_transfer_reads_its_own_end_codes():
    assert trim.reading(488, trim.NOMINAL_GAIN_C, trim.NOMINAL_OFFSET_C) == pytest.approx(0.0)
    assert trim.reading(596, trim.NOMINAL_GAIN_C, trim.NOMINAL_OFFSET_C) == pytest.approx(70.0)


# ratio and curvature

def test_ratio_is_the_mean_over_states():
    ix = [[0.2, 0.3, 0.4, 0.5]]
    assert trim.ratio(ix, [[1.0, 1.0, 1.0, 1.0]])[0] == pytest.approx(0.35)
    assert trim.ratio([[1.0, 1.0, 1.0, 1.0]], [[2.0, 4.0, 2.0, 4.0]])[0] == pytest.approx(0.375)


@pytest.mark.parametrize("bow", [1e-7, -1e-7])
def test_curvature_of_a_known_bow(bow):
    temps = np.arange(0.0, 71.0, 5.0)
    mu = 0.46 + 1e-3 * temps + bow * temps * (temps - 70.0)
    assert trim.curvature(temps, mu) == pytest.approx(0.1225, rel=1e-6)


def test_curvature_of_a_falling_ratio_is_that_of_its_mirror():
    temps = np.arange(0.0, 71.0, 5.0)
    bow = 2.5e-7 * temps * (temps - 70.0)
    rising = trim.curvature(temps, 0.46 + 1e-3 * temps + bow)
    assert trim.curvature(temps, 0.53 - 1e-3 * temps - bow) == pytest.approx(rising, rel=1e-9)
    assert rising == pytest.approx(0.30625, rel=1e-6)


def test_curvature_of_a_flat_ratio_fails():
    temps = np.arange(0.0, 71.0, 5.0)
    with pytest.raises(ValueError):
        trim.curvature(temps, 0.5 + 1e-4 * temps * (temps - 70.0))


def test_resample_is_linear_and_stays_inside():
    grid = trim.resample([0.0, 10.0], [[1.0, 2.0], [3.0, 6.0]], [0.0, 2.5, 10.0])
    assert np.allclose(grid, [[1.0, 2.0], [1.5, 3.0], [3.0, 6.0]])
    with pytest.raises(ValueError):
        trim.resample([0.0, 10.0], [[1.0], [3.0]], [12.0])


# rotation decode and the deck

def runs_for(order):
    """Switch currents with unit u in position (u + s) mod 4 in state s, for the given state order."""
    runs = np.zeros((4, 3, len(model_trim.COLUMNS)))
    runs[:, :, model_trim.COLUMNS.index("ix")] = 0.5e-6
    for slot, state in enumerate(order):
        for unit in range(4):
            position = (unit + state) % 4
            name = f"{'abcd'[unit]}{position + 1}"
            runs[slot, :, model_trim.COLUMNS.index(name)] = 0.5e-6
    return runs


def test_rotation_pairs_right_decode():
    assert model_trim.rotation_pairs(runs_for([0, 1, 3, 2])) == 16


def test_rotation_pairs_stuck_rot1():
    assert model_trim.rotation_pairs(runs_for([0, 1, 0, 1])) == 0


def test_rotation_pairs_one_state_lost():
    assert model_trim.rotation_pairs(runs_for([0, 1, 3, 3])) == 8


SCHEMATIC_ROTATE = (ROOT / "cells/ptat_rotate.spice").read_text()
SWITCH_CURRENTS = ("@m.xafe.xsw.x4.msky130_fd_pr__pfet_01v8_lvt[id]", "@m.xafe.xsw.x9.msky130_fd_pr__nfet_01v8_lvt[id]",
                   "@m.xafe.xsw.x8.msky130_fd_pr__nfet_01v8_lvt[id]")


def extracted_rotate(swap=None, drop=None):
    """ptat_rotate as an extraction writes it: renumbered devices, a dummy, switches in halves."""
    lines = [".subckt ptat_rotate ua ub uc ud c1 c2 kx ky sb0 sb1 sb2 sb3 vdda vssa",
             "X0 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35"]
    count = 1
    for unit in range(4):
        for state in range(4):
            position = ["c1", "c2", "kx", "ky"][(unit + state) % 4]
            name = f"u{'abcd'[unit]}"
            if (unit, state) == swap:
                position = "c1" if position != "c1" else "c2"
            if (unit, state) == drop:
                continue
            for _ in range(2):
                ends = [position, name] if count % 2 else [name, position]
                lines.append(f"X{count} {ends[0]} sb{state} {ends[1]} vdda sky130_fd_pr__pfet_01v8_lvt "
                             "ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.35")
                count += 1
    return "\n".join([*lines, ".ends", ""])


def test_switches_of_the_schematic():
    switches = model_trim.switch_devices(SCHEMATIC_ROTATE)
    assert switches["a3"] == ["xa3"] and switches["d1"] == ["xd1"] and switches["b4"] == ["xb4"]
    assert len(switches) == 16


def test_switches_of_an_extraction_found_by_their_ends():
    switches = model_trim.switch_devices("* other cells\n.subckt ptat_core a b\nX0 a b c d nfet\n.ends\n"
                                         + extracted_rotate())
    assert all(len(devices) == 2 for devices in switches.values())
    # unit a is in the ix position (kx) in state 2, and its devices follow the dummy
    assert switches["a3"] == ["x5", "x6"]
    assert "x0" not in [device for devices in switches.values() for device in devices]


@pytest.mark.parametrize("text", [
    extracted_rotate(drop=(1, 2)),
    extracted_rotate().replace("kx", "ky"),
    extracted_rotate() + extracted_rotate(),
    SCHEMATIC_ROTATE.replace(".subckt ptat_rotate", ".subckt ptat_other"),
    SCHEMATIC_ROTATE.replace("xa1 ua sb0 c1 vdda", "xa1 ua sb0 ub vdda"),
    SCHEMATIC_ROTATE.replace("sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch, 3 mV",
                             "sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch, 3 mV"),
])
def test_switches_missing_or_miswired_fail(text):
    with pytest.raises(model_trim.BenchError):
        model_trim.switch_devices(text)


def test_deck_sums_the_devices_of_a_switch():
    switches = model_trim.switch_devices(extracted_rotate())
    text = model_trim.deck("header.spice", "cells.spice", 1.8, switches, SWITCH_CURRENTS)
    assert ("let a3 = abs(@m.xafe.xbias.xrot.x5.msky130_fd_pr__pfet_01v8_lvt[id])"
            " + abs(@m.xafe.xbias.xrot.x6.msky130_fd_pr__pfet_01v8_lvt[id])") in text


def test_deck_sets_states_through_the_logic_nets():
    text = model_trim.deck("header.spice", "cells.spice", 1.8, model_trim.switch_devices(SCHEMATIC_ROTATE), SWITCH_CURRENTS)
    assert "sb0" not in text and "sb3" not in text
    assert "set num_threads=1" in text
    levels = [line.split("=")[1] for line in text.splitlines() if line.startswith("alter vrot")]
    assert levels[:8] == ["0", "0", "1.8", "0", "1.8", "1.8", "0", "1.8"]


def test_deck_takes_each_state_with_is_steered_and_pulled():
    text = model_trim.deck("header.spice", "cells.spice", 1.8, model_trim.switch_devices(SCHEMATIC_ROTATE), SWITCH_CURRENTS)
    lines = text.splitlines()
    bs = [line for line in lines if line.startswith("alter vbs")]
    assert bs == ["alter vbs dc=0", "alter vbs dc=1.8"] * 8
    first = lines.index("wrdata state0.dat " + " ".join(model_trim.COLUMNS))
    second = lines.index("wrdata pulled0.dat ix is")
    assert "let is = abs(@m.xafe.xsw.x8.msky130_fd_pr__nfet_01v8_lvt[id])" in lines[first:second]
    assert "bs_l chop_l" in text and "wrdata nominal_pulled3.dat ix is" in text


def steered_and_pulled(ix, is_, pulled_ix, pulled_is):
    steered = np.zeros((2, len(model_trim.COLUMNS)))
    steered[:, 0], steered[:, 1], steered[:, 2] = ix, is_, 0.06
    return steered, np.array([[pulled_ix, pulled_is], [pulled_ix, pulled_is]], dtype=float)


def test_window_currents_known_answer():
    table = model_trim.window_currents(*steered_and_pulled(0.50e-6, 1.000e-6, 0.501e-6, 0.998e-6))
    assert table[0, 1] == pytest.approx(0.997e-6, rel=1e-9)
    assert table[0, 0] == pytest.approx(0.50e-6) and table[0, 2] == pytest.approx(0.06)


def test_window_currents_without_a_change_keep_is():
    table = model_trim.window_currents(*steered_and_pulled(0.50e-6, 1.0e-6, 0.50e-6, 1.0e-6))
    assert table[1, 1] == pytest.approx(1.0e-6, rel=1e-12)


@pytest.mark.parametrize("pulled", [(0.5e-6, 0.4e-6), (0.5e-6, 0.5e-6)])
def test_window_currents_with_is_below_ix_fail(pulled):
    with pytest.raises(model_trim.BenchError):
        model_trim.window_currents(*steered_and_pulled(0.5e-6, 1.0e-6, *pulled))


def test_window_currents_of_unequal_tables_fail():
    steered, pulled = steered_and_pulled(0.5e-6, 1.0e-6, 0.5e-6, 1.0e-6)
    with pytest.raises(model_trim.BenchError):
        model_trim.window_currents(steered, pulled[:1])


def test_state_file_of_the_wrong_shape_fails(tmp_path):
    path = tmp_path / "state0.dat"
    path.write_text("temp-sweep " + " ".join(model_trim.COLUMNS) + "\n0 1 2\n")
    with pytest.raises(model_trim.BenchError):
        model_trim.read_state(path, [0.0])
    with pytest.raises(model_trim.BenchError):
        model_trim.read_state(tmp_path / "absent.dat", [0.0])


# trims of the host

def test_density_of_each_length():
    assert trim.density(512, 1024) == pytest.approx(0.5)
    assert trim.density(4096, 8192) == pytest.approx(0.5)
    assert trim.density(64, 128) == pytest.approx(0.5)


@pytest.mark.parametrize("code, windows", [(1024, 1024), (-1, 128), (float("nan"), 8192), (100, 2048), (100, 512)])
def test_density_of_an_impossible_code_fails(code, windows):
    with pytest.raises(ValueError):
        trim.density(code, windows)


def test_nominal_transfer_of_each_length_agrees():
    assert trim.nominal(543, 1024) == pytest.approx(trim.nominal(543 * 8, 8192))
    assert trim.nominal(488 // 8, 128) == pytest.approx(0.0)
    assert trim.nominal(596, 1024) == pytest.approx(70.0)


def test_one_point_reads_its_own_temperature():
    assert trim.one_point(4342, 8192, 4342, 8192) == pytest.approx(35.0)
    assert trim.one_point(543, 1024, 4344, 8192) == pytest.approx(35.0)


def test_one_point_known_answer():
    # with TI 300 and c0 at 35 C, a density 10% higher reads 335 * 1.1 - 300 = 68.5 C
    assert trim.one_point(4400, 8192, 4000, 8192, ti=300.0) == pytest.approx(68.5)
    assert trim.one_point(550, 1024, 4000, 8192, ti=300.0) == pytest.approx(68.5)


def test_one_point_with_absolute_zero_is_not_the_design_intercept():
    temps = np.array([0.0, 70.0])
    # densities of a line that reaches zero at -318.6 C, read with c0 at 35 C
    mu = 0.53 * (temps + trim.ONE_POINT_TI_C) / (35.0 + trim.ONE_POINT_TI_C)
    codes = mu * 8192
    c0 = 0.53 * 8192
    assert trim.one_point(codes, 8192, c0, 8192) == pytest.approx(temps)
    kelvin = trim.one_point(codes, 8192, c0, 8192, ti=273.15)
    assert abs(kelvin[0] - 0.0) > 4 and abs(kelvin[1] - 70.0) > 4


def test_one_point_of_the_wrong_length_fails_or_reads_far_off():
    assert trim.one_point(68, 128, 4344, 8192) == pytest.approx(35.0, abs=2.0)
    assert trim.one_point(68, 1024, 4344, 8192) < -200
    with pytest.raises(ValueError):
        trim.one_point(543, 8192, 4344, 1024)


def test_one_point_with_zero_c0_fails():
    with pytest.raises(ValueError):
        trim.one_point(500, 1024, 0, 8192)


def test_correction_is_zero_at_the_trim_temperatures():
    assert trim.corrected([0.0, 70.0], per_c2=1e-3) == pytest.approx([0.0, 70.0])


def test_correction_known_answer_and_sign():
    # a reading bowed by k T (T - 70) is straightened by the same k
    per_c2 = -1.765e-4
    temps = np.array([10.0, 35.0, 60.0])
    bowed = temps + per_c2 * temps * (temps - 70.0)
    assert trim.corrected(bowed, per_c2) == pytest.approx(temps, abs=2e-3)
    assert trim.corrected([35.0], per_c2)[0] == pytest.approx(35.0 - 0.2162, abs=1e-3)
    assert trim.corrected([35.0], -per_c2)[0] == pytest.approx(35.0 + 0.2162, abs=1e-3)


def test_correction_of_a_garbled_reading_fails():
    with pytest.raises(ValueError):
        trim.corrected([float("nan")])


def test_curvature_fit_known_answer():
    temps = np.arange(0.0, 70.5, 0.5)
    errors = 2e-4 * temps * (temps - 70.0)
    assert trim.curvature_fit(temps, errors) == pytest.approx(2e-4)
    assert trim.curvature_fit(temps, -errors) == pytest.approx(-2e-4)


def test_curvature_fit_needs_finite_errors():
    with pytest.raises(ValueError):
        trim.curvature_fit([0.0, 35.0, 70.0], [0.0, float("nan"), 0.0])
    with pytest.raises(ValueError):
        trim.curvature_fit([0.0, 70.0], [0.0, 0.0])


def test_intercept_known_answer():
    temps = np.array([0.0, 35.0, 70.0])
    codes = np.round(8192 * 0.5 * (temps + 300.0) / 335.0)
    assert trim.intercept(temps, codes, 8192) == pytest.approx(300.0, abs=0.1)
    codes = np.round(1024 * 0.5 * (temps + 300.0) / 335.0)
    # a count of 1024 windows moves TI by about 3 C
    assert trim.intercept(temps, codes, 1024) == pytest.approx(300.0, abs=5.0)
    with pytest.raises(ValueError):
        trim.intercept(temps, codes, 128)
