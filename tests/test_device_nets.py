import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_trim  # noqa: E402
import startup  # noqa: E402
import supply  # noqa: E402
from tools import decks  # noqa: E402
from tools.decks import BenchError, Found, Nets  # noqa: E402

SCHEMATICS = "".join((ROOT / f"cells/{cell}.spice").read_text()
                     for cell in ("ptat_mirror", "ctat_cell", "current_switch", "ptat_kick"))
EXTRACTED = (ROOT / "tests/cases/extracted_leaves.spice").read_text()
IX_EXTRACTED = "X4 vg ph1_b nx vdda sky130_fd_pr__pfet_01v8_lvt"
LVT = "sky130_fd_pr__pfet_01v8_lvt"


# finding devices by their nets

def test_switches_of_the_schematic_keep_their_vectors():
    assert decks.switch_currents(SCHEMATICS) == ("@m.xafe.xsw.xtxg.msky130_fd_pr__pfet_01v8_lvt[id]",
                                                 "@m.xafe.xsw.xtsd.msky130_fd_pr__nfet_01v8_lvt[id]")


def test_switches_of_an_extraction_found_by_their_nets():
    assert decks.switch_currents(EXTRACTED) == ("@m.xafe.xsw.x4.msky130_fd_pr__pfet_01v8_lvt[id]",
                                                "@m.xafe.xsw.x15.msky130_fd_pr__nfet_01v8_lvt[id]")


def test_the_switch_that_pulls_is_from_vg():
    assert decks.switch_currents(SCHEMATICS, pull=True)[2] == "@m.xafe.xsw.xtsg.msky130_fd_pr__nfet_01v8_lvt[id]"
    assert decks.switch_currents(EXTRACTED, pull=True) == ("@m.xafe.xsw.x4.msky130_fd_pr__pfet_01v8_lvt[id]",
                                                           "@m.xafe.xsw.x15.msky130_fd_pr__nfet_01v8_lvt[id]",
                                                           "@m.xafe.xsw.x14.msky130_fd_pr__nfet_01v8_lvt[id]")
    with pytest.raises(BenchError):
        decks.switch_currents(EXTRACTED.replace("X14 no phs vg", "X14 no phs dump"), pull=True)


def test_drain_and_source_either_way_round():
    assert decks.find_device(SCHEMATICS, decks.IX_SWITCH) == Found("xtxg", LVT, False)
    assert decks.find_device(EXTRACTED, decks.IX_SWITCH) == Found("x4", LVT, True)
    swapped = Nets("current_switch", LVT, gate="ph1_b", drain="vg", source="nx")
    assert decks.find_device(SCHEMATICS, swapped) == Found("xtxg", LVT, True)


def test_fingers_of_one_device_are_all_found():
    nets = Nets("current_switch", LVT, gate="vbpc", drain="nx", source="kx")
    assert decks.find_devices(EXTRACTED, nets) == [Found("x1", LVT, True), Found("x2", LVT, False)]
    with pytest.raises(BenchError):
        decks.find_device(EXTRACTED, nets)


def test_gate_net_is_not_taken_for_a_drain():
    with pytest.raises(BenchError):
        decks.find_device(SCHEMATICS, Nets("current_switch", LVT, gate="nx", drain="ph1_b", source="vg"))


@pytest.mark.parametrize("text", [
    EXTRACTED.replace(IX_EXTRACTED, "X4 vg ph1 nx vdda sky130_fd_pr__pfet_01v8_lvt"),
    EXTRACTED.replace(IX_EXTRACTED, "X4 vg ph1_b dump vdda sky130_fd_pr__pfet_01v8_lvt"),
    EXTRACTED.replace(IX_EXTRACTED, f"{IX_EXTRACTED} ad=0.29\nX17 nx ph1_b vg vdda sky130_fd_pr__pfet_01v8_lvt"),
    EXTRACTED.replace(IX_EXTRACTED, "X4 vg ph1_b nx vdda sky130_fd_pr__pfet_01v8"),
    EXTRACTED.replace(IX_EXTRACTED, "X4 vg ph1_b nx vdda sky130_fd_pr__nfet_01v8_lvt"),
    EXTRACTED.replace(".subckt current_switch", ".subckt current_switch_a"),
    EXTRACTED + EXTRACTED,
    EXTRACTED.replace(".ends current_switch", ""),
], ids=["absent", "other end", "twice", "regular pfet", "nfet", "no cell", "two cells", "no ends"])
def test_switch_absent_twice_or_of_another_model_fails(text):
    with pytest.raises(BenchError):
        decks.switch_currents(text)


def test_continuation_and_comments_of_a_schematic():
    text = (".subckt ptat_kick vbp kick kick_b afe_on_b vdda vssa\n* xmkn vbp kick top vssa sky130_fd_pr__nfet_01v8\n"
            "xmkn vbp kick\n+ top vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ switch\n.ends ptat_kick\n")
    assert decks.find_devices(text, startup.KICK[0]) == [Found("xmkn", "sky130_fd_pr__nfet_01v8", False)]


# deck files with fields

def test_fields_filled_and_checked(tmp_path):
    path = tmp_path / "run.spi"
    path.write_text("save {ix} v(a)\nlet ix = abs({ix})\n")
    assert decks.filled(path, {"ix": "@m.x1[id]"}) == "save @m.x1[id] v(a)\nlet ix = abs(@m.x1[id])\n"
    with pytest.raises(BenchError):
        decks.filled(path, {})
    with pytest.raises(BenchError):
        decks.filled(path, {"ix": "@m.x1[id]", "is": "@m.x2[id]"})


def test_supply_reads_ix_and_is_through_the_found_switches():
    control = decks.filled(supply.CONTROL, supply.fields(EXTRACTED))
    assert "save @m.xafe.xsw.x4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xafe.xsw.x15.msky130_fd_pr__nfet_01v8_lvt[id] " in control
    assert "  let ix = abs(@m.xafe.xsw.x4.msky130_fd_pr__pfet_01v8_lvt[id])\n" in control
    assert "  let is = abs(@m.xafe.xsw.x15.msky130_fd_pr__nfet_01v8_lvt[id])\n" in control
    assert "xtxg" not in control and "xtsd" not in control


def test_model_trim_reads_ix_and_is_through_the_found_switches():
    switches = {name: [f"x{index}"] for index, name in enumerate(model_trim.SWITCHES)}
    text = model_trim.deck("header.spice", "cells.spice", 1.8, switches, decks.switch_currents(EXTRACTED, pull=True))
    assert "let ix = abs(@m.xafe.xsw.x4.msky130_fd_pr__pfet_01v8_lvt[id])" in text
    assert "let is = abs(@m.xafe.xsw.x15.msky130_fd_pr__nfet_01v8_lvt[id])" in text
    assert "let is = abs(@m.xafe.xsw.x14.msky130_fd_pr__nfet_01v8_lvt[id])" in text
    assert "xtxg" not in text and "xtsd" not in text


def test_kick_path_of_the_schematic_and_of_an_extraction():
    fields, _ = startup.fields(SCHEMATICS)
    assert fields["kick_path"] == ("abs(@m.xafe.xbias.xkick.xmkn.msky130_fd_pr__nfet_01v8[id]) + "
                                   "abs(@m.xafe.xbias.xkick.xmkp.msky130_fd_pr__pfet_01v8[id]) + "
                                   "abs(@m.xafe.xbias.xkick.xmclr.msky130_fd_pr__nfet_01v8[id])")
    fields, _ = startup.fields(EXTRACTED)
    assert fields["kick_path"] == ("abs(@m.xafe.xbias.xkick.x1.msky130_fd_pr__nfet_01v8[id]) + "
                                   "abs(@m.xafe.xbias.xkick.x2.msky130_fd_pr__pfet_01v8[id]) + "
                                   "abs(@m.xafe.xbias.xkick.x3.msky130_fd_pr__nfet_01v8[id])")
    assert fields["kick_saved"] == ("@m.xafe.xbias.xkick.x1.msky130_fd_pr__nfet_01v8[id] "
                                    "@m.xafe.xbias.xkick.x2.msky130_fd_pr__pfet_01v8[id] "
                                    "@m.xafe.xbias.xkick.x3.msky130_fd_pr__nfet_01v8[id]")


@pytest.mark.parametrize("old, new", [
    ("X1 top kick vbp vssa sky130_fd_pr__nfet_01v8", "X1 top kick vbp vssa sky130_fd_pr__nfet_01v8_lvt"),
    ("X3 vssa afe_on_b top vssa", "X3 vssa afe_on vssa vssa"),
    ("X2 vbp kick_b top vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5\n",
     "X2 vbp kick_b top vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5\n"
     "X5 top kick_b vbp vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5\n"),
], ids=["wrong model", "absent", "twice"])
def test_kick_path_absent_twice_or_of_another_model_fails(old, new):
    assert old in EXTRACTED
    with pytest.raises(BenchError):
        startup.fields(EXTRACTED.replace(old, new))


def test_startup_control_has_every_field_filled():
    fields, _ = startup.fields(EXTRACTED)
    control = decks.filled(startup.CONTROL, fields)
    assert "{" not in control and "xmkn" not in control
    assert "meas tran vds_xctat_x19 avg @m.xafe.xctat.x19.msky130_fd_pr__pfet_01v8_lvt[vds] from=90u to=99.9u" in control


# cascodes

def test_cascodes_of_the_extracted_leaves():
    found = startup.cascodes(EXTRACTED)
    names = {}
    for cascode in found:
        names.setdefault(cascode.label, []).append((cascode.device.name, cascode.device.flipped))
    assert names == {
        "ptat_mirror xpc1": [("x3", False)], "ptat_mirror xpc2": [("x24", False)], "ptat_mirror xpce": [("x2", False)],
        "ctat_cell xkd": [("x19", True), ("x21", False)], "ctat_cell xko": [("x8", False), ("x9", True)],
        "current_switch xcx": [("x1", True), ("x2", False)], "current_switch xcy": [("x3", False)],
    }


def test_cascodes_of_the_schematics():
    found = startup.cascodes(SCHEMATICS)
    assert [(cascode.label.split()[1], cascode.device.name, cascode.device.flipped) for cascode in found] == [
        ("xpc1", "xpc1", False), ("xpc2", "xpc2", False), ("xpce", "xpce", False),
        ("xkd", "xkd", False), ("xko", "xko", False), ("xcx", "xcx", False), ("xcy", "xcy", False)]


def test_cascode_absent_fails():
    with pytest.raises(BenchError):
        startup.cascodes(EXTRACTED.replace("X24 vbp vbpc c2", "X24 vbp vbp c2"))


def cascode(name, flipped, path="xafe.xctat"):
    return startup.Cascode(f"ctat_cell {name}", path, Found(name, LVT, flipped))


def test_headroom_known_answer():
    found = [cascode("x8", False), cascode("x9", False)]
    values = {"vds_xctat_x8": 0.300, "vdsat_xctat_x8": 0.080, "vds_xctat_x9": 0.500, "vdsat_xctat_x9": 0.075}
    margin, worst = startup.headroom(found, values)
    assert margin == pytest.approx(220.0, abs=0.01)
    assert worst is found[0]


def test_headroom_of_a_flipped_device_is_turned_round():
    values = {"vds_xctat_x19": -0.300, "vdsat_xctat_x19": 0.080}
    assert startup.headroom([cascode("x19", True)], values)[0] == pytest.approx(220.0, abs=0.01)
    # the same vds on a device listed the right way round is a pmos out of saturation
    assert startup.headroom([cascode("x19", False)], values)[0] == pytest.approx(-380.0, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_headroom_picks_the_worst_in_any_order(order):
    devices = [cascode("x1", False), cascode("x2", True), cascode("x3", False)]
    values = {"vds_xctat_x1": 0.250, "vdsat_xctat_x1": 0.080, "vds_xctat_x2": -0.160, "vdsat_xctat_x2": 0.070,
              "vds_xctat_x3": 0.400, "vdsat_xctat_x3": 0.090}
    found = [devices[index] for index in order]
    margin, worst = startup.headroom(found, values)
    assert margin == pytest.approx(90.0, abs=0.01)
    assert worst.device.name == "x2"


@pytest.mark.parametrize("values", [
    {"vds_xctat_x8": 0.3},
    {"vds_xctat_x8": 0.3, "vdsat_xctat_x8": 0.0},
    {"vds_xctat_x8": 0.3, "vdsat_xctat_x8": -0.08},
])
def test_headroom_of_a_missing_or_garbled_figure_fails(values):
    with pytest.raises((BenchError, KeyError)):
        startup.headroom([cascode("x8", False)], values)
    with pytest.raises(BenchError):
        startup.headroom([], values)


# figures from the log

MEASURED = ("vds_xmirror_x3      =  2.148000e-01 from=  9.000000e-05 to=  9.990000e-05\n"
            "vdsat_xmirror_x3    =  8.404500e-02 from=  9.000000e-05 to=  9.990000e-05\n"
            "settle_us = 3.1278440000e+00\n")


def test_measures_with_their_window():
    names = ["vds_xmirror_x3", "vdsat_xmirror_x3"]
    assert decks.read_figures(MEASURED, names, "startup.log", windows=True) == {
        "vds_xmirror_x3": pytest.approx(0.2148), "vdsat_xmirror_x3": pytest.approx(0.084045)}
    with pytest.raises(BenchError):
        decks.read_figures(MEASURED, names, "startup.log")


@pytest.mark.parametrize("text", [MEASURED.replace("vdsat_xmirror_x3", "vdsat_xmirror_x2"),
                                  MEASURED.replace("8.404500e-02", "nan"),
                                  MEASURED + MEASURED.splitlines()[0] + "\n"])
def test_missing_or_garbled_measure_fails(text):
    with pytest.raises(BenchError):
        decks.read_figures(text, ["vds_xmirror_x3", "vdsat_xmirror_x3"], "startup.log", windows=True)


def test_printed_values_are_the_figure_lines():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 4390\n" + MEASURED
    assert decks.printed_values(log) == MEASURED.strip().splitlines()
