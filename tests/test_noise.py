import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from tools.decks import BenchError  # noqa: E402

TW = noise.WIDTH
FREQ = np.geomspace(1.0, 10e6, 141)
WHITE = 1e-24


def white(level=WHITE):
    return np.full_like(FREQ, level)


def write_spectrum(path, rows, header="frequency         onoise_spectrum"):
    path.write_text("\n".join([f" {header}", *rows]) + "\n")
    return path


# window weight

def test_window_weight_at_dc_the_first_null_and_the_first_tooth():
    windows = 64
    at_dc, null, tooth = noise.window_weight([0.0, 1 / (windows * noise.PERIOD), 1 / noise.PERIOD], windows)
    assert at_dc == pytest.approx((windows * TW) ** 2, rel=1e-12)
    assert null < 1e-12 * at_dc
    assert tooth == pytest.approx((windows * TW * 2 / math.pi) ** 2, rel=1e-9)


def test_window_weight_keeps_parseval():
    windows = 4
    grid = np.arange(0, 100e6, 1 / (windows * noise.PERIOD * 8))
    passed = np.trapezoid(noise.window_weight(grid, windows), grid)
    assert passed == pytest.approx(windows * TW / 2, rel=5e-3)


# charge of a conversion

@pytest.mark.parametrize("windows", [128, 1024, 8192])
def test_white_noise_gives_half_of_its_density_times_the_open_time(windows):
    variance = noise.charge_variance(FREQ, white(), windows)
    assert variance == pytest.approx(WHITE * windows * TW / 2, rel=5e-3)


@pytest.mark.parametrize("windows", [128, 8192])
def test_white_noise_cut_at_20_mhz_loses_the_tail_of_the_windows(windows):
    top = 20e6
    freq = np.append(np.geomspace(1.0, top, 147), top * 1.000001)
    density = np.append(np.full(147, WHITE), 0.0)
    # above top the windows pass windows / (2 pi^2 top) of their open time
    expected = WHITE * windows * TW / 2 * (1 - 1 / (math.pi ** 2 * top * TW))
    assert noise.charge_variance(freq, density, windows) == pytest.approx(expected, rel=2e-3)


def test_zero_spectrum_gives_zero():
    assert noise.charge_variance(FREQ, np.zeros_like(FREQ), 1024) == 0.0


def test_band_below_the_first_lobe_sees_the_whole_open_time():
    # flat to 10 Hz, held flat below 1 Hz, nothing above
    freq = np.concatenate([np.geomspace(1.0, 10.0, 21), np.geomspace(10.001, 10e6, 101)])
    density = np.where(freq <= 10.0, WHITE, 0.0)
    windows = 128
    assert noise.charge_variance(freq, density, windows) == pytest.approx(WHITE * 10 * (windows * TW) ** 2, rel=0.05)


def test_white_resolution_falls_as_one_over_root_windows():
    is_a, slope = 1e-6, 1.5e-3
    resolution = {windows: noise.resolution_c(noise.count_rms(noise.charge_variance(FREQ, white(), windows), is_a),
                                              windows, slope)
                  for windows in (128, 1024, 8192)}
    assert resolution[128] / resolution[8192] == pytest.approx(8.0, rel=0.01)
    assert resolution[1024] / resolution[8192] == pytest.approx(math.sqrt(8), rel=0.01)


def test_flicker_averages_less_than_white():
    flicker = WHITE * 1e4 / FREQ
    fast = noise.charge_variance(FREQ, flicker, 128) / 128 ** 2
    fine = noise.charge_variance(FREQ, flicker, 8192) / 8192 ** 2
    assert 1 < math.sqrt(fast / fine) < 8


def test_windows_with_bs_low_take_one_less_mu_and_with_bs_high_mu():
    mixed = noise.mixed_density(white(1.0), white(3.0), 0.25)
    assert np.allclose(mixed, 1.5)
    variance = noise.charge_variance(FREQ, noise.mixed_density(white(WHITE), white(3 * WHITE), 0.25), 1024)
    assert variance == pytest.approx(1.5 * WHITE * 1024 * TW / 2, rel=5e-3)


def test_density_outside_zero_to_one_raises():
    with pytest.raises(BenchError):
        noise.mixed_density(white(), white(), 1.2)
    with pytest.raises(BenchError):
        noise.flicker_density(white(), white(), 0.0)


# flicker held across windows

def test_flicker_alike_in_both_states_counts_once():
    flicker = WHITE * 1e4 / FREQ
    assert np.allclose(noise.flicker_density(flicker, flicker, 0.3), flicker, rtol=1e-12)


def test_flicker_of_the_high_state_alone_takes_mu_squared():
    flicker = WHITE * 1e4 / FREQ
    assert np.allclose(noise.flicker_density(np.zeros_like(FREQ), flicker, 0.3), 0.09 * flicker, rtol=1e-12)


def test_flicker_of_two_devices_adds_device_by_device():
    low = np.array([white(4.0), white(0.0)])
    high = np.array([white(4.0), white(9.0)])
    # (0.5 * 2 + 0.5 * 2)^2 + (0.5 * 3)^2
    assert np.allclose(noise.flicker_density(low, high, 0.5), 4.0 + 2.25)


# chop at mid-conversion

def test_chopped_weight_passes_no_dc():
    assert noise.chopped_weight([0.0], 1024)[0] == 0.0


def test_chopped_weight_at_the_first_null_of_the_whole_conversion():
    windows = 64
    null = 1 / (windows * noise.PERIOD)
    half = noise.window_weight([null], windows // 2)[0]
    assert noise.chopped_weight([null], windows)[0] == pytest.approx(4 * half, rel=1e-9)


@pytest.mark.parametrize("windows", [128, 1024, 8192])
def test_chopped_white_noise_matches_unchopped(windows):
    chopped = noise.charge_variance(FREQ, white(), windows, chopped=True)
    assert chopped == pytest.approx(noise.charge_variance(FREQ, white(), windows), rel=5e-3)
    assert chopped == pytest.approx(WHITE * windows * TW / 2, rel=5e-3)


@pytest.mark.parametrize("windows", [128, 8192])
def test_chopped_flicker_gives_ln_2_of_the_conversion_charge(windows):
    # the integral of sin^4(u) / u^3 from 0 to infinity is ln 2
    level = WHITE * 1e4
    variance = noise.charge_variance(FREQ, level / FREQ, windows, chopped=True)
    assert variance == pytest.approx(level * (windows * TW) ** 2 * math.log(2), rel=1e-2)
    assert variance < noise.charge_variance(FREQ, level / FREQ, windows)


def test_odd_window_count_has_no_middle():
    with pytest.raises(BenchError):
        noise.chopped_weight([1e3], 127)


@pytest.mark.parametrize("freq, density", [
    (FREQ, np.where(FREQ > 1e3, np.nan, WHITE)),
    (FREQ[::-1], white()),
    (FREQ, -white()),
    (FREQ[:1], white()[:1]),
])
def test_unusable_spectrum_raises(freq, density):
    with pytest.raises(BenchError):
        noise.charge_variance(freq, density, 128)


# loop figures

def test_loop_currents_from_the_current_into_vg():
    ix, is_, mu = noise.loop_currents(0.5e-6, -0.3e-6)
    assert ix == pytest.approx(0.5e-6)
    assert is_ == pytest.approx(0.8e-6)
    assert mu == pytest.approx(0.625)


@pytest.mark.parametrize("low, high", [(0.5e-6, 0.3e-6), (-0.5e-6, -1.3e-6)])
def test_wrong_sign_of_a_state_raises(low, high):
    with pytest.raises(BenchError):
        noise.loop_currents(low, high)


def test_one_is_window_of_charge_is_one_count():
    is_a = 1e-6
    assert noise.count_rms((is_a * TW) ** 2, is_a) == pytest.approx(1.0)


def test_one_integrator_step_is_one_count_and_is_not_averaged():
    is_a = 1e-6
    step = is_a * TW / noise.CINT
    assert noise.comparator_counts(step, is_a) == pytest.approx(1.0)
    assert noise.resolution_c(1.0, 1024, 1.5e-3) == pytest.approx(1 / 1024 / 1.5e-3)


def test_falling_slope_raises():
    with pytest.raises(BenchError):
        noise.resolution_c(1.0, 1024, -1.5e-3)


def test_comparator_estimate_is_four_kt_over_c():
    capacitance = 4 * noise.BOLTZMANN * 300 / 1e-6
    assert noise.comparator_sigma(300, capacitance) == pytest.approx(1e-3)


def test_resistor_at_four_kt_r_gives_one():
    assert noise.noise_ratio(4 * noise.BOLTZMANN * 300 * 32e3, 32e3, 300) == pytest.approx(1.0)


# files

def test_spectrum_file_is_read_and_squared(tmp_path):
    path = write_spectrum(tmp_path / "noise_low.dat", [" 1.0e+00  2.0e-12 ", " 1.0e+01  1.0e-12 "])
    freq, density = noise.read_spectrum(path, 2)
    assert np.allclose(freq, [1.0, 10.0])
    assert np.allclose(density, [4e-24, 1e-24])


def test_missing_noise_output_raises(tmp_path):
    with pytest.raises(BenchError):
        noise.read_spectrum(tmp_path / "noise_low.dat")


@pytest.mark.parametrize("rows, header", [
    ([" 1.0e+00  nan", " 1.0e+01  1.0e-12"], "frequency onoise_spectrum"),
    ([" 1.0e+00  2.0e-12", " 1.0e+01  1.0e-12 *"], "frequency onoise_spectrum"),
    ([" 1.0e+00  2.0e-12", " 1.0e+01"], "frequency onoise_spectrum"),
    ([" 1.0e+00  2.0e-12", " 1.0e+01  1.0e-12"], "frequency onoise_total"),
    ([], "frequency onoise_spectrum"),
])
def test_garbled_noise_output_raises(tmp_path, rows, header):
    path = write_spectrum(tmp_path / "noise_low.dat", rows, header)
    with pytest.raises(BenchError):
        noise.read_spectrum(path)


def test_wrong_row_count_raises(tmp_path):
    path = write_spectrum(tmp_path / "noise_low.dat", [" 1.0e+00  2.0e-12 "])
    with pytest.raises(BenchError):
        noise.read_spectrum(path, 161)


# split of vg

def test_split_of_vg_changes_the_switch_line_alone():
    parent = (ROOT / "cells/fervane_afe.spice").read_text()
    copy = noise.sensed_copy(parent).splitlines()
    assert "estimate" in copy[0]
    switch = [line for line in copy if line.startswith("xsw ")]
    assert len(switch) == 1 and switch[0].split()[1] == "vg_sense"
    assert [line for line in copy if line.startswith("xint ")][0].split()[1:3] == ["vg", "vg"]
    ends = next(index for index, line in enumerate(copy) if line.startswith(".ends"))
    assert copy[ends - 2:ends] == ["vsense vg_sense vg dc 0", "hsense isense 0 vsense 1"]


@pytest.mark.parametrize("body", [
    "xint vg vg vint vcm int_rst int_rst_b vbn vdda vssa integrator",
    "xsw vg dump ic a b c d e f g h i j k current_switch\nxsw vg dump ic a b c d e f g h i j k current_switch",
])
def test_split_of_vg_matching_no_line_or_two_raises(body):
    with pytest.raises(BenchError):
        noise.sensed_copy(f".subckt fervane_afe a b\n{body}\n.ends fervane_afe\n")


# chopped devices

CHOPPED_LEAVES = """.subckt current_switch vg dump ic kx ky vbpc vbnc ph1 ph1_b phs phs_b chop chop_b vdda vssa
X0 ha ic vssa vssa sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X1 vssa ic ha vssa sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X2 hb ic vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8
X3 ha vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8
X4 kd chop_b ha vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 ic vbnc kd vssa sky130_fd_pr__nfet_01v8 w=2 l=1
.ends current_switch
.subckt ctat_cell ic vcg md mg g vbp vbpc afe_on chop chop_b vdda vssa
X0 ha vcg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X1 vdda vcg hb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X2 ha vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8
X3 ha chop k1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends ctat_cell
"""
LEAF_PATHS = {"current_switch": "xafe.xsw", "ctat_cell": "xafe.xctat"}


def test_chopped_devices_are_the_active_halves_alone():
    assert noise.chopped_devices(CHOPPED_LEAVES, LEAF_PATHS) == {
        "onoise.m.xafe.xsw.x0.msky130_fd_pr__nfet_01v8",
        "onoise.m.xafe.xsw.x1.msky130_fd_pr__nfet_01v8",
        "onoise.m.xafe.xsw.x2.msky130_fd_pr__nfet_01v8",
        "onoise.m.xafe.xctat.x0.msky130_fd_pr__pfet_01v8_lvt",
        "onoise.m.xafe.xctat.x1.msky130_fd_pr__pfet_01v8_lvt",
    }


@pytest.mark.parametrize("old, new", [
    ("X2 hb ic vssa vssa", "X2 hb vssa vssa vssa"),
    ("X1 vdda vcg hb vdda", "X1 vdda vcg hc vdda"),
    (".subckt ctat_cell", ".subckt ctat_cell_other"),
])
def test_a_missing_half_raises(old, new):
    with pytest.raises(BenchError):
        noise.chopped_devices(CHOPPED_LEAVES.replace(old, new), LEAF_PATHS)


def test_chopped_devices_of_the_schematic_leaves():
    afe = (ROOT / "cells/fervane_afe.spice").read_text()
    paths = noise.leaf_paths(afe)
    assert paths == LEAF_PATHS
    leaves = (ROOT / "cells/current_switch.spice").read_text() + (ROOT / "cells/ctat_cell.spice").read_text()
    assert noise.chopped_devices(leaves, paths) == {
        "onoise.m.xafe.xsw.xna.msky130_fd_pr__nfet_01v8",
        "onoise.m.xafe.xsw.xnb.msky130_fd_pr__nfet_01v8",
        "onoise.m.xafe.xctat.xha.msky130_fd_pr__pfet_01v8_lvt",
        "onoise.m.xafe.xctat.xhb.msky130_fd_pr__pfet_01v8_lvt",
    }


# generators of a noise plot

MOSFET = "onoise.m.x1.msky130_fd_pr__nfet_01v8"
GENERATORS = {
    "frequency": [1.0, 10.0],
    "inoise_spectrum": [1e-6, 1e-6],
    MOSFET: [5e-12, 5e-12],
    f"{MOSFET}.1overf": [3e-12, 0.0],
    f"{MOSFET}.id": [4e-12, 5e-12],
    "onoise_r1": [12e-12, 12e-12],
    "onoise_r1_1overf": [0.0, 0.0],
    "onoise_r1_thermal": [12e-12, 12e-12],
    "onoise_spectrum": [13e-12, 13e-12],
}


def write_generators(path, vectors=GENERATORS, replace=None):
    names = list(vectors)
    rows = [" ".join(f"{value:.9e}" for value in [vectors["frequency"][row], *(vectors[name][row] for name in names)])
            for row in range(2)]
    if replace:
        rows[1] = rows[1].replace(*replace)
    return write_spectrum(path, rows, " ".join(["frequency", *names]))


def test_generators_are_read_by_device_and_squared(tmp_path):
    freq, densities = noise.read_generators(write_generators(tmp_path / "noise_low.dat"), 2)
    assert np.allclose(freq, [1.0, 10.0])
    assert set(densities) == {(MOSFET, "1overf"), (MOSFET, "id"), ("onoise_r1", "1overf"), ("onoise_r1", "thermal")}
    assert np.allclose(densities[(MOSFET, "1overf")], [9e-24, 0.0])
    assert np.allclose(densities[("onoise_r1", "thermal")], [144e-24, 144e-24])


@pytest.mark.parametrize("left_out", [f"{MOSFET}.id", "onoise_r1_thermal", "onoise_spectrum"])
def test_a_missing_generator_raises(tmp_path, left_out):
    vectors = {name: values for name, values in GENERATORS.items() if name != left_out}
    with pytest.raises(BenchError):
        noise.read_generators(write_generators(tmp_path / "noise_low.dat", vectors), 2)


def test_a_missing_device_raises(tmp_path):
    vectors = {name: values for name, values in GENERATORS.items() if not name.startswith("onoise_r1")}
    with pytest.raises(BenchError):
        noise.read_generators(write_generators(tmp_path / "noise_low.dat", vectors), 2)


@pytest.mark.parametrize("replace", [("5.000000000e-12", "nan"), ("5.000000000e-12", "5.0e-12x"),
                                     ("1.300000000e-11", "")])
def test_a_garbled_generator_raises(tmp_path, replace):
    with pytest.raises(BenchError):
        noise.read_generators(write_generators(tmp_path / "noise_low.dat", replace=replace), 2)


def test_a_stray_vector_raises(tmp_path):
    vectors = {**GENERATORS, "onoise_stray": [0.0, 0.0]}
    with pytest.raises(BenchError):
        noise.read_generators(write_generators(tmp_path / "noise_low.dat", vectors), 2)


def test_parts_split_white_still_and_chopped_flicker():
    low = {("m1", "id"): white(1.0), ("m1", "1overf"): white(4.0), ("m2", "1overf"): white(0.0)}
    high = {("m1", "id"): white(3.0), ("m1", "1overf"): white(4.0), ("m2", "1overf"): white(9.0)}
    parts = noise.noise_parts(low, high, 0.25, {"m2"})
    assert np.allclose(parts["white"], 1.5)
    assert np.allclose(parts["flicker"], 4.0)
    assert np.allclose(parts["chopped"], 0.25 ** 2 * 9.0)


def test_a_chopped_device_without_flicker_raises():
    low = {("m1", "id"): white(1.0), ("m1", "1overf"): white(4.0)}
    with pytest.raises(BenchError):
        noise.noise_parts(low, dict(low), 0.25, {"m2"})


# netlist readings

STRONGARM = """.subckt strongarm inp inn clkc outp vdda vssa
x1 dinp inp tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5
{capacitors}
.ends strongarm
"""


def test_integration_node_takes_the_lighter_wire_sum():
    capacitors = "cw0 dinp vdda 2f\ncw1 dinp vssa 1.5e-15\ncw2 dinn vdda 3f\ncw3 dinn dinp 0.5f"
    assert noise.integration_capacitance(STRONGARM.format(capacitors=capacitors)) == pytest.approx(3.5e-15)


def test_schematic_comparator_has_no_wire_capacitance():
    assert noise.integration_capacitance(STRONGARM.format(capacitors="")) is None


def test_wire_capacitors_off_the_integration_nodes_raise():
    with pytest.raises(BenchError):
        noise.integration_capacitance(STRONGARM.format(capacitors="cw0 latp vdda 2f"))


def test_resistor_unit_of_res_array():
    assert noise.resistor_unit((ROOT / "cells/res_array.spice").read_text()) == (0.69, 66.7)


def test_two_resistor_sizes_raise():
    text = (".subckt res_array ns2 g vssa\nxp1 ns2 p1 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7\n"
            "xp2 p1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=66.7\n.ends res_array\n")
    with pytest.raises(BenchError):
        noise.resistor_unit(text)


def test_corner_temperature_from_the_header():
    assert noise.corner_temperature("* tt\n.temp 27\n.param vdd=1.8\n", "27") == 27.0
    with pytest.raises(BenchError):
        noise.corner_temperature("* tt\n.temp 27\n", "70")
    with pytest.raises(BenchError):
        noise.corner_temperature("* tt\n.param vdd=1.8\n")


# ngspice

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_resistor_noise_through_ngspice(tmp_path):
    deck = tmp_path / "resistor.sp"
    deck.write_text("resistor noise for the noise estimate's reader\nir 0 a dc 1u ac 1\nr1 a 0 32k\n.temp 27\n"
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption sparse\n"
                    "noise v(a) ir dec 5 1k 100k\nsetplot noise1\nwrdata resistor.dat onoise_spectrum\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=30)
    freq, density = noise.read_spectrum(tmp_path / "resistor.dat", 11)
    assert freq[0] == pytest.approx(1e3)
    assert noise.noise_ratio(float(density[0]), 32e3, 300.15) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_generators_through_ngspice(tmp_path):
    deck = tmp_path / "generators.sp"
    deck.write_text("generators for the noise estimate's reader\nir 0 a dc 1u ac 1\nr1 a 0 32k\nr2 a 0 32k\n"
                    ".temp 27\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption sparse\n"
                    "noise v(a) ir dec 5 1k 100k 1\nsetplot noise1\nwrdata generators.dat all\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=30)
    _, densities = noise.read_generators(tmp_path / "generators.dat", 11)
    assert set(densities) == {(f"onoise_{name}", kind) for name in ("r1", "r2") for kind in ("1overf", "thermal")}
    # each resistor's own 4kTR reaches a through the two in parallel, a quarter of it
    ratio = noise.noise_ratio(float(densities[("onoise_r1", "thermal")][0]), 32e3 / 4, 300.15)
    assert ratio == pytest.approx(1.0, rel=1e-3)
