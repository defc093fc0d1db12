import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import decks  # noqa: E402
from tools.decks import BenchError  # noqa: E402


# printed figures

def test_figures_known_answer():
    text = "frontend_ua = 6.9700960000e+00\nvint_min = -1.2e-01\nstart_at            =  2.150000e-05\n"
    figures = decks.read_figures(text, ["frontend_ua", "vint_min", "start_at"], "run.log")
    assert figures == {"frontend_ua": pytest.approx(6.970096), "vint_min": pytest.approx(-0.12),
                       "start_at": pytest.approx(21.5e-6)}


@pytest.mark.parametrize("text", ["", "frontend_ua = x\n", "frontend_ua = 1\nfrontend_ua = 2\n",
                                  "frontend_ua = nan\n", "frontend_ua = inf\n", "frontend = 1\n"])
def test_figures_reject_missing_and_garbled(text):
    with pytest.raises(BenchError):
        decks.read_figures(text, ["frontend_ua"], "run.log")


# log

def test_clean_log_passes():
    decks.check_log("Doing analysis at TEMP = 35.000000\nNote: Simulation executed\n", "run.log")


@pytest.mark.parametrize("line", [
    "Instance: alogic   Message: d_cosim failed to load simulation binary /x.so.",
    "Error: no such vector done_at",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
    "Error: unable to open file x.spi",
    "Warning from checkvalid: vector late is not available or has zero length.",
])
def test_log_errors_fail(line):
    with pytest.raises(BenchError):
        decks.check_log(f"Circuit: x\n{line}\nNote: done\n", "run.log")


# circuit includes

def write_circuit(folder, library):
    (folder / "benches").mkdir()
    (folder / "benches/link.spi").write_text(f'.include gates.spice\n.model logic d_cosim simulation="$ROOT/{library}"\n')
    (folder / "benches/chip.spi").write_text("xchip a b chip\n")
    circuit = folder / "benches/circuit.spi"
    circuit.write_text(".include link.spi\n.include chip.spi\nvsup vdda 0 {vdd}\n")
    return circuit


def test_circuit_resolves_root(tmp_path):
    if not (ROOT / "build/cosim/fervane_cosim.so").is_file():
        pytest.fail("build/cosim/fervane_cosim.so is missing; run make cosim")
    circuit = write_circuit(tmp_path, "build/cosim/fervane_cosim.so")
    lines = decks.circuit_lines(circuit, tmp_path)
    assert lines == [f".include {tmp_path / 'link.spi'}", f".include {tmp_path / 'benches/chip.spi'}",
                     "vsup vdda 0 {vdd}"]
    assert (tmp_path / "link.spi").read_text() == (f".include {tmp_path / 'benches/gates.spice'}\n"
                                                   f'.model logic d_cosim simulation="{ROOT}/build/cosim/fervane_cosim.so"\n')


def test_circuit_without_logic_library_fails(tmp_path):
    circuit = write_circuit(tmp_path, "build/cosim/absent.so")
    with pytest.raises(BenchError):
        decks.circuit_lines(circuit, tmp_path)


def test_circuit_with_a_missing_include_fails(tmp_path):
    circuit = tmp_path / "circuit.spi"
    circuit.write_text(".include absent.spi\n")
    with pytest.raises(BenchError):
        decks.circuit_lines(circuit, tmp_path)


@pytest.mark.parametrize("text", ["vsup a 0 1\n.control\nop\n.endc\n", "vsup a 0 1\n.end\n"])
def test_a_whole_deck_is_no_circuit_include(tmp_path, text):
    circuit = tmp_path / "circuit.spi"
    circuit.write_text(text)
    with pytest.raises(BenchError):
        decks.circuit_lines(circuit, tmp_path)


# ngspice

def test_run_ngspice_keeps_its_log(tmp_path):
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nset num_threads=1\nop\n"
                                         "print v(b)\n.endc\n.end\n")
    log = decks.run_ngspice(tmp_path, "divider")
    assert (tmp_path / "divider.log").read_text() == log
    assert "7.500000e-01" in log


@pytest.mark.parametrize("body", ["print v(nothere)", "tran 1n 1u\nmeas tran late when v(a)=5 rise=1\nprint late"])
def test_run_ngspice_fails_on_a_missing_vector(tmp_path, body):
    (tmp_path / "broken.sp").write_text(f"broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n")
    with pytest.raises(BenchError):
        decks.run_ngspice(tmp_path, "broken")


def test_run_ngspice_lowers_the_priority_it_is_given(tmp_path, monkeypatch):
    # a stand-in ngspice on PATH that prints its own niceness
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\necho niceness = $(nice)\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}:{os.environ['PATH']}")
    (tmp_path / "deck.sp").write_text("deck\n.end\n")
    base = os.nice(0)
    assert f"niceness = {base}" in decks.run_ngspice(tmp_path, "deck")
    assert f"niceness = {base + decks.BESIDE_LONGEST}" in decks.run_ngspice(tmp_path, "deck", decks.BESIDE_LONGEST)
    with pytest.raises(BenchError):
        decks.run_ngspice(tmp_path, "deck", -5)


def test_run_ngspice_fails_without_a_deck(tmp_path):
    with pytest.raises(BenchError):
        decks.run_ngspice(tmp_path, "absent")


def test_held_front_end_wires_every_port_of_fervane_afe():
    lines = decks.held_front_end()
    text = (ROOT / "cells/fervane_afe.spice").read_text()
    ports = re.search(r"(?m)^\.subckt fervane_afe (.*)$", text)[1].split()
    first = next(index for index, line in enumerate(lines) if line.startswith("xafe "))
    nodes = lines[first].split()[1:] + lines[first + 1].lstrip("+").split()[:-1]
    assert len(nodes) == len(ports)
    assert dict(zip(ports, nodes))["int_rst_l"] == "int_rst_l"
    assert "vsup vdda 0 dc {vdd} ac 1" in decks.held_front_end("dc {vdd} ac 1")
