#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import trim  # noqa: E402
from tools.decks import BenchError, Nets, command_files, find_devices, held_front_end, run_ngspice, subcircuit_lines  # noqa: E402

NAME = "noise"
TITLE = "fervane noise estimate: current into the virtual ground and one poly unit"
PARENTS = [ROOT / "cells/ptat_bias.spice"]
AFE = ROOT / "cells/fervane_afe.spice"
RES_ARRAY = ROOT / "cells/res_array.spice"
SENSED_COPY = "fervane_afe_sense.spice"

WINDOWS = trim.WINDOWS
PERIOD = 1e-6
WIDTH = 0.5e-6
CINT = 4.475e-12
SLOPE_TEMPS_C = (0.0, 70.0)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

START_HZ = 1.0
STOP_HZ = 100e6
POINTS_PER_DECADE = 20
POLY_HZ = 1e3
POLY_CURRENT = 1e-6
POLY_RATIO_MIN = 0.5

# integration grid
LOBE_POINTS = 8
NEAR_LOBES = 64
LOG_POINTS_PER_DECADE = 100
CHUNK_POINTS = 1 << 20

COMPARATOR = "strongarm"
INTEGRATION_NODES = ("dinp", "dinn")
NODE_FLOOR_F = 1e-15

GOOD_STATE_MV = 30.0
# .noise writes magnitudes to ten digits, so a device's generators add up to its total far closer than this
SUM_TOLERANCE = 1e-6
OUTPUT = "onoise_spectrum"
OTHER_VECTORS = ("frequency", "inoise_spectrum")
FLICKER = "1overf"

# Chopped mirror halves are found by their nets, because extraction renumbers and splits them. The dummies
# (gate on a rail) and the chop switches (off the rails) are not swapped and stay out.
CHOPPED = (
    Nets("current_switch", "sky130_fd_pr__nfet_01v8", gate="ic", drain="ha", source="vssa"),
    Nets("current_switch", "sky130_fd_pr__nfet_01v8", gate="ic", drain="hb", source="vssa"),
    Nets("ctat_cell", "sky130_fd_pr__pfet_01v8_lvt", gate="vcg", drain="ha", source="vdda"),
    Nets("ctat_cell", "sky130_fd_pr__pfet_01v8_lvt", gate="vcg", drain="hb", source="vdda"),
)

STATES = {"low": 0, "high": 1}
PROBES = ["v(xafe.isense)", "v(xafe.xbias.ns2)", "v(en_late)"]
SWITCH_VG = re.compile(r"^(\s*xsw\s+)vg(\s)", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def sensed_copy(text):
    """fervane_afe with vg split between xsw and xint by vsense, and hsense giving 1 V per A of it on isense."""
    lines = text.splitlines()
    split = [SWITCH_VG.sub(r"\1vg_sense\2", line) for line in lines]
    changed = [index for index, (old, new) in enumerate(zip(lines, split)) if old != new]
    if len(changed) != 1:
        raise BenchError(f"the split of vg changed {len(changed)} lines of fervane_afe, not one")
    if re.search(r"\b(vg_sense|isense|vsense|hsense)\b", text, re.I):
        raise BenchError("fervane_afe already uses a name of the split")
    ends = [index for index, line in enumerate(split) if re.match(r"\s*\.ends\b", line, re.I)]
    if len(ends) != 1:
        raise BenchError(f"fervane_afe has {len(ends)} .ends lines, not one")
    sense = ["* vg split for the noise estimate: the current into vg passes vsense",
             "vsense vg_sense vg dc 0", "hsense isense 0 vsense 1"]
    split[ends[0]:ends[0]] = sense
    return "\n".join(["* simulation-only copy of fervane_afe for the noise estimate, written by benches/noise.py",
                      *split, ""])


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def resistor_unit(text):
    """w and l of the one res_high_po unit that res_array is built from."""
    sizes = set()
    for line in subcircuit_lines(text, "res_array"):
        words = line.split()
        if "sky130_fd_pr__res_high_po" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise BenchError(f"res_array unit {words[0]} has no w or l")
        sizes.add((spice_number(values["w"]), spice_number(values["l"])))
    if len(sizes) != 1:
        raise BenchError(f"res_array holds {len(sizes)} unit sizes, not one")
    return sizes.pop()


def integration_capacitance(netlist):
    """Wire capacitance of the lighter integration node of the comparator, or None without wire capacitors."""
    capacitors = [line.split() for line in subcircuit_lines(netlist, COMPARATOR) if line[0] == "c"]
    if not capacitors:
        return None
    totals = [sum(spice_number(words[3]) for words in capacitors if node in words[1:3])
              for node in INTEGRATION_NODES]
    if min(totals) <= 0:
        raise BenchError(f"{COMPARATOR} has wire capacitors but none on {' or '.join(INTEGRATION_NODES)}")
    return min(totals)


def corner_temperature(header, told=None):
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", header)
    if len(found) != 1:
        raise BenchError(f"the header sets the temperature {len(found)} times, not once")
    temp_c = spice_number(found[0])
    if told not in (None, "") and not math.isclose(float(told), temp_c, abs_tol=1e-6):
        raise BenchError(f"the header's temperature {temp_c} is not SIGNOFF_TEMP {told}")
    return temp_c


def deck(header, netlist, sensed, vdd, unit):
    width, length = unit
    lines = [
        TITLE,
        f".include {header}",
        f".include {netlist}",
        *(f".include {parent}" for parent in PARENTS),
        f".include {sensed}",
        "",
    ]
    lines += held_front_end("dc {vdd} ac 1")
    lines += [
        "",
        "* one poly unit of res_array",
        f"ipoly 0 rtop dc {POLY_CURRENT} ac 1",
        f"xpoly rtop 0 0 sky130_fd_pr__res_high_po w={width} l={length}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "* KLU breaks .noise, so this deck runs on Sparse",
        "option sparse",
    ]

    # A sweep leaves its integrated noise as the current plot, so each spectrum is
    # selected by name: noise1 and noise3 for the two states, noise5 for the poly unit's one point.
    # A summary at every point makes ngspice keep each generator's own density, and all of them are written.
    sweep = f"dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    for index, (state, bs) in enumerate(STATES.items()):
        lines += [
            f"* bs {state}",
            f"alter vbs dc={vdd if bs else 0}",
            "op",
            f"wrdata op_{state}.dat {' '.join(PROBES)} v(rtop)",
            f"noise v(xafe.isense) vsup {sweep} 1",
            f"setplot noise{2 * index + 1}",
            f"wrdata noise_{state}.dat all",
        ]
    lines += [
        "* poly unit",
        f"noise v(rtop) ipoly lin 1 {POLY_HZ:g} {POLY_HZ:g}",
        f"setplot noise{2 * len(STATES) + 1}",
        "wrdata noise_poly.dat onoise_spectrum",
    ]
    low_c, high_c = SLOPE_TEMPS_C
    for state, bs in STATES.items():
        lines += [
            f"alter vbs dc={vdd if bs else 0}",
            f"dc temp {low_c:g} {high_c:g} {high_c - low_c:g}",
            f"wrdata temps_{state}.dat {' '.join(PROBES)}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def outputs():
    names = [f"{kind}_{state}.dat" for kind in ("op", "noise", "temps") for state in STATES]
    return [*names, "noise_poly.dat"]


def read_table(path, names, scale=None, rows=None):
    """Rows of a wrdata file, its scale first, after checking its names and that every value is a finite number."""
    header, data = read_columns(path, rows)
    if header[1:] != list(names) or (scale is not None and header[0] != scale):
        raise BenchError(f"{path.name} holds {' '.join(header)}, not {scale or 'a scale'} and {' '.join(names)}")
    return data


def read_columns(path, rows=None):
    """Names and rows of a wrdata file, after checking that every value is a finite number."""
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    if len(set(header[1:])) != len(header) - 1:
        raise BenchError(f"{path.name} names a vector twice")
    data = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numbers: {line.strip()[:80]}") from None
        if len(row) != len(header):
            raise BenchError(f"{path.name} line {number} holds {len(row)} values, not {len(header)}")
        data.append(row)
    data = np.array(data, dtype=float).reshape(-1, len(header))
    if len(data) == 0 or (rows is not None and len(data) != rows):
        raise BenchError(f"{path.name} holds {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return header, data


def read_spectrum(path, rows=None):
    """Frequencies and the one-sided density in units squared per Hz of a noise output."""
    data = read_table(path, ["onoise_spectrum"], scale="frequency", rows=rows)
    return checked_spectrum(data[:, 0], data[:, 1] ** 2, least=1)


def generator_names(names):
    """(device, generator) of each generator among the vectors of a noise plot, and the devices' totals.

    ngspice names a generator by its device's total and a suffix after a dot (onoise.m.x1.mnfet.1overf) or an
    underscore (onoise_r1_1overf). Any other vector but the output, the input noise and the frequency is an error."""
    known = set(names)
    generators = {}
    for name in names:
        for separator in "._":
            device, _, generator = name.rpartition(separator)
            if device in known:
                generators[name] = (device, generator)
                break
    devices = {device for device, _ in generators.values()}
    stray = [name for name in names if name not in generators and name not in devices
             and name not in (OUTPUT, *OTHER_VECTORS)]
    if stray:
        raise BenchError(f"the noise plot holds {stray[0]}, which is neither a device's total nor a generator")
    return generators, devices


def read_generators(path, rows=None):
    """Frequencies, and the one-sided density of every generator by (device, generator), of a noise plot written
    whole. Each device's generators must add up to its total, and the devices to the output."""
    header, data = read_columns(path, rows)
    if header[0] != "frequency" or OUTPUT not in header[1:]:
        raise BenchError(f"{path.name} has no frequency scale or no {OUTPUT}")
    column = {name: index for index, name in enumerate(header) if index > 0}
    freq = data[:, 0]
    if "frequency" in column and not np.allclose(data[:, column["frequency"]], freq, rtol=1e-9):
        raise BenchError(f"{path.name} holds two different frequency vectors")
    output = data[:, column[OUTPUT]] ** 2

    generators, devices = generator_names(header[1:])
    if not generators:
        raise BenchError(f"{path.name} holds no generator, so the noise ran without a summary")
    densities = {key: data[:, column[name]] ** 2 for name, key in generators.items()}
    sums = dict.fromkeys(devices, 0.0)
    for (device, _), density in densities.items():
        sums[device] = sums[device] + density
    for device in sorted(devices):
        total = data[:, column[device]] ** 2
        if np.any(np.abs(sums[device] - total) > SUM_TOLERANCE * (total + output)):
            raise BenchError(f"the generators of {device} in {path.name} do not add up to its total")
    if np.any(np.abs(sum(sums.values()) - output) > SUM_TOLERANCE * output):
        raise BenchError(f"the devices in {path.name} do not add up to {OUTPUT}")
    freq, _ = checked_spectrum(freq, output)
    return freq, densities


def checked_spectrum(freq, density, least=2):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < least:
        raise BenchError(f"a spectrum needs {least} or more frequencies, each with one density")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise BenchError("a spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise BenchError("the frequencies of a spectrum must be positive and rising")
    if np.any(density < 0):
        raise BenchError("a spectrum holds a negative density")
    return freq, density


def window_weight(freq, windows, period=PERIOD, width=WIDTH):
    """|W(f)|^2 of the charge of a conversion: windows of width, period apart."""
    freq = np.asarray(freq, dtype=float)
    phase = freq * period - np.round(freq * period)
    comb = np.full(freq.shape, float(windows))
    apart = np.abs(phase) > 1e-12
    comb[apart] = np.sin(np.pi * windows * phase[apart]) / np.sin(np.pi * phase[apart])
    return (width * np.sinc(freq * width) * comb) ** 2


def chopped_weight(freq, windows, period=PERIOD, width=WIDTH):
    """|W(f)|^2 of a generator whose sign flips at the middle of the conversion: the windows of the first half
    count +1 and those of the second half -1."""
    if windows < 2 or windows % 2:
        raise BenchError(f"{windows} windows have no middle for the chop")
    freq = np.asarray(freq, dtype=float)
    flip = 4 * np.sin(np.pi * freq * windows * period / 2) ** 2
    return window_weight(freq, windows // 2, period, width) * flip


def density_at(freq, density, grid):
    """The spectrum on the grid, linear in log frequency and held at its ends."""
    return np.interp(np.log(np.maximum(grid, freq[0])), np.log(freq), density)


def integration_pieces(start, top, windows, period):
    """Pieces of the grid, each starting where the last ended: every lobe of the comb gets LOBE_POINTS points,
    and the first NEAR_LOBES lobes also a log grid from start, since flicker changes fast there."""
    step = 1 / (windows * period * LOBE_POINTS)
    count = int(top / step)
    if count < 1:
        raise BenchError(f"the spectrum ends at {top:g} Hz, below one lobe of {windows} windows")
    near = min(NEAR_LOBES * LOBE_POINTS, count)
    grid = np.arange(near + 1) * step
    if start < grid[-1]:
        decades = math.log10(grid[-1] / start)
        grid = np.union1d(grid, np.geomspace(start, grid[-1], max(2, int(decades * LOG_POINTS_PER_DECADE) + 1)))
    yield grid
    for first in range(near, count, CHUNK_POINTS):
        yield np.arange(first, min(first + CHUNK_POINTS, count) + 1) * step


def charge_variance(freq, density, windows, period=PERIOD, width=WIDTH, chopped=False):
    """var(Q) of a conversion's charge for a one-sided current density, held flat below its first
    frequency and above its last. With chopped, the generator's sign flips at the middle of the conversion.

    Holding flicker flat below the first frequency errs low for drift slower than about a second."""
    freq, density = checked_spectrum(freq, density)
    weighting = chopped_weight if chopped else window_weight
    variance = weight = 0.0
    for grid in integration_pieces(freq[0], freq[-1], windows, period):
        shape = weighting(grid, windows, period, width)
        variance += np.trapezoid(density_at(freq, density, grid) * shape, grid)
        weight += np.trapezoid(shape, grid)

    # above the last frequency the windows pass what Parseval leaves of windows * width / 2, chopped or not
    variance += density[-1] * max(windows * width / 2 - weight, 0.0)
    return float(variance)


def mixed_density(low, high, mu):
    """Density of a window with bs low weighted by 1 - mu, and with bs high by mu."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape:
        raise BenchError("the spectra with bs low and high have different frequencies")
    if not 0 < mu < 1:
        raise BenchError(f"the ones density {mu} lies outside 0 to 1")
    return (1 - mu) * low + mu * high


def flicker_density(low, high, mu):
    """Density of slow generators (rows, summed) that hold still across the windows, so that each drives the
    charge of a conversion as N Tw ((1 - mu) g_low + mu g_high) n: ((1 - mu) sqrt(low) + mu sqrt(high))^2.

    .noise gives |g| alone, so adding the two states' magnitudes is an upper bound for a device that feeds
    both. The deviation of the bs pattern from mu is first-order shaped and is left out, which errs low by a
    fraction of a window's charge against N of them."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape:
        raise BenchError("the flicker with bs low and high has different shapes")
    if np.any(low < 0) or np.any(high < 0):
        raise BenchError("a flicker density is negative")
    if not 0 < mu < 1:
        raise BenchError(f"the ones density {mu} lies outside 0 to 1")
    combined = ((1 - mu) * np.sqrt(low) + mu * np.sqrt(high)) ** 2
    return combined if combined.ndim < 2 else combined.sum(axis=0)


def leaf_paths(afe):
    """Instance path in the deck of each leaf that holds chopped devices, from its one instance in fervane_afe."""
    paths = {}
    for cell in sorted({nets.cell for nets in CHOPPED}):
        names = [line.split()[0] for line in subcircuit_lines(afe, "fervane_afe")
                 if line.startswith("x") and [word for word in line.split() if "=" not in word][-1] == cell]
        if len(names) != 1:
            raise BenchError(f"fervane_afe holds {len(names)} instances of {cell}, not one")
        paths[cell] = f"xafe.{names[0]}"
    return paths


def chopped_devices(netlist, paths):
    """Noise names of the mirror halves that chop swaps, found by their nets in the netlist that is simulated.
    Each half of each leaf must be there."""
    return {f"onoise.m.{paths[nets.cell]}.{device.name}.m{device.model}"
            for nets in CHOPPED for device in find_devices(netlist, nets)}


def noise_parts(low, high, mu, chopped):
    """Densities of the white generators, of the flicker that chop leaves alone and of the flicker of the
    chopped devices, from the generators of each state by (device, generator)."""
    if low.keys() != high.keys():
        raise BenchError("the noise plots with bs low and high hold different generators")
    flicker = {device for device, generator in low if generator == FLICKER}
    missing = sorted(chopped - flicker)
    if missing:
        raise BenchError(f"the noise plots hold no flicker of the chopped device {missing[0]}")
    size = len(next(iter(low.values())))

    def stacked(state, keys):
        return np.array([state[key] for key in keys]).reshape(len(keys), size)

    white = [key for key in low if key[1] != FLICKER]
    still = [key for key in low if key[1] == FLICKER and key[0] not in chopped]
    swapped = [key for key in low if key[1] == FLICKER and key[0] in chopped]
    return {
        "white": mixed_density(stacked(low, white).sum(axis=0), stacked(high, white).sum(axis=0), mu),
        "flicker": flicker_density(stacked(low, still), stacked(high, still), mu),
        "chopped": flicker_density(stacked(low, swapped), stacked(high, swapped), mu),
    }


def same_frequencies(low, high):
    if low.shape != high.shape or not np.allclose(low, high, rtol=1e-9):
        raise BenchError("the spectra with bs low and high have different frequencies")
    return low


def loop_currents(into_low, into_high):
    """IX, IS and mu from the current into vg with bs low (IX) and high (IX - IS)."""
    ix = np.asarray(into_low, dtype=float)
    is_ = ix - np.asarray(into_high, dtype=float)
    if np.any(ix <= 0) or np.any(is_ <= ix):
        raise BenchError(f"ix {ix} and is {is_}: a window with bs high would not lower vint")
    return ix, is_, ix / is_


def count_rms(variance, is_a, width=WIDTH):
    """rms deviation of the ones count: the charge against one window of IS."""
    if not (math.isfinite(variance) and variance >= 0 and is_a > 0):
        raise BenchError(f"var(Q) {variance} or is {is_a} is not usable")
    return math.sqrt(variance) / (is_a * width)


def comparator_sigma(temp_k, capacitance):
    """Upper estimate of the comparator's input noise, sqrt(4 kT / C) on the lighter integration node.

    Half is the kT/C of both nodes taken to the input at unity gain, and half stands for the input pair's
    noise over the integration phase, which stays below it for an integration gain of two or more."""
    if not (temp_k > 0 and capacitance > 0):
        raise BenchError(f"no kT/C for {temp_k} K and {capacitance} F")
    return math.sqrt(4 * BOLTZMANN * temp_k / capacitance)


def comparator_counts(sigma_v, is_a, width=WIDTH, cint=CINT):
    """A comparator error reaches the count only through the last residue, in steps of IS Tw / Cint."""
    if not (sigma_v >= 0 and is_a > 0):
        raise BenchError(f"sigma {sigma_v} or is {is_a} is not usable")
    return sigma_v * cint / (is_a * width)


def resolution_c(counts, windows, slope):
    if not slope > 0:
        raise BenchError(f"mu falls or stands still with temperature (slope {slope})")
    return counts / windows / slope


def noise_ratio(density, resistance, temp_k):
    """Noise density of a resistor over 4kTR."""
    if not (resistance > 0 and temp_k > 0 and math.isfinite(density)):
        raise BenchError(f"no 4kTR ratio for {density} V^2/Hz, {resistance} Ohm and {temp_k} K")
    return density / (4 * BOLTZMANN * temp_k * resistance)


def check_state(table, vdd, source):
    ns2_mv = table[:, PROBES.index("v(xafe.xbias.ns2)") + 1] * 1e3
    en_late = table[:, PROBES.index("v(en_late)") + 1]
    if ns2_mv.min() < GOOD_STATE_MV:
        raise BenchError(f"{source}: the ptat core is not in its good state (ns2 {ns2_mv.min():.1f} mV)")
    if en_late.min() < vdd / 2:
        raise BenchError(f"{source}: en_late is low ({en_late.min():.2f} V), so the logic nets were not passed")
    return float(ns2_mv.min())


def environment_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise BenchError(f"{name} must be set to a number") from None


def report(name, value, note):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}  {note}")


def main():
    work, header, netlist = command_files()
    vdd = environment_number("SIGNOFF_VDD")
    temp_c = corner_temperature(header.read_text(), os.environ.get("SIGNOFF_TEMP"))
    temp_k = temp_c + KELVIN
    netlist_text = netlist.read_text()
    node_f = integration_capacitance(netlist_text)
    unit = resistor_unit(RES_ARRAY.read_text())
    afe = AFE.read_text()
    chopped = chopped_devices(netlist_text, leaf_paths(afe))

    sensed = work / SENSED_COPY
    sensed.write_text(sensed_copy(afe))
    for name in outputs():
        (work / name).unlink(missing_ok=True)
    (work / f"{NAME}.sp").write_text(deck(header, netlist, sensed, vdd, unit))
    run_ngspice(work, NAME)

    # dc
    columns = [*PROBES, "v(rtop)"]
    operating = {state: read_table(work / f"op_{state}.dat", columns, rows=1) for state in STATES}
    sweeps = {state: read_table(work / f"temps_{state}.dat", PROBES, scale="temp-sweep", rows=len(SLOPE_TEMPS_C))
              for state in STATES}
    for state in STATES:
        if not np.allclose(sweeps[state][:, 0], SLOPE_TEMPS_C):
            raise BenchError(f"temps_{state}.dat is not at {SLOPE_TEMPS_C} C")
    ns2_mv = min(check_state(table, vdd, f"bs {state}")
                 for tables in (operating, sweeps) for state, table in tables.items())
    sensed_column = PROBES.index("v(xafe.isense)") + 1
    ix, is_, mu = (float(value) for value in loop_currents(operating["low"][0, sensed_column],
                                                           operating["high"][0, sensed_column]))
    _, _, mu_ends = loop_currents(sweeps["low"][:, sensed_column], sweeps["high"][:, sensed_column])
    slope = float((mu_ends[-1] - mu_ends[0]) / (SLOPE_TEMPS_C[-1] - SLOPE_TEMPS_C[0]))

    # poly unit against 4kTR
    _, poly_density = read_spectrum(work / "noise_poly.dat", 1)
    resistance = operating["low"][0, columns.index("v(rtop)") + 1] / POLY_CURRENT
    poly_ratio = noise_ratio(float(poly_density[0]), resistance, temp_k)

    # current into vg, generator by generator
    points = round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1
    low_freq, low = read_generators(work / "noise_low.dat", points)
    high_freq, high = read_generators(work / "noise_high.dat", points)
    freq = same_frequencies(low_freq, high_freq)
    if not (math.isclose(freq[0], START_HZ, rel_tol=1e-6) and math.isclose(freq[-1], STOP_HZ, rel_tol=1e-6)):
        raise BenchError(f"the noise runs cover {freq[0]:g} to {freq[-1]:g} Hz")

    # The ptat units' rotation every quarter is left out, so their flicker is weighted as if they stood
    # still, which errs high.
    densities = noise_parts(low, high, mu, chopped)

    # a schematic netlist has no wire capacitors, so the floor stands in for the comparator's node
    capacitance = node_f if node_f is not None else NODE_FLOOR_F
    sigma_v = comparator_sigma(temp_k, capacitance)
    comparator = comparator_counts(sigma_v, is_)

    flicker_errs = (f"flicker added by magnitude over the states (high where a device feeds both) and ptat "
                    f"rotation left out err high, flicker held flat below {START_HZ:g} Hz errs low")
    comparator_errs = "4kT/C on the lighter node errs high"
    all_errs = f"{flicker_errs}, {comparator_errs}"
    dc_note = f"dc at {temp_c:g} C, input of the noise estimate, no approximation of its own"
    report("ix_ua", ix * 1e6, dc_note)
    report("is_ua", is_ * 1e6, dc_note)
    report("mu", mu, dc_note)
    report("slope_per_c", slope, f"dc at {SLOPE_TEMPS_C[0]:g} and {SLOPE_TEMPS_C[-1]:g} C, input of the noise "
           "estimate, no approximation of its own")
    report("ns2_min_mv", ns2_mv, "good state of the core in every run of the noise estimate, no approximation")
    report("poly_noise_ratio", poly_ratio, f"res_high_po unit over 4kTR at {POLY_HZ:g} Hz, check of the noise "
           "estimate, no approximation")
    report("chopped_devices", len(chopped), "mirror halves found by their nets, input of the noise estimate, "
           "no approximation")
    report("comparator_node_ff", capacitance * 1e15, "wire capacitance of the lighter integration node, estimate "
           "that errs low, so the comparator noise errs high")
    report("comparator_noise_mv", sigma_v * 1e3, f"rms, upper estimate from sqrt(4kT/C), {comparator_errs}")
    for length, windows in WINDOWS.items():
        counts = {
            "white": count_rms(charge_variance(freq, densities["white"], windows), is_),
            "flicker": count_rms(charge_variance(freq, densities["flicker"], windows), is_),
            "chopped_flicker": count_rms(charge_variance(freq, densities["chopped"], windows, chopped=True), is_),
        }
        current = math.sqrt(sum(count ** 2 for count in counts.values()))
        total = math.hypot(current, comparator)
        if length == "fine":
            notes = {
                "white": "white generators, states weighted exactly",
                "flicker": f"flicker that chop leaves alone, {flicker_errs}",
                "chopped_flicker": "flicker of the chopped mirror halves, added by magnitude over the states, "
                                   "high where a device feeds both",
            }
            for part, count in counts.items():
                report(f"{part}_noise_fine_c", resolution_c(count, windows, slope),
                       f"rms estimate of the {notes[part]}")
            report("current_noise_fine_c", resolution_c(current, windows, slope),
                   f"rms estimate from .noise, {flicker_errs}")
            report("comparator_noise_fine_c", resolution_c(comparator, windows, slope),
                   f"rms estimate from kT/C, {comparator_errs}")
            for part, count in {**counts, "comparator": comparator}.items():
                errs = comparator_errs if part == "comparator" else notes[part]
                report(f"share_{part}_fine", (count / total) ** 2, f"share of the fine count variance, estimate, "
                       f"{errs}")
        report(f"count_noise_{length}", total, f"rms counts, estimate, {all_errs}")
        report(f"resolution_{length}_c", resolution_c(total, windows, slope), f"rms estimate, {all_errs}")

    if poly_ratio < POLY_RATIO_MIN:
        raise BenchError(f"the poly unit makes {poly_ratio:.2f} of 4kTR, so the resistors are too quiet "
                         "for this estimate")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"noise estimate: {error}", file=sys.stderr)
        sys.exit(1)
