import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import conversion_logic  # noqa: E402
from conversion_logic import BenchError  # noqa: E402


def stretch(en_late_us=2.3, start_us=22.3, avg_a=1.5e-6, rail=1.79):
    return {"en_late_at": en_late_us * 1e-6, "gates_start_at": start_us * 1e-6, "gates_avg": avg_a, "rail_min": rail}


def test_figures_known_answer():
    text = "frontend_ua = 6.9700960000e+00\nvint_min = -1.2e-01\n"
    assert conversion_logic.read_figures(text, ["frontend_ua"], "run.log") == {"frontend_ua": pytest.approx(6.970096)}


@pytest.mark.parametrize("text", ["", "frontend_ua = x\n", "frontend_ua = 1\nfrontend_ua = 2\n", "frontend_ua = nan\n"])
def test_figures_reject_missing_and_garbled(text):
    with pytest.raises(BenchError):
        conversion_logic.read_figures(text, ["frontend_ua"], "run.log")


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


def test_header_is_the_part_ahead_of_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.include models.spice\n.param vdd=1.8\n.include cells.spice\nxdut a b cell\n")
    assert conversion_logic.deck_header(deck) == ".include models.spice\n.param vdd=1.8\n"


@pytest.mark.parametrize("text", ["* run\n.include models.spice\n", "* run\n.include cells.spice\n"])
def test_header_rejects_a_deck_without_models(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(BenchError):
        conversion_logic.deck_header(deck)


def test_header_rejects_a_missing_deck(tmp_path):
    with pytest.raises(BenchError):
        conversion_logic.deck_header(tmp_path / "run.sp")


def test_gate_level_circuit_swaps_the_link_once(tmp_path):
    circuit = conversion_logic.gate_level_circuit(tmp_path)
    logic = [index for index, line in enumerate(circuit) if line.lower().startswith("xlogic")]
    assert len(logic) == 1
    assert circuit[logic[0] + 1].rstrip().endswith("ctrl_gates")
    assert not any(line.rstrip().endswith("ctrl_link") for line in circuit)
