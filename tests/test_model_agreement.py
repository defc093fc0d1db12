import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_agreement  # noqa: E402
from model_agreement import BenchError  # noqa: E402

VDD = 1.62
START_S = 21.5e-6
DONE_S = START_S + 128e-6


def pin_text(code, start=START_S, done=DONE_S, done_level=VDD, levels=None, skip=()):
    if levels is None:
        levels = [VDD - 0.01 if code >> bit & 1 else 0.003 for bit in range(10)]
    values = {"start_at": start, "done_at": done, "done_level": done_level}
    values |= {f"level{bit}": level for bit, level in enumerate(levels)}
    return "".join(f"{name:<20}= {value:.6e}\n" for name, value in values.items() if name not in skip)


def write_pins(folder, codes, **changes):
    for temp, code in codes.items():
        (folder / model_agreement.pins_name(temp)).write_text(pin_text(code, **changes))


# code from the pins

@pytest.mark.parametrize("code", [75, 840, 1, 512, 0, 1023])
def test_pins_give_their_code(tmp_path, code):
    path = tmp_path / "pins.txt"
    path.write_text(pin_text(code))
    assert model_agreement.read_pins(path, VDD) == code


def test_codes_of_every_temperature(tmp_path):
    write_pins(tmp_path, {0: 61, 35: 67, 70: 75})
    assert model_agreement.transistor_codes(tmp_path, VDD) == {0: 61, 35: 67, 70: 75}


def test_missing_temperature_fails(tmp_path):
    write_pins(tmp_path, {0: 61, 70: 75})
    with pytest.raises(BenchError):
        model_agreement.transistor_codes(tmp_path, VDD)


@pytest.mark.parametrize("text", [
    "",
    pin_text(67, skip=["level4"]),
    pin_text(67, skip=["done_at"]),
    pin_text(67, skip=["level3"]) + "level3 = abc\n",
    pin_text(67, skip=["level3"]) + "level3 = nan\n",
    pin_text(67, levels=[VDD] * 5 + [0.8] + [0.0] * 4),
    pin_text(67, done_level=0.2),
    pin_text(67, done=156e-6, start=28e-6),
    pin_text(67, done=DONE_S - 1e-6),
    pin_text(67, done=DONE_S + 1e-6),
])
def test_garbled_pins_fail(tmp_path, text):
    path = tmp_path / "pins.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_agreement.read_pins(path, VDD)


def test_absent_pins_fail(tmp_path):
    with pytest.raises(BenchError):
        model_agreement.read_pins(tmp_path / "absent.txt", VDD)


# largest difference

TRANSISTOR = {0: 61, 35: 67, 70: 75}


@pytest.mark.parametrize("model, error", [
    ({0: 62, 35: 64, 70: 76}, 3),
    ({0: 58, 35: 68, 70: 76}, 3),
    ({0: 61, 35: 67, 70: 80}, 5),
    ({0: 61, 35: 67, 70: 75}, 0),
])
def test_largest_difference_in_both_orders(model, error):
    assert model_agreement.largest_difference(TRANSISTOR, model) == error
    assert model_agreement.largest_difference(model, TRANSISTOR) == error


@pytest.mark.parametrize("model", [{0: 61, 35: 67}, {}, {0: 61, 35: 67, 71: 75}])
def test_missing_model_code_fails(model):
    with pytest.raises(BenchError):
        model_agreement.largest_difference(TRANSISTOR, model)
    with pytest.raises(BenchError):
        model_agreement.largest_difference(model, TRANSISTOR)


# deck and log

def test_log_errors_fail():
    model_agreement.check_log("Doing analysis at TEMP = 35.000000\nNote: Simulation executed\n", "run.log")
    for line in ["Instance: alogic   Message: d_cosim failed to load simulation binary /x.so.",
                 "Error: no such vector done_at", "doAnalyses: TRAN:  Timestep too small; time = 1e-05"]:
        with pytest.raises(BenchError):
            model_agreement.check_log(f"Circuit: x\n{line}\nNote: done\n", "run.log")


def write_conversion(folder, library):
    (folder / "benches").mkdir()
    (folder / "benches/link.spi").write_text(f'.include gates.spice\n.model logic d_cosim simulation="$ROOT/{library}"\n')
    (folder / "benches/chip.spi").write_text("xchip a b chip\n")
    deck = folder / "benches/conversion.sp"
    deck.write_text("conversion title\n.include link.spi\n.include chip.spi\nvsup vdda 0 {vdd}\n"
                    ".control\ntran 10n 156u\n.endc\n.end\n")
    return deck


def test_circuit_resolves_root(tmp_path):
    deck = write_conversion(tmp_path, "build/cosim/fervane_cosim.so")
    if not (ROOT / "build/cosim/fervane_cosim.so").is_file():
        pytest.fail("build/cosim/fervane_cosim.so is missing; run make cosim")
    circuit = model_agreement.circuit_lines(tmp_path, deck)
    assert circuit == [f".include {tmp_path / 'link.spi'}", f".include {tmp_path / 'benches/chip.spi'}",
                       "vsup vdda 0 {vdd}"]
    assert (tmp_path / "link.spi").read_text() == (f".include {tmp_path / 'benches/gates.spice'}\n"
                                                   f'.model logic d_cosim simulation="{ROOT}/build/cosim/fervane_cosim.so"\n')


def test_circuit_without_logic_library_fails(tmp_path):
    deck = write_conversion(tmp_path, "build/cosim/absent.so")
    with pytest.raises(BenchError):
        model_agreement.circuit_lines(tmp_path, deck)


def test_conversion_deck_reaches_the_logic_link(tmp_path):
    circuit = model_agreement.circuit_lines(tmp_path)
    includes = [line.split()[1] for line in circuit if line.startswith(".include")]
    assert all(Path(path).is_file() for path in includes)
    assert any(path.endswith("benches/fervane_chip.spi") for path in includes)
    assert "$ROOT" not in (tmp_path / "ctrl_link.spi").read_text()
    text = model_agreement.conversion_deck("header.spice", "cells.spice", "kit.spice", circuit, 70, 1.98)
    assert text.splitlines()[0].startswith("fervane model_agreement")
    assert "set num_threads=1" in text and "option temp=70" in text
    assert "meas tran done_at when v(done_pin)=0.99 rise=1" in text
