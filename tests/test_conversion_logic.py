import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import conversion  # noqa: E402
import conversion_logic  # noqa: E402
from tools.decks import BenchError  # noqa: E402


def stretch(en_late_us=2.3, start_us=22.3, avg_a=1.5e-6, rail=1.79):
    return {"en_late_at": en_late_us * 1e-6, "gates_start_at": start_us * 1e-6, "gates_avg": avg_a, "rail_min": rail}


def test_logic_current_in_microamps():
    current, clocks = conversion_logic.logic_current(stretch(avg_a=1.5e-6))
    assert current == pytest.approx(1.5)
    assert clocks == pytest.approx(20.0)


@pytest.mark.parametrize("start_us", [16.3, 24.3, 1.3])
def test_logic_current_rejects_a_wrong_wake(start_us):
    with pytest.raises(BenchError):
        conversion_logic.logic_current(stretch(start_us=start_us))


@pytest.mark.parametrize("avg_a", [-1.5e-6, 0.0])
def test_logic_current_rejects_a_current_out_of_the_rail(avg_a):
    with pytest.raises(BenchError):
        conversion_logic.logic_current(stretch(avg_a=avg_a))


def test_logic_current_rejects_a_stretch_past_the_run():
    with pytest.raises(BenchError):
        conversion_logic.logic_current(stretch(en_late_us=9.0, start_us=29.0))


def test_gate_level_circuit_swaps_the_link_once(tmp_path):
    circuit = conversion_logic.gate_level_circuit(conversion.circuit_lines(conversion.CIRCUIT, tmp_path))
    logic = [index for index, line in enumerate(circuit) if line.lower().startswith("xlogic")]
    assert len(logic) == 1
    assert circuit[logic[0] + 1].rstrip().endswith("ctrl_gates")
    assert not any(line.rstrip().endswith("ctrl_link") for line in circuit)


@pytest.mark.parametrize("circuit", [
    ["xchip a b chip"],
    ["xlogic a b ctrl_link", "xother a b ctrl_link"],
    ["vsup a 0 1", "+ b ctrl_link"],
])
def test_gate_level_circuit_needs_one_logic_link(circuit):
    with pytest.raises(BenchError):
        conversion_logic.gate_level_circuit(circuit)


def test_stretch_deck_prints_its_figures_to_a_file():
    text = conversion_logic.stretch_deck("header.spice", "cells.spice", "kit.spice", ["xlogic a ctrl_gates"], 1.8)
    assert "set num_threads=1" in text and ".option trtol=1" in text
    assert f"print {' '.join(conversion_logic.STRETCH_FIGURES)} > {conversion_logic.FIGURES}" in text
    assert "meas tran en_late_at when v(en_late)=0.9 rise=1 td=1u" in text


@pytest.mark.parametrize("levels, length", [((1.8, 0.0), 1), ((0.0, 1.8), 2), ((0.0, 0.0), 0), ((1.8, 1.8), 3)])
def test_captured_length_reads_the_mode_register(levels, length):
    values = {"mode0_level": levels[0], "mode1_level": levels[1]}
    assert conversion_logic.captured_length(values, 1.8) == length


def test_captured_length_between_levels_fails():
    with pytest.raises(BenchError):
        conversion_logic.captured_length({"mode0_level": 0.9, "mode1_level": 0.0}, 1.8)
    with pytest.raises(KeyError):
        conversion_logic.captured_length({"mode0_level": 1.8}, 1.8)


def test_stretch_deck_reads_the_mode_register():
    deck = conversion_logic.stretch_deck("h.spice", "n.spice", "k.spice", ["xlogic a b ctrl_gates"], 1.8)
    for net in conversion_logic.MODE_NETS:
        assert f"v({net})" in deck
    assert "meas tran mode1_level find v(xlogic.xgates.mode.1) at=stretch_end" in deck
