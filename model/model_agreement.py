#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_trim  # noqa: E402
from model_trim import BenchError  # noqa: E402

ROOT = model_trim.ROOT
CONVERSION_DECK = ROOT / "benches/conversion.sp"
# ctrl_link buffers the logic's nets with kit cells. $SIGNOFF_NETLIST holds only the
# bench's leaf blocks, so the deck includes the kit's cell netlists itself.
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TEMPS_C = (0, 35, 70)
CONVERT_CLOCKS = 128
CLOCK_US = 1.0
STOP_US = 156
READ_US = 155
BITS = 10
LEVELS = [f"level{bit}" for bit in range(BITS)]
PIN_FIGURES = ["start_at", "done_at", "done_level", *LEVELS]
LOW = 0.2
HIGH = 0.8

# one ngspice process a temperature, one thread each
PARALLEL_RUNS = 3

ROOT_VARIABLE = re.compile(r"\$ROOT\b|\$\{ROOT\}")
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|failed to load|cannot open|mismatched|timestep too small|"
                        r"simulation\(s\) aborted|no such vector|unable to open|is not a valid .* line|"
                        r"^undefined parameter|too (few|many) parameters for subcircuit", re.I | re.M)


def resolved_include(path, work):
    """The file itself, or a copy in work with $ROOT replaced, since ngspice leaves $ROOT as it is."""
    text = path.read_text()
    if not ROOT_VARIABLE.search(text):
        return path.resolve()
    text = ROOT_VARIABLE.sub(str(ROOT), text)
    text = re.sub(r"""(?im)^(\s*\.include\s+['"]?)(?![/'"])(\S)""", lambda match: f"{match[1]}{path.parent}/{match[2]}", text)
    for library in re.findall(r'(?i)\bsimulation\s*=\s*"([^"]+)"', text):
        if "/" in library and not Path(library).is_file():
            raise BenchError(f"{library} is missing, so the logic cannot run (make cosim)")
    copy = work / path.name
    copy.write_text(text)
    return copy


def circuit_lines(work, deck=CONVERSION_DECK):
    """The netlist part of the conversion deck, with its includes made absolute for a deck in work."""
    lines = deck.read_text().splitlines()
    circuit = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            return circuit
        include = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if include:
            path = deck.parent / ROOT_VARIABLE.sub(str(ROOT), include[1])
            if not path.is_file():
                raise BenchError(f"{deck.name} includes {include[1]}, which is missing")
            circuit.append(f".include {resolved_include(path, work)}")
        elif line.strip().lower() != ".end":
            circuit.append(line)
    raise BenchError(f"{deck.name} has no .control section")


def conversion_deck(header, netlist, kit_cells, circuit, temp_c, vdd):
    half = f"{vdd / 2:g}"
    pins = " ".join(f"v(pin{bit})" for bit in range(BITS))
    lines = [
        f"fervane model_agreement 128-clock conversion at {temp_c} C, transistors with the logic in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {kit_cells}",
        *circuit,
        "",
        ".control",
        "set num_threads=1",
        f"save v(cmp_en) v(done_pin) {pins}",
        f"option temp={temp_c}",
        f"tran 10n {STOP_US}u",
        "",
        "* code read from the pins once done is high",
        f"meas tran start_at when v(cmp_en)={half} rise=1",
        f"meas tran done_at when v(done_pin)={half} rise=1",
        f"meas tran done_level find v(done_pin) at={READ_US}u",
        *(f"meas tran {level} find v(pin{bit}) at={READ_US}u" for bit, level in enumerate(LEVELS)),
        f"print {' '.join(PIN_FIGURES)} > {pins_name(temp_c)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pins_name(temp_c):
    return f"pins_{temp_c}c.txt"


def check_log(text, name):
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"{name}: {line[:200]}")


def read_pins(path, vdd):
    """Code on the pins once done is high, from the levels that the deck printed."""
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path.name} was not written")
    values = model_trim.read_figures(path.read_text(), PIN_FIGURES, path.name)

    clocks = (values["done_at"] - values["start_at"]) / (CLOCK_US * 1e-6)
    if abs(clocks - CONVERT_CLOCKS) > 0.5:
        raise BenchError(f"{path.name}: done came {clocks:.2f} clocks after cmp_en, not {CONVERT_CLOCKS}")
    if values["done_at"] >= READ_US * 1e-6 or values["done_level"] < HIGH * vdd:
        raise BenchError(f"{path.name}: done is not high at {READ_US} us")
    code = 0
    for bit, name in enumerate(LEVELS):
        level = values[name]
        if level > HIGH * vdd:
            code += 1 << bit
        elif level > LOW * vdd:
            raise BenchError(f"{path.name}: pin{bit} is at {level:.3f} V, neither low nor high")
    return code


def transistor_codes(work, vdd, temps=TEMPS_C):
    return {temp: read_pins(work / pins_name(temp), vdd) for temp in temps}


def convert(work, vdd):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk_root = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk_root:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    kit_cells = Path(pdk_root) / KIT_CELLS
    if not kit_cells.is_file():
        raise BenchError(f"{kit_cells} is missing")
    circuit = circuit_lines(work)

    def run(temp_c):
        name = f"conversion_{temp_c}c"
        (work / f"{name}.sp").write_text(conversion_deck(header, netlist, kit_cells, circuit, temp_c, vdd))
        (work / pins_name(temp_c)).unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (work / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}, see {name}.log")
        check_log(log, f"{name}.log")

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        for done in [pool.submit(run, temp) for temp in TEMPS_C]:
            done.result()
    return transistor_codes(work, vdd)


def model_codes(work, vdd):
    temps, runs, _ = model_trim.simulate(work, vdd, step_c=TEMPS_C[1] - TEMPS_C[0], nominal=False)
    if not np.allclose(temps, TEMPS_C):
        raise BenchError(f"the current sweep ran at {temps} C, not {TEMPS_C}")
    ns2_min_mv, enl_min = model_trim.bias_levels(runs)
    print(f"ns2_min_mv = {ns2_min_mv:.3f}")
    model_trim.check_bias(ns2_min_mv, enl_min, vdd)

    ix = runs[:, :, model_trim.COLUMNS.index("ix")].T
    is_ = runs[:, :, model_trim.COLUMNS.index("is")].T
    table = work / "agreement.tbl"
    model_trim.write_table(table, temps, ix, is_)
    image = model_trim.build_model(work, CONVERT_CLOCKS)
    model_temps, codes = model_trim.run_model(image, table, work / "model_codes.txt")
    if len(codes) != len(TEMPS_C) or not np.allclose(model_temps, TEMPS_C):
        raise BenchError("the model did not convert every temperature of the table")
    return dict(zip(TEMPS_C, (int(code) for code in codes)))


def largest_difference(transistor, model, temps=TEMPS_C):
    for source, codes in (("transistor", transistor), ("model", model)):
        missing = [temp for temp in temps if temp not in codes]
        if missing:
            raise BenchError(f"no {source} code at {', '.join(map(str, missing))} C")
    return max(abs(transistor[temp] - model[temp]) for temp in temps)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise BenchError("SIGNOFF_VDD must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    model = model_codes(work, vdd)
    transistor = convert(work, vdd)
    for temp in TEMPS_C:
        print(f"transistor_code_{temp}c = {transistor[temp]}")
        print(f"model_code_{temp}c = {model[temp]}")
    print(f"error_max_counts = {largest_difference(transistor, model)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)
