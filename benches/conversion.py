#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import conversion_logic  # noqa: E402
import model_trim  # noqa: E402
import trim  # noqa: E402
from tools.decks import BESIDE_LONGEST, BenchError, circuit_lines, read_figures, run_ngspice  # noqa: E402

CIRCUIT = ROOT / "benches/conversion.spi"
MEASURES = ROOT / "benches/conversion_run.spi"
# ctrl_link buffers the logic's nets with kit cells. $SIGNOFF_NETLIST holds only the
# bench's leaf blocks, so the deck includes the kit's cell netlists itself.
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TEMPS_C = (0, 35, 70)
# the transistor conversions run the fast mode, through the length pins
MODE = "fast"
CONVERT_CLOCKS = trim.WINDOWS[MODE]
CLOCK_US = 1.0
READ_US = 155
BITS = 13
LEVELS = [f"level{bit}" for bit in range(BITS)]
PIN_FIGURES = ["start_at", "done_at", "done_level", *LEVELS]
RUN_FIGURES = ["frontend_ua", "wake_ua", "wake_us", "vint_low_v", "vint_high_v", "excursion_mv"]
QUARTERS = 4
SELECT_FIGURES = [f"sbq{quarter}{line}" for quarter in range(QUARTERS) for line in range(4)]
LOW = conversion_logic.LOW
HIGH = conversion_logic.HIGH
# position of ix among c1, c2, kx, ky; unit u sits in position (u + s) mod 4 in state s
IX_POSITION = 2
CONVERSION_MS = 1.02
FIGURES = conversion_logic.FIGURES
# the rows that take the logic's own current from the gate-level stretch (converting_current and
# conversion_energy) are judged at tt, so CI runs the stretch there; `make stretch-corners` sets
# FERVANE_STRETCH=all and runs it at slow and fast too, outside CI
STRETCH_CORNERS = ("tt",)
STRETCH_ALL = "FERVANE_STRETCH"
MODEL_TABLE = "agreement.tbl"
MODEL_CODES = "model_codes.txt"
# the loop's own ratio from the integrator output before each rising clock edge and phs in each window
EDGES = [f"vint_edge{window}" for window in range(CONVERT_CLOCKS + 1)]
WINDOWS = [f"phs_window{window}" for window in range(CONVERT_CLOCKS)]
# the converter's own supply shift, from two more conversions at 35 C. They would take CI past its
# 30 minutes, so only `make stretch-corners` runs them, at every corner.
SUPPLY_TEMP_C = 35
SUPPLIES = (1.62, 1.98)
SUPPLY_CORNERS = ()


def conversion_name(temp_c):
    return f"conversion_{temp_c}c"


def supply_tag(supply):
    return f"{SUPPLY_TEMP_C}c_{supply:.2f}".replace(".", "v")


def supply_name(supply):
    return f"conversion_{supply_tag(supply)}"


def conversion_deck(header, netlist, kit_cells, circuit, temp_c, supply=None):
    lines = [
        f"fervane conversion of the fast mode at {temp_c} C, transistors with the logic in d_cosim",
        f".include {header}",
        *([f".param vdd={supply}"] if supply is not None else []),
        f".include {netlist}",
        f".include {kit_cells}",
        *circuit,
        "",
        ".control",
        "set num_threads=1",
        f"set celsius={temp_c}",
        f".include {MEASURES}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def setting():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk_root = os.environ.get("PDK_ROOT")
    if not header or not netlist or not pdk_root:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    kit_cells = Path(pdk_root) / KIT_CELLS
    if not kit_cells.is_file():
        raise BenchError(f"{kit_cells} is missing")
    return Path(header).resolve(), Path(netlist).resolve(), kit_cells


def write_deck(work, name, text):
    """A deck in a run folder of its own, so that parallel runs keep their files apart."""
    folder = work / name
    folder.mkdir(exist_ok=True)
    (folder / FIGURES).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    return name


def write_conversions(work, supplies=()):
    """One deck a temperature, and one at 35 C for each supply asked for, each to run as its own
    ngspice process. A supply's deck sets vdd after the corner's header, so that the last value holds."""
    header, netlist, kit_cells = setting()
    circuit = circuit_lines(CIRCUIT, work)
    names = [write_deck(work, conversion_name(temp), conversion_deck(header, netlist, kit_cells, circuit, temp))
             for temp in TEMPS_C]
    return names + [write_deck(work, supply_name(supply),
                               conversion_deck(header, netlist, kit_cells, circuit, SUPPLY_TEMP_C, supply))
                    for supply in supplies]


def run_parallel(work, names, nice=0):
    """Every deck at once, one thread each, and then the figures that each wrote."""
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        for run in [pool.submit(run_ngspice, work / name, name, nice) for name in names]:
            run.result()
    return {name: read_written(work / name) for name in names}


def transistor_conversions(work, vdd, supplies=()):
    """The three conversions and those at other supplies, each in its own folder under the bench's
    run folder."""
    written = run_parallel(work, write_conversions(work, supplies), BESIDE_LONGEST)
    return conversion_figures(written, vdd, supplies)


def read_written(folder):
    path = folder / FIGURES
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{folder.name}/{FIGURES} was not written")
    return path.read_text()


def read_code(values, vdd, source):
    """Code on the pins once done is high, from the levels that the deck printed."""
    clocks = (values["done_at"] - values["start_at"]) / (CLOCK_US * 1e-6)
    if abs(clocks - CONVERT_CLOCKS) > 0.5:
        raise BenchError(f"{source}: done came {clocks:.2f} clocks after cmp_en, not {CONVERT_CLOCKS}")
    if values["done_at"] >= READ_US * 1e-6 or values["done_level"] < HIGH * vdd:
        raise BenchError(f"{source}: done is not high at {READ_US} us")
    code = sum(1 << bit for bit, name in enumerate(LEVELS)
               if conversion_logic.is_high(values[name], vdd, f"{source}: pin{bit}"))
    if code > CONVERT_CLOCKS - 1:
        raise BenchError(f"{source}: code {code} on the pins, more than {CONVERT_CLOCKS} windows can count")
    return code


def ix_units(values, vdd, source):
    """Unit in the ix position in each quarter, from the one select line that is low."""
    units = []
    for quarter in range(QUARTERS):
        levels = [values[f"sbq{quarter}{line}"] for line in range(4)]
        low = [line for line, level in enumerate(levels) if level < LOW * vdd]
        if len(low) != 1 or any(HIGH * vdd >= level for line, level in enumerate(levels) if line not in low):
            raise BenchError(f"{source}: select lines of quarter {quarter} are {levels}, not one low")
        units.append((IX_POSITION - low[0]) % 4)
    return units


def pulled_windows(levels, vdd, source):
    """Whether is was pulled from vg in each window, from phs in its middle."""
    return [conversion_logic.is_high(level, vdd, f"{source}: phs in window {window}")
            for window, level in enumerate(levels)]


def loop_ratio(edges, pulled, source):
    """The loop's own ones density from its charge balance, mu = (ones - dV / step) / N, with dV the
    integrator's change over the N windows and step the mean change of a window with is less that of
    one without."""
    if len(edges) != len(pulled) + 1:
        raise BenchError(f"{source}: {len(edges)} integrator samples for {len(pulled)} windows")
    changes = np.diff(np.asarray(edges, dtype=float))
    pulled = np.asarray(pulled, dtype=bool)
    if pulled.all() or not pulled.any():
        raise BenchError(f"{source}: is was pulled in {pulled.sum()} of {len(pulled)} windows")
    without, with_is = changes[~pulled].mean(), changes[pulled].mean()
    if without >= 0 or with_is <= 0:
        raise BenchError(f"{source}: the integrator moves {without:.4g} V in a window without is and "
                         f"{with_is:.4g} V in one with it, not down and then up")
    step = with_is - without
    ones = int(pulled.sum())
    return (ones - (edges[-1] - edges[0]) / step) / len(pulled)


def own_ratio(values, code, vdd, source):
    """The loop's ratio, once the windows with is agree with the code on the pins."""
    pulled = pulled_windows([values[name] for name in WINDOWS], vdd, source)
    if sum(pulled) != code:
        raise BenchError(f"{source}: is was pulled in {sum(pulled)} windows, but the code is {code}")
    return loop_ratio([values[name] for name in EDGES], pulled, source)


def conversion_figures(written, vdd, supplies=()):
    """Each temperature's figures from what its run wrote, keyed by temperature, and the loop's ratio
    at each other supply, keyed by supply."""
    results = {}
    for temp in TEMPS_C:
        name = f"{conversion_name(temp)}/{FIGURES}"
        values = read_figures(written[conversion_name(temp)],
                              [*PIN_FIGURES, *RUN_FIGURES, *SELECT_FIGURES, *EDGES, *WINDOWS], name)
        values["code"] = read_code(values, vdd, name)
        values["units"] = ix_units(values, vdd, name)
        values["mu"] = own_ratio(values, values["code"], vdd, name)
        results[temp] = values
    results["supplies"] = {}
    for supply in supplies:
        name = f"{supply_name(supply)}/{FIGURES}"
        values = read_figures(written[supply_name(supply)], [*PIN_FIGURES, *EDGES, *WINDOWS], name)
        results["supplies"][supply] = own_ratio(values, read_code(values, supply, name), supply, name)
    return results


def summary(results):
    codes = [results[temp]["code"] for temp in TEMPS_C]
    steps = [high - low for low, high in zip(codes, codes[1:])]
    units = results[TEMPS_C[1]]["units"]
    figures = {f"code_{temp}c": results[temp]["code"] for temp in TEMPS_C}
    figures |= {
        "code_step_min": min(steps),
        "code_span": codes[-1] - codes[0],
        "frontend_uA": max(results[temp]["frontend_ua"] for temp in TEMPS_C),
        "wake_uA": max(results[temp]["wake_ua"] for temp in TEMPS_C),
        "wake_us": max(results[temp]["wake_us"] for temp in TEMPS_C),
        "vint_min": min(results[temp]["vint_low_v"] for temp in TEMPS_C),
        "vint_max": max(results[temp]["vint_high_v"] for temp in TEMPS_C),
        "latch_excursion_mv": max(results[temp]["excursion_mv"] for temp in TEMPS_C),
    }
    figures |= {f"ix_unit_q{quarter}": unit for quarter, unit in enumerate(units)}
    figures["rotation_units"] = len(set(units))
    figures |= {f"mu_loop_{temp}c": results[temp]["mu"] for temp in TEMPS_C}
    figures |= {f"mu_loop_{supply_tag(supply)}": mu
                for supply, mu in results.get("supplies", {}).items()}
    return figures


def model_run(work, vdd):
    """The model's codes at the conversion temperatures, from the block currents of each state that
    the same corner's transistors give, and those currents in uA averaged over the four states."""
    temps, runs, _ = model_trim.simulate(work, vdd, step_c=TEMPS_C[1] - TEMPS_C[0], nominal=False)
    if not np.allclose(temps, TEMPS_C):
        raise BenchError(f"the current sweep ran at {temps} C, not {TEMPS_C}")
    ns2_min_mv, enl_min = model_trim.bias_levels(runs)
    model_trim.check_bias(ns2_min_mv, enl_min, vdd)

    ix = runs[:, :, model_trim.COLUMNS.index("ix")].T
    is_ = runs[:, :, model_trim.COLUMNS.index("is")].T
    table = work / MODEL_TABLE
    model_trim.write_table(table, temps, ix, is_)
    image = model_trim.build_model(work)
    model_temps, codes = model_trim.run_model(image, table, work / MODEL_CODES, MODE)
    if len(codes) != len(TEMPS_C) or not np.allclose(model_temps, TEMPS_C):
        raise BenchError("the model did not convert every temperature of the table")

    figures = {"ns2_min_mv": ns2_min_mv}
    for index, temp in enumerate(TEMPS_C):
        figures[f"model_code_{temp}c"] = int(codes[index])
        figures[f"ix_{temp}c_uA"] = ix[index].mean() * 1e6
        figures[f"is_{temp}c_uA"] = is_[index].mean() * 1e6
        figures[f"mu_model_{temp}c"] = model_ratio(ix[index], is_[index])
    return figures


def model_ratio(ix, is_):
    """The model's ones density, ix / is of each state, the states weighted equally."""
    ix, is_ = np.asarray(ix, dtype=float), np.asarray(is_, dtype=float)
    if ix.shape != (QUARTERS,) or is_.shape != (QUARTERS,) or (ix <= 0).any() or (is_ <= ix).any():
        raise BenchError(f"the model's currents of the four states are ix {ix} and is {is_}")
    return float(np.mean(ix / is_))


def loop_against_model(loop, model, supplies=None):
    """The loop's ratio less the model's as temperature at each conversion temperature, through the
    model's slope from the first to the last, and the loop's own shift between two supplies."""
    first, last = TEMPS_C[0], TEMPS_C[-1]
    slope = (model[last] - model[first]) / (last - first)
    if slope <= 0:
        raise BenchError(f"the model's ratio falls from {model[first]:.5f} at {first} C to {model[last]:.5f} at {last} C")
    figures = {f"loop_model_{temp}c": (loop[temp] - model[temp]) / slope for temp in TEMPS_C}
    figures["loop_model_max_c"] = max(abs(figures[f"loop_model_{temp}c"]) for temp in TEMPS_C)
    if supplies:
        low, high = min(supplies), max(supplies)
        figures["loop_supply_shift_c"] = (supplies[high] - supplies[low]) / slope
    return figures


def largest_difference(transistor, model, temps=TEMPS_C):
    for source, codes in (("transistor", transistor), ("model", model)):
        missing = [temp for temp in temps if temp not in codes]
        if missing:
            raise BenchError(f"no {source} code at {', '.join(map(str, missing))} C")
    return max(abs(transistor[temp] - model[temp]) for temp in temps)


def agreement(figures, model, supplies=None):
    """The transistor codes against the model's, as the largest difference in counts, and the loop's
    own ratio against the model's."""
    transistor = {temp: figures[f"code_{temp}c"] for temp in TEMPS_C if f"code_{temp}c" in figures}
    codes = {temp: model[f"model_code_{temp}c"] for temp in TEMPS_C if f"model_code_{temp}c" in model}
    loop = {temp: figures[f"mu_loop_{temp}c"] for temp in TEMPS_C}
    ratios = {temp: model[f"mu_model_{temp}c"] for temp in TEMPS_C}
    return model | {"error_max_counts": largest_difference(transistor, codes)} | loop_against_model(loop, ratios, supplies)


def stretch_wanted(corner, environment, corners=STRETCH_CORNERS):
    setting = environment.get(STRETCH_ALL, "")
    if setting not in ("", "all"):
        raise BenchError(f"{STRETCH_ALL} is {setting!r}, not all")
    return setting == "all" or corner in corners


def stretch_figures(work, header, netlist, kit_cells, vdd, conversions):
    """The gate-level stretch beside the three conversions, and the figures that add the logic's own
    current to the front end's."""
    circuit = conversion_logic.gate_level_circuit(circuit_lines(CIRCUIT, work))
    stretch_name = write_deck(work, conversion_logic.STRETCH,
                              conversion_logic.stretch_deck(header, netlist, kit_cells, circuit, vdd))
    with ThreadPoolExecutor(max_workers=1) as pool:
        stretch_run = pool.submit(run_parallel, work, [stretch_name])
        figures = summary(conversions())
        written = stretch_run.result()
    stretch = read_figures(written[stretch_name], conversion_logic.STRETCH_FIGURES, f"{stretch_name}/{FIGURES}")
    logic_ua, clocks = conversion_logic.logic_current(stretch)
    length = conversion_logic.captured_length(stretch, vdd)
    if length != model_trim.LENGTH_INPUT[MODE]:
        raise BenchError(f"the gate-level logic took length {length:02b}, not the {MODE} length "
                         f"{model_trim.LENGTH_INPUT[MODE]:02b} on the pins")
    idd_ua = figures["frontend_uA"] + logic_ua
    energy_nj = idd_ua * vdd * CONVERSION_MS
    wake_nj = (figures["wake_uA"] + stretch["gates_wake_avg"] * 1e6) * vdd * figures["wake_us"] * 1e-3
    return figures | {
        "gates_wake_clocks": clocks,
        "gates_length": length,
        "logic_rail_drop_mv": (vdd - stretch["rail_min"]) * 1e3,
        "logic_uA": logic_ua,
        "idd_uA": idd_ua,
        "energy_nJ": energy_nj,
        "energy_wake_nJ": energy_nj + wake_nj,
    } | mode_energies(idd_ua, vdd, wake_nj)


def mode_energies(idd_ua, vdd, wake_nj):
    """Energy of a sample of each length with its wake, in nJ, at the converting current of the fast length."""
    if not idd_ua > 0 or not vdd > 0 or wake_nj < 0:
        raise BenchError(f"no energy from {idd_ua} uA at {vdd} V with {wake_nj} nJ of wake")
    return {f"energy_wake_{mode}_nJ": idd_ua * vdd * windows * CLOCK_US * 1e-3 + wake_nj
            for mode, windows in trim.WINDOWS.items()}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not work.is_dir() or "SIGNOFF_VDD" not in os.environ or not os.environ.get("SIGNOFF_CORNER"):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    header, netlist, kit_cells = setting()
    supplies = SUPPLIES if stretch_wanted(corner, os.environ, SUPPLY_CORNERS) else ()
    if not supplies:
        print(f"conversion: no conversions at {' and '.join(map(str, SUPPLIES))} V at {corner}; "
              f"make stretch-corners runs them at every corner")
    with ThreadPoolExecutor(max_workers=1) as pool:
        model = pool.submit(model_run, work, vdd)
        conversions = lambda: transistor_conversions(work, vdd, supplies)  # noqa: E731
        if stretch_wanted(corner, os.environ):
            figures = stretch_figures(work, header, netlist, kit_cells, vdd, conversions)
        else:
            print(f"conversion: no gate-level stretch at {corner}; its rows are judged at "
                  f"{', '.join(STRETCH_CORNERS)}, and make stretch-corners runs it at every corner")
            figures = summary(conversions())
        own = {supply: figures[f"mu_loop_{supply_tag(supply)}"] for supply in supplies}
        figures = figures | agreement(figures, model.result(), own)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
