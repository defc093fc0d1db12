#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import trim  # noqa: E402
from tools.decks import BESIDE_LONGEST, BenchError, held_front_end, run_ngspice, subcircuit_lines, switch_currents  # noqa: E402

PARENTS = ["cells/ptat_bias.spice", "cells/fervane_afe.spice"]
MODEL_SOURCES = ["model/fervane_model_top.sv", "model/fervane_afe_model.sv", "rtl/fervane_ctrl.sv"]

# conversion states in the order the logic runs them, as (rot, chop)
STATES = [(0, 0), (1, 0), (3, 1), (2, 1)]
UNITS = ["ua", "ub", "uc", "ud"]
POSITIONS = ["c1", "c2", "kx", "ky"]
SWITCHES = [f"{unit[1]}{position}" for unit in UNITS for position in range(1, 5)]
ROTATE_CELL = "ptat_rotate"
COLUMNS = ["ix", "is", "ns2", "enl", *SWITCHES]
NOMINAL_COLUMNS = COLUMNS[:4]
# ix and is with is pulled from vg, as in a window with bs high
PULLED_COLUMNS = COLUMNS[:2]
READ_C = trim.READ_C

SPICE_STEP_C = 5
# A mismatch sample needs the range for its one-point error only: linear steps of 17.5 C between the
# currents move the reading of a bow of 0.2 C by under 0.01 C, at a third of the sweep's time.
SAMPLE_STEP_C = 17.5
MODEL_STEP_C = 0.25
GOOD_STATE_MV = 30.0
CONDUCTING = 0.5
# the model's +length, as the two length pins
LENGTH_INPUT = {"default": 0, "fast": 1, "fine": 2}


def switch_devices(netlist):
    """Devices of ptat_rotate by the switch they make, read from the netlist that the bench simulates.

    An extracted cell numbers its devices anew, so each switch is found by the unit and the
    position that its drain and source join."""
    switches = {name: [] for name in SWITCHES}
    for line in subcircuit_lines(netlist, ROTATE_CELL):
        fields = line.split()
        if not fields[0].startswith(("x", "m")):
            continue
        if len(fields) < 6 or "pfet" not in fields[5]:
            raise BenchError(f"{ROTATE_CELL} holds a device that is no switch: {line[:80]}")
        drain, source = fields[1], fields[3]
        if drain == source:
            continue
        ends = {drain, source}
        unit = ends & set(UNITS)
        position = ends & set(POSITIONS)
        if len(unit) != 1 or len(position) != 1:
            raise BenchError(f"{ROTATE_CELL} device {fields[0]} joins {drain} and {source}")
        switches[f"{unit.pop()[1]}{POSITIONS.index(position.pop()) + 1}"].append(fields[0])
    missing = [name for name, devices in switches.items() if not devices]
    if missing:
        raise BenchError(f"{ROTATE_CELL} has no switch {', '.join(missing)}")
    return switches


def switch_current(devices):
    return " + ".join(f"abs(@m.xafe.xbias.xrot.{device}.msky130_fd_pr__pfet_01v8_lvt[id])" for device in devices)


def deck(header, netlist, vdd, switches, currents, step_c=SPICE_STEP_C, nominal=True):
    includes = "\n".join(f".include {ROOT / parent}" for parent in PARENTS)
    lines = [
        "fervane model_trim current table, four conversion states, 0 to 70 C",
        f".include {header}",
        f".include {netlist}",
        includes,
        "",
        "* clk high: ix into vg, and is into the dump node with bs low or out of vg with bs high",
    ]
    lines += held_front_end()
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "* a relative error of 1e-4 in a current is 0.035 C of the ratio, so the sweep runs tighter",
        "option reltol=1e-6",
    ]

    ix_switch, is_switch, pull_switch = currents
    saved = [ix_switch, is_switch, pull_switch, "v(xafe.xbias.ns2)", "v(en_late)",
             *(f"@m.xafe.xbias.xrot.{device}.msky130_fd_pr__pfet_01v8_lvt[id]"
               for name in SWITCHES for device in switches[name])]
    lines.append("save " + " ".join(saved))

    def state_setting(rot, chop):
        return [
            f"alter vrot0 dc={vdd if rot & 1 else 0}",
            f"alter vrot1 dc={vdd if rot & 2 else 0}",
            f"alter vchop dc={vdd if chop else 0}",
        ]

    def measure(sweep, pulled):
        return [
            f"alter vbs dc={vdd if pulled else 0}",
            sweep,
            f"let ix = abs({ix_switch})",
            f"let is = abs({pull_switch if pulled else is_switch})",
            "let ns2 = v(xafe.xbias.ns2)",
            "let enl = v(en_late)",
        ]

    for state, (rot, chop) in enumerate(STATES):
        lines.append(f"* state {state}: rot {rot}, chop {chop}")
        lines += state_setting(rot, chop)
        lines += measure(f"dc temp 0 70 {step_c}", False)
        lines += [f"let {name} = {switch_current(switches[name])}" for name in SWITCHES]
        lines.append(f"wrdata state{state}.dat {' '.join(COLUMNS)}")
        lines += measure(f"dc temp 0 70 {step_c}", True)
        lines.append(f"wrdata pulled{state}.dat {' '.join(PULLED_COLUMNS)}")

    # mismatch switched off for the same corner's own reading
    if nominal:
        lines += ["* the same corner without mismatch, at the reading's temperature",
                  "alterparam MC_MM_SWITCH=0", "reset"]
        for state, (rot, chop) in enumerate(STATES):
            lines += state_setting(rot, chop)
            lines += measure(f"dc temp {READ_C} {READ_C} 1", False)
            lines.append(f"wrdata nominal{state}.dat {' '.join(NOMINAL_COLUMNS)}")
            lines += measure(f"dc temp {READ_C} {READ_C} 1", True)
            lines.append(f"wrdata nominal_pulled{state}.dat {' '.join(PULLED_COLUMNS)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_state(path, temps, columns=COLUMNS):
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path.name} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if names[1:] != columns or data.shape != (len(temps), 1 + len(columns)):
        raise BenchError(f"{path.name} holds {data.shape} values under {names}")
    if not np.allclose(data[:, 0], temps) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} has unexpected temperatures or values")
    return data[:, 1:]


def simulate(work, vdd, step_c=SPICE_STEP_C, nominal=True):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = Path(netlist).read_text()
    switches = switch_devices(text)
    (work / "currents.sp").write_text(deck(header, netlist, vdd, switches, switch_currents(text, pull=True),
                                           step_c, nominal))
    for state in range(len(STATES)):
        for name in ("state", "pulled", "nominal", "nominal_pulled"):
            (work / f"{name}{state}.dat").unlink(missing_ok=True)
    run_ngspice(work, "currents", BESIDE_LONGEST)

    temps = np.arange(0, 70 + step_c / 2, step_c, dtype=float)
    runs = np.stack([window_currents(read_state(work / f"state{state}.dat", temps),
                                     read_state(work / f"pulled{state}.dat", temps, PULLED_COLUMNS))
                     for state in range(len(STATES))])
    if not nominal:
        return temps, runs, None
    nominal = np.stack([window_currents(read_state(work / f"nominal{state}.dat", [READ_C], NOMINAL_COLUMNS),
                                        read_state(work / f"nominal_pulled{state}.dat", [READ_C], PULLED_COLUMNS))
                        for state in range(len(STATES))])
    return temps, runs, nominal[:, 0, :]


def window_currents(steered, pulled):
    """A state's table with is as the loop's windows see it. In a window with bs high vg stands lower,
    by the ota's input for ix - is, and is is the current into vg of a window without it less that of
    a window with it: ix - (ix' - is'), with ix' and is' taken with is pulled from vg."""
    ix, is_ = COLUMNS.index("ix"), COLUMNS.index("is")
    pulled_ix, pulled_is = PULLED_COLUMNS.index("ix"), PULLED_COLUMNS.index("is")
    if steered.shape[0] != pulled.shape[0]:
        raise BenchError(f"{steered.shape[0]} temperatures with is into the dump node and {pulled.shape[0]} with it pulled")
    if (pulled[:, pulled_is] <= pulled[:, pulled_ix]).any():
        raise BenchError("is pulled from vg is no larger than ix, so a window with bs high would not lower vint")
    table = steered.copy()
    table[:, is_] = steered[:, ix] - (pulled[:, pulled_ix] - pulled[:, pulled_is])
    return table


def bias_levels(runs, nominal=None):
    """Lowest ns2 in mV and lowest en_late in V over every state and temperature."""
    tables = [runs] if nominal is None else [runs, nominal]
    ns2_min_mv = min(table[..., COLUMNS.index("ns2")].min() for table in tables) * 1e3
    enl_min = min(table[..., COLUMNS.index("enl")].min() for table in tables)
    return ns2_min_mv, enl_min


def check_bias(ns2_min_mv, enl_min, vdd):
    if ns2_min_mv < GOOD_STATE_MV:
        raise BenchError(f"the ptat core is not in its good state (ns2 {ns2_min_mv:.1f} mV)")
    if enl_min < vdd / 2:
        raise BenchError(f"en_late is low ({enl_min:.2f} V), so the logic nets were not passed")


def rotation_pairs(runs):
    """Unit and position pairs that carry the unit's current in exactly one state, at every temperature."""
    ix = runs[:, :, COLUMNS.index("ix")]
    first = COLUMNS.index(SWITCHES[0])
    conducting = runs[:, :, first:first + len(SWITCHES)] > CONDUCTING * ix[:, :, None]
    once = conducting.sum(axis=0) == 1
    return int(np.all(once, axis=0).sum())


def build_model(work):
    image = work / "fervane_model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "fervane_model_top", "-o", str(image),
               *(str(ROOT / source) for source in MODEL_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return image


def write_table(path, temps, ix, is_):
    rows = [" ".join([f"{temp:.4f}", *(f"{value:.9e}" for pair in zip(ix_row, is_row) for value in pair)])
            for temp, ix_row, is_row in zip(temps, ix, is_)]
    path.write_text("\n".join(rows) + "\n")


def run_model(image, table, codes, mode="default", extra=()):
    codes.unlink(missing_ok=True)
    if mode not in LENGTH_INPUT:
        raise BenchError(f"no conversion length {mode!r}")
    result = subprocess.run(["vvp", "-n", str(image), f"+table={table}", f"+codes={codes}",
                             f"+length={LENGTH_INPUT[mode]}", *extra], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model failed: {result.stdout}{result.stderr}")
    return read_codes(codes, trim.WINDOWS[mode])


def read_codes(path, windows=trim.WINDOWS["default"]):
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) == 0:
        raise BenchError(f"{path} is not a list of temperatures and codes")
    codes = data[:, 1]
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > windows - 1:
        raise BenchError(f"{path} holds a code that a conversion of {windows} windows cannot give")
    return data[:, 0], codes.astype(int)


def convert(image, table, work, mode, grid):
    temps, codes = run_model(image, table, work / f"codes_{mode}.txt", mode)
    if len(codes) != len(grid) or not np.allclose(temps, grid):
        raise BenchError(f"the model did not convert every temperature of the table in the {mode} length")
    return temps, codes


def mode_figures(temps, sweeps, c0):
    """Largest error from 0 to 70 C of each length after the two-point trim, with the curvature term
    and after the one-point trim with c0 from the fine length, and the fine length's own TI and
    curvature term."""
    figures = {}
    for mode, codes in sweeps.items():
        readings = trim.trimmed_readings(temps, codes)
        one_point = trim.one_point(codes, trim.WINDOWS[mode], c0, trim.WINDOWS["fine"])
        for name, values in (("two_point", readings), ("corrected", trim.corrected(readings)),
                             ("one_point", one_point), ("one_point_corrected", trim.corrected(one_point))):
            figures[f"{mode}_{name}_max_c"] = trim.max_abs_between(temps, values - temps, trim.TRIM_LOW_C,
                                                                   trim.TRIM_HIGH_C)
        figures[f"{mode}_mid_max_c"] = trim.max_abs_between(temps, readings - temps, trim.MID_LOW_C, trim.MID_HIGH_C)
    fine = sweeps["fine"]
    figures["ti_fit_c"] = trim.intercept(temps, fine, trim.WINDOWS["fine"])
    figures["curvature_fit_per_c2"] = trim.curvature_fit(temps, trim.trimmed_errors(temps, fine))
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    sample = bool(os.environ.get("SIGNOFF_SEED"))
    temps, runs, nominal = simulate(work, vdd, SAMPLE_STEP_C if sample else SPICE_STEP_C)
    ns2_min_mv, enl_min = bias_levels(runs, nominal)
    print(f"ns2_min_mv = {ns2_min_mv:.3f}")
    print(f"rotation_pairs = {rotation_pairs(runs)}")
    check_bias(ns2_min_mv, enl_min, vdd)

    ix = runs[:, :, COLUMNS.index("ix")].T
    is_ = runs[:, :, COLUMNS.index("is")].T
    mu = trim.ratio(ix, is_)
    middle = int(np.argmin(np.abs(temps - trim.READ_C)))
    print(f"ix_35c_ua = {np.mean(ix[middle]) * 1e6:.4f}")
    print(f"is_35c_ua = {np.mean(is_[middle]) * 1e6:.4f}")
    print(f"mu_35c = {np.interp(trim.READ_C, temps, mu):.5f}")
    print(f"slope_per_c = {(mu[-1] - mu[0]) / (temps[-1] - temps[0]):.5e}")
    print(f"curvature_c = {trim.curvature(temps, mu):.4f}")

    grid = np.arange(0, 70 + MODEL_STEP_C / 2, MODEL_STEP_C)
    ix_grid = trim.resample(temps, ix, grid)
    is_grid = trim.resample(temps, is_, grid)
    table = work / "currents.tbl"
    write_table(table, grid, ix_grid, is_grid)
    image = build_model(work)
    model_temps, codes = convert(image, table, work, "default", grid)

    errors = trim.trimmed_errors(model_temps, codes)
    code_low = trim.code_at(model_temps, codes, trim.TRIM_LOW_C)
    code_high = trim.code_at(model_temps, codes, trim.TRIM_HIGH_C)
    code_read = trim.code_at(model_temps, codes, trim.READ_C)
    print(f"code_0c = {code_low}")
    print(f"code_35c = {code_read}")
    print(f"code_70c = {code_high}")
    print(f"error_max_c = {trim.max_abs_between(model_temps, errors, trim.TRIM_LOW_C, trim.TRIM_HIGH_C):.4f}")
    print(f"error_mid_max_c = {trim.max_abs_between(model_temps, errors, trim.MID_LOW_C, trim.MID_HIGH_C):.4f}")

    # A mismatch sample takes c0 from one fine conversion at 35 C and reads the default length;
    # a corner runs every length over the whole range.
    if sample:
        read_table = work / "read.tbl"
        middle_grid = int(np.argmin(np.abs(grid - trim.READ_C)))
        write_table(read_table, grid[[middle_grid]], ix_grid[[middle_grid]], is_grid[[middle_grid]])
        _, c0 = convert(image, read_table, work, "fine", grid[[middle_grid]])
        c0 = int(c0[0])
    else:
        sweeps = {"default": codes}
        sweeps |= {mode: convert(image, table, work, mode, grid)[1] for mode in ("fine", "fast")}
        c0 = trim.code_at(grid, sweeps["fine"], trim.READ_C)
        for mode, figure in mode_figures(grid, sweeps, c0).items():
            print(f"{mode} = {figure:.6g}")
    print(f"c0_fine = {c0}")
    one_point = trim.one_point(codes, trim.WINDOWS["default"], c0, trim.WINDOWS["fine"]) - grid
    print(f"one_point_max_c = {trim.max_abs_between(grid, one_point, trim.TRIM_LOW_C, trim.TRIM_HIGH_C):.4f}")

    # The spread is taken about the corner's own reading without mismatch, because
    # the nominal transfer leaves the process shift of slow and fast in every sample.
    nominal_table = work / "nominal.tbl"
    write_table(nominal_table, [READ_C], nominal[None, :, COLUMNS.index("ix")], nominal[None, :, COLUMNS.index("is")])
    _, nominal_code = run_model(image, nominal_table, work / "nominal_codes.txt")
    reading = float(trim.nominal(code_read, trim.WINDOWS["default"]))
    nominal_reading = float(trim.nominal(nominal_code[0], trim.WINDOWS["default"]))
    print(f"mu_35c_nominal = {trim.ratio(nominal[:, COLUMNS.index('ix')], nominal[:, COLUMNS.index('is')]):.5f}")
    print(f"code_35c_nominal = {nominal_code[0]}")
    print(f"reading_35c = {trim.finite('reading_35c', reading):.4f}")
    print(f"untrimmed_c = {reading - nominal_reading:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model_trim: {error}", file=sys.stderr)
        sys.exit(1)
