#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_agreement  # noqa: E402
from model_trim import BenchError, read_figures  # noqa: E402

CONVERSION_DECK = ROOT / "benches/conversion.sp"
LINK = re.compile(r"\bctrl_link\s*$")

# the stretch: en, wake and reset, then the first quarter of a 128-clock conversion
STRETCH_TEMP_C = 70
STRETCH_WINDOWS = 32
STOP_US = 58
CLOCK_US = 1.0
WAKE_CLOCKS = 20
EN_EDGE_US = 1
CONVERSION_MS = 1.02
STRETCH_FIGURES = ["en_late_at", "gates_start_at", "gates_avg", "gates_wake_avg", "rail_min"]


def gate_level_circuit(work):
    """The conversion deck's circuit with the standard-cell logic in place of the d_cosim link."""
    circuit = model_agreement.circuit_lines(work, CONVERSION_DECK)
    swapped = []
    for index, line in enumerate(circuit):
        if LINK.search(line):
            opening = index
            while opening > 0 and circuit[opening].startswith("+"):
                opening -= 1
            if not circuit[opening].lower().startswith("xlogic"):
                raise BenchError("the ctrl_link line of the conversion deck is not part of xlogic")
            swapped.append(index)
            circuit[index] = LINK.sub("ctrl_gates", line)
    if len(swapped) != 1:
        raise BenchError(f"the conversion deck instantiates ctrl_link {len(swapped)} times, not once")
    return circuit


def stretch_deck(header, netlist, kit_cells, circuit, vdd):
    half = f"{vdd / 2:g}"
    lines = [
        f"fervane logic's own current over {STRETCH_WINDOWS} windows of a conversion at {STRETCH_TEMP_C} C, standard cells",
        f".include {header}",
        f".include {netlist}",
        f".include {kit_cells}",
        "* the flip-flops lose edges at the default trtol of 7",
        ".option trtol=1",
        *circuit,
        "",
        ".control",
        "set num_threads=1",
        "save v(en_late) v(cmp_en) v(vddl) i(v.xlogic.vgates)",
        f"option temp={STRETCH_TEMP_C}",
        f"tran 10n {STOP_US}u",
        "* en_late can cross half the rail for a few ns during the supply ramp, with en low",
        f"meas tran en_late_at when v(en_late)={half} rise=1 td={EN_EDGE_US}u",
        f"meas tran gates_start_at when v(cmp_en)={half} rise=1",
        f"let stretch_end = gates_start_at + {STRETCH_WINDOWS * CLOCK_US}u",
        "meas tran gates_avg avg i(v.xlogic.vgates) from=gates_start_at to=stretch_end",
        "meas tran rail_min min v(vddl) from=gates_start_at to=stretch_end",
        f"meas tran gates_wake_avg avg i(v.xlogic.vgates) from={EN_EDGE_US}u to=gates_start_at",
        f"print {' '.join(STRETCH_FIGURES)} > stretch.txt",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def deck_header(run_deck):
    """Models, corner and parameters of the deck's own run, the lines ahead of its cell netlists."""
    if not run_deck.is_file():
        raise BenchError(f"{run_deck.name} is missing")
    lines = run_deck.read_text().splitlines()
    for index, line in enumerate(lines):
        if re.fullmatch(r"(?i)\.include\s+cells\.spice\s*", line.strip()):
            if index < 2:
                break
            return "\n".join(lines[1:index]) + "\n"
    raise BenchError(f"{run_deck.name} has no models ahead of its cell netlists")


def logic_current(stretch):
    """Average current of the logic's gates over the stretch, in uA, after checking its wake."""
    clocks = (stretch["gates_start_at"] - stretch["en_late_at"]) / (CLOCK_US * 1e-6)
    if not WAKE_CLOCKS - 1 <= clocks <= WAKE_CLOCKS + 1:
        raise BenchError(f"the gate-level logic started converting {clocks:.2f} clocks after en_late, "
                         f"not {WAKE_CLOCKS}")
    if stretch["gates_start_at"] + STRETCH_WINDOWS * CLOCK_US * 1e-6 > STOP_US * 1e-6:
        raise BenchError("the stretch ends after the transient")
    current_ua = stretch["gates_avg"] * 1e6
    if not current_ua > 0:
        raise BenchError(f"the logic's gates draw {current_ua:.4g} uA, which cannot be")
    return current_ua, clocks


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ""))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not work.is_dir() or not netlist or "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # A deck's post finds no header file, so the stretch takes the models from the deck's own run.
    header = work / "stretch_header.spice"
    header.write_text(deck_header(work / "run.sp"))

    run_log = work / "run.log"
    if not run_log.is_file():
        raise BenchError("the conversion deck left no run.log")
    deck = read_figures(run_log.read_text(), ["frontend_ua", "wake_ua", "wake_us"], "run.log")

    # the deck's netlists hold only the kit cells that it instantiates itself
    kit_cells = Path(os.environ.get("PDK_ROOT", "")) / model_agreement.KIT_CELLS
    if not kit_cells.is_file():
        raise BenchError(f"{kit_cells} is missing")
    (work / "stretch.sp").write_text(stretch_deck(header, netlist, kit_cells, gate_level_circuit(work), vdd))
    (work / "stretch.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "stretch.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "stretch.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see stretch.log")
    model_agreement.check_log(log, "stretch.log")
    figures = work / "stretch.txt"
    if not figures.is_file():
        raise BenchError("stretch.txt was not written")
    stretch = read_figures(figures.read_text(), STRETCH_FIGURES, "stretch.txt")
    logic_ua, clocks = logic_current(stretch)

    idd_ua = deck["frontend_ua"] + logic_ua
    energy_nj = idd_ua * vdd * CONVERSION_MS
    wake_nj = (deck["wake_ua"] + stretch["gates_wake_avg"] * 1e6) * vdd * deck["wake_us"] * 1e-3
    print(f"gates_wake_clocks = {clocks:.2f}")
    print(f"logic_rail_drop_mv = {(vdd - stretch['rail_min']) * 1e3:.2f}")
    print(f"logic_uA = {logic_ua:.4f}")
    print(f"idd_uA = {idd_ua:.4f}")
    print(f"energy_nJ = {energy_nj:.4f}")
    print(f"energy_wake_nJ = {energy_nj + wake_nj:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"conversion_logic: {error}", file=sys.stderr)
        sys.exit(1)
