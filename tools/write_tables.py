#!/usr/bin/env python3
"""Write the results table of README.md and the electrical and length tables of doc/datasheet.rst from a whole signoff run."""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
NOT_RUN = "not run in CI"
LOGS = ("run.log", "command.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN")
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
STRETCH_NOTE = re.compile(r"stretch row (\S+), (\w+)")


class TableError(Exception):
    pass


def read_config(path):
    path = Path(path)
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    rows = {}
    for part in [*(tomllib.loads(Path(name).read_text()) for name in ([includes] if isinstance(includes, str) else includes)), config]:
        for entry in part.get("spec", []):
            rows[entry.get("name")] = entry
    return config.get("name", path.stem), rows


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1].strip():
            raise TableError(f"{path}, line {number}: {','.join(line)!r} is not row, where, value, unit, netlist")
        corner = re.split(r"[ ,]", line[1].strip())[0]
        values.setdefault(line[0], []).append((corner, parse(line[2], f"{path}, line {number}")))
    return values


def parse(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not a finite number")
    return value


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item["status"] for item in spec["items"]}
        verdict = report["verdict"]
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    except (KeyError, TypeError):
        raise TableError(f"{path} has no verdict or no checks.spec.items with a name and status each") from None
    if verdict not in VERDICTS:
        raise TableError(f"{path}: the verdict is {verdict}, and the tables take a whole run that passed or is open")
    for note in spec.get("notes", []):
        if match := STRETCH_NOTE.match(note):
            items[match[1]] = "pass" if match[2] == "met" else "fail"
    return items


def read_pending(path):
    if not path.exists():
        return []
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


class Run:
    """The spec folder of a signoff run, with its report and configuration where the tables need them."""

    def __init__(self, spec, folder=None, config=None):
        self.spec = Path(spec)
        self.folder = folder
        self.config = config
        self.stretch = None
        self.name, self.rows, self.items, self.pending = "", {}, {}, []
        self.leaves = {}
        self.logs = {}
        self.held = None

    @classmethod
    def whole(cls, folder, config):
        folder, config = Path(folder), Path(config)
        for path in (folder, folder / "report.json", folder / "spec" / "values.csv"):
            if not path.exists():
                raise TableError(f"{path} is missing")
        run = cls(folder / "spec", folder, config)
        run.items = read_report(folder / "report.json")
        run.held = read_values(run.spec / "values.csv")
        run.name, run.rows = read_config(config)
        run.pending = read_pending(config.parent / "pending")
        return run

    @classmethod
    def of_stretch(cls, folder):
        folder = Path(folder)
        if not folder.is_dir():
            raise TableError(f"{folder} is missing")
        # signoff sim --out DIR leaves the bench folders in DIR/spec
        return cls(folder / "spec" if (folder / "spec").is_dir() else folder)

    def leaf(self, name):
        if self.folder is None:
            raise TableError(f"{self.spec} has no leaf runs beside it")
        if name not in self.leaves:
            self.leaves[name] = Run.whole(self.folder.parent / name, self.config.parent / f"{name}.toml")
        return self.leaves[name]

    def values(self, name):
        if self.held is None:
            path = self.spec / "values.csv"
            if not path.exists():
                raise TableError(f"{path} is missing")
            self.held = read_values(path)
        if name not in self.held:
            raise TableError(f"{self.spec / 'values.csv'} holds no row {name}")
        return self.held[name]

    def row(self, name):
        if name not in self.rows:
            raise TableError(f"{self.config} has no row {name}")
        return self.rows[name]

    def status(self, name, stretch):
        if name not in self.items:
            raise TableError(f"{self.folder / 'report.json'} judged no row {name}")
        if self.items[name] == "pass":
            return "met"
        for key in self.pending:
            own = re.fullmatch(rf"{re.escape(name)}(?:_at_(\w+))?", key)
            if own:
                return "not met" + (f" at {own[1].replace('_', ' ')}" if own[1] else "") + " (pending)"
            parts = key.split(":")
            if len(parts) in (2, 3) and fnmatch.fnmatchcase(self.name, parts[0]) and parts[1] == "spec" and fnmatch.fnmatchcase(name, (parts + ["*"])[2]):
                return "not met (pending)"
        return "not met (stretch)" if stretch else "not met"

    def folders(self, bench, corner):
        folder = self.spec / bench
        if not folder.is_dir():
            raise TableError(f"{folder} is missing")
        # runs at other conditions are CORNER_NAME_VALUE, and mismatch samples are left out
        return sorted(path for path in folder.iterdir() if path.is_dir() and (
            path.name == corner or path.name.startswith(corner + "_") and "_sample_" not in path.name))

    def printed(self, folder):
        if folder not in self.logs:
            logs = [folder / name for name in LOGS if (folder / name).exists()]
            if not logs:
                raise TableError(f"{folder} holds neither {' nor '.join(LOGS)}")
            found = {}
            for log in logs:
                for line in log.read_text(errors="replace").splitlines():
                    if match := PRINTED.match(line):
                        found.setdefault(match[1].lower(), []).append((match[2], log))
            self.logs[folder] = found
        return self.logs[folder]

    def figure(self, folder, name):
        printed = self.printed(folder).get(name.lower())
        if printed is None:
            return None
        # as signoff judges it, the last value printed under the name, and every one a number
        return [parse(text, f"{log}: {name}") for text, log in printed][-1]

    def figures(self, folders, name):
        """The figure of each folder, every one of which must print it."""
        values = []
        for folder in folders:
            value = self.figure(folder, name)
            if value is None:
                raise TableError(f"{folder} prints no {name}")
            values.append(value)
        return values


def number(value, signed=False):
    if value == int(value) and abs(value) < 1e4:
        text = str(abs(int(value)))
    else:
        rounded = float(f"{abs(value):.3g}")
        if rounded < 1e-3:
            mantissa, exponent = f"{abs(value):.2e}".split("e")
            text = f"{mantissa}e{int(exponent)}"
        else:
            text = f"{rounded:.{max(0, 2 - math.floor(math.log10(rounded)))}f}"
    if value < 0:
        return "-" + text
    return "+" + text if signed and value > 0 else text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


class Source:
    def __or__(self, other):
        return Either(self, other)


class Either(Source):
    def __init__(self, first, second):
        self.first, self.second = first, second

    def cell(self, run, corner, unit, optional=False):
        text = self.first.cell(run, corner, unit, optional=True)
        return self.second.cell(run, corner, unit, optional) if text is None else text


class Row(Source):
    """A row of the specification, as its worst value at the corner, or every statistic of a sampled row."""

    def __init__(self, name):
        self.leaf, _, self.name = name.rpartition(":")

    def cell(self, run, corner, unit, optional=False):
        run = run.leaf(self.leaf) if self.leaf else run
        row = run.row(self.name)
        values = [value for where, value in run.values(self.name) if where == corner]
        if not values:
            return None
        if row.get("statistic"):
            return with_unit(", ".join(number(value, signed=True) for value in sorted(values)), unit)
        if ("max" in row) == ("min" in row):
            raise TableError(f"row {self.name} needs exactly one of min and max for its worst value")
        return with_unit(number(max(values) if "max" in row else min(values)), unit)


class Figure(Source):
    """Figures printed by a bench at the corner, in the order named and then of the conditions."""

    def __init__(self, *names, signed=False, span=False):
        self.names, self.signed, self.span = names, signed or span, span

    def cell(self, run, corner, unit, optional=False):
        values = []
        for name in self.names:
            bench, _, figure = name.partition(".")
            folders = run.folders(bench, corner)
            if not folders:
                return None
            for folder in folders:
                value = run.figure(folder, figure)
                if value is None:
                    if optional:
                        return None
                    raise TableError(f"{folder} prints no {figure}")
                values.append(value)
        if self.span:
            return with_unit(f"{number(min(values), True)} to {number(max(values), True)}", unit)
        return with_unit(", ".join(number(value, self.signed) for value in values), unit)


class Stretch(Source):
    """The same from the stretch run, in brackets, as CI does not make it."""

    def __init__(self, inner):
        self.inner = inner

    def cell(self, run, corner, unit, optional=False):
        if run.stretch is None:
            return NOT_RUN
        text = self.inner.cell(run.stretch, corner, unit)
        return NOT_RUN if text is None else f"({text})"


class Samples(Source):
    """The largest of a figure over the mismatch samples at the corner."""

    def __init__(self, name):
        self.bench, _, self.name = name.partition(".")

    def cell(self, run, corner, unit, optional=False):
        folder = run.spec / self.bench
        samples = sorted(folder.glob(f"{corner}_sample_*")) if folder.is_dir() else []
        if not samples:
            return None
        return with_unit(number(max(run.figures(samples, self.name))), unit)


class OutsideCI(Source):
    def cell(self, run, corner, unit, optional=False):
        return NOT_RUN


def row(name):
    return Row(name)


def figure(*names, signed=False):
    return Figure(*names, signed=signed)


def span(*names):
    return Figure(*names, span=True)


def stretch(source):
    return Stretch(Figure(source) if isinstance(source, str) else source)


OUTSIDE_CI = OutsideCI()


class Result:
    """A line of the README's results table. Its row is the first word of the label."""

    def __init__(self, label, words, limit, otherwise=None):
        self.label, self.words, self.limit = label, words, limit
        self.name = label.split()[0]
        self.source = row(self.name) if otherwise is None else row(self.name) | otherwise

    def cells(self, run):
        values = [self.source.cell(run, corner, "") or "" for corner in CORNERS]
        return [self.label, self.words, self.limit, *values, run.status(self.name, run.row(self.name).get("stretch", False))]


class Parameter:
    """A line of the datasheet's electrical table."""

    def __init__(self, words, source, unit, limit, where):
        self.words, self.source, self.unit, self.limit, self.where = words, source, unit, limit, where

    def cells(self, run):
        values = [self.source.cell(run, corner, self.unit) or "" for corner in CORNERS]
        return [self.words, *values, self.limit, self.where]


class Mode:
    """A line of the datasheet's table of conversion lengths, each error the largest over the corners."""

    def __init__(self, name, pins, windows):
        self.name, self.pins, self.windows = name, pins, windows

    def worst(self, run, name):
        bench, _, figure_name = name.partition(".")
        values = [value for corner in CORNERS for value in run.figures(run.folders(bench, corner), figure_name)]
        if not values:
            raise TableError(f"no corner of {run.spec / bench} prints {figure_name}")
        return max(values)

    def cells(self, run):
        slope = Figure("model_trim.slope_per_c").cell(run, "tt", "")
        if slope is None:
            raise TableError(f"{run.spec / 'model_trim'} has no tt run")
        energy = Figure(f"conversion.energy_wake_{self.name}_nJ").cell(run, "tt", "nJ")
        return [f"{self.name} ({self.pins})", str(self.windows), with_unit(number(1 / (float(slope) * self.windows)), "C"),
                f"{self.windows + 20} clocks", energy or NOT_RUN,
                *(with_unit(number(self.worst(run, f"model_trim.{self.name}_{kind}_max_c")), "C")
                  for kind in ("two_point", "corrected", "one_point")),
                with_unit(number(self.worst(run, f"noise.resolution_{self.name}_c")), "C")]


# README.md, results
RESULTS = [
    Result("startup_time", "startup.settle_us, en pin to 1% of the PTAT current, worst of 1.62 and 1.98 V", "at most 10 us"),
    Result("startup_path_current", "startup.kick_current_nA after settling", "at most 1 nA"),
    Result("converting_current", "conversion.idd_uA, front end at the largest of 0, 35 and 70 C plus the gate-level logic's own current", "at most 20 uA at tt", otherwise=stretch("conversion.idd_uA")),
    Result("shutdown_current", "shutdown.idd_nA, en low, clk running, settled, gate-level logic behind the header", "at most 100 nA at fast"),
    Result("supply_sensitivity", "supply.shift_c, 1.62 to 1.98 V at 35 C, four rotation states averaged", "at most 0.5 C"),
    Result("ota_phase_margin", "ota_loop.pm_deg, reset switch open", "at least 60 deg"),
    Result("ctat_phase_margin", "ctat_loop.pm_deg", "at least 60 deg"),
    Result("code_monotonic", "conversion.code_step_min", "at least 1 count"),
    Result("code_span", "conversion.code_span", "at least 8 counts at tt", otherwise=figure("conversion.code_span")),
    Result("trimmed_inaccuracy", "model_trim.error_max_c, 0 to 70 C after the two-point trim, model", "at most 2 C"),
    Result("untrimmed_spread", "model_trim.untrimmed_c, 3 sigma about the mean of 30 seeds at tt, before trim, model", "at most 6 C"),
    Result("model_agreement", "conversion.error_max_counts, model against transistor codes at 0, 35 and 70 C", "at most 2 counts"),
    Result("one_point_inaccuracy (project)", "model_trim.one_point_max_c, 0 to 70 C after the one-point trim, c0 from a fine conversion at 35 C, 1024-clock readings, model", "at most 1.5 C"),
    Result("one_point_spread (project)", "model_trim.one_point_max_c, the same in each of 30 mismatch samples at tt, largest, model", "at most 2 C in each", otherwise=Samples("model_trim.one_point_max_c")),
    Result("fine_inaccuracy (project)", "model_trim.fine_two_point_max_c, 0 to 70 C after the two-point trim, 8192-clock conversions, model", "at most 0.35 C"),
    Result("fine_corrected_inaccuracy (project)", "model_trim.fine_corrected_max_c, the same with the curvature term, model", "at most 0.15 C"),
    Result("fine_resolution (stretch)", "noise.resolution_fine_c, rms in the fine length, an estimate from .noise", "at most 0.03 C"),
    Result("trimmed_inaccuracy_mid (stretch)", "model_trim.error_mid_max_c, 30 to 45 C after trim, model", "at most 0.5 C"),
    Result("loop_model_agreement (project)", "conversion.loop_model_max_c, the loop's own ratio from its charge balance against the model's, as temperature, largest of 0, 35 and 70 C", "at most 0.3 C"),
    Result("conversion_energy (stretch)", "conversion.energy_nJ", "at most 30 nJ at tt", otherwise=stretch("conversion.energy_nJ")),
    Result("logic_bench", "logic_bench.failures, self-checking bench around the model, every length", "0"),
    Result("logic_reset", "logic_bench.unknown_outputs, Icarus reset from an unknown start", "0"),
    Result("flow_violations", "flow.violations, routing, antenna and KLayout DRC of the routed logic", "0"),
    Result("flow_slack_slow", "flow.slack_slow_ns, worst setup or hold slack, ss 1.44 V -40 C Liberty", "at least 0 ns"),
    Result("flow_slack_fast", "flow.slack_fast_ns, worst setup or hold slack, ff 1.95 V -40 C Liberty", "at least 0 ns"),
    Result("flow_derate", "flow.derate_pct, early and late, read back from the final timing session", "at least 5%"),
]

# doc/datasheet.rst, electrical characteristics
EXTRACTED = "schematic with extracted signal path"
ELECTRICAL = [
    Parameter("supply current while converting, whole IP (conversion.idd_uA)", row("converting_current") | stretch("conversion.idd_uA"), "uA", "20 uA at tt", f"{EXTRACTED}, logic gates over the stretch"),
    Parameter("of which the front end, largest of 0, 35 and 70 C (conversion.frontend_uA)", figure("conversion.frontend_uA"), "uA", "", f"{EXTRACTED}, d_cosim logic"),
    Parameter("of which the logic's gates (conversion.logic_uA)", figure("conversion.logic_uA") | stretch("conversion.logic_uA"), "uA", "", "standard-cell logic, 8 windows at 70 C"),
    Parameter("supply current during the wake, front end (conversion.wake_uA)", figure("conversion.wake_uA"), "uA", "", EXTRACTED),
    Parameter("shut-down current, en low, clk running, settled (shutdown.idd_nA)", row("shutdown_current"), "nA", "100 nA at fast", f"{EXTRACTED}, standard-cell logic"),
    Parameter("en edge to PTAT current within 1%, worst of 1.62 and 1.98 V (startup.settle_us)", row("startup_time"), "us", "10 us", EXTRACTED),
    Parameter("current in the start-up path once settled (startup.kick_current_nA)", row("startup_path_current"), "nA", "1 nA", EXTRACTED),
    Parameter("en edge to en_late (startup.en_late_us, 1.62 and 1.98 V)", figure("startup.en_late_us"), "us", "", EXTRACTED),
    Parameter("ratio shift from 1.62 to 1.98 V at 35 C, as temperature (supply.shift_c)", row("supply_sensitivity"), "C", "0.5 C", EXTRACTED),
    Parameter("integrator loop phase margin, reset switch open (ota_loop.pm_deg)", row("ota_phase_margin"), "deg", "60 deg", EXTRACTED),
    Parameter("CTAT loop phase margin (ctat_loop.pm_deg)", row("ctat_phase_margin"), "deg", "60 deg", EXTRACTED),
    Parameter("fast-length codes at 0, 35 and 70 C, before trim (conversion.code_0c to code_70c)", figure("conversion.code_0c", "conversion.code_35c", "conversion.code_70c"), "", "rising", EXTRACTED),
    Parameter("smallest code step, fast length (conversion.code_step_min)", row("code_monotonic"), "", "1", EXTRACTED),
    Parameter("model code against transistor code, fast length (conversion.error_max_counts)", row("model_agreement"), "", "2", "model and transistors"),
    Parameter("largest error from 0 to 70 C after trim (model_trim.error_max_c)", row("trimmed_inaccuracy"), "C", "2 C", "model, 1024 clocks"),
    Parameter("largest error from 30 to 45 C after trim (model_trim.error_mid_max_c)", row("trimmed_inaccuracy_mid"), "C", "0.5 C, stretch", "model, 1024 clocks"),
    Parameter("curvature of the ratio from its 0 to 70 C chord (model_trim.curvature_c)", figure("model_trim.curvature_c"), "C", "", "transistor currents"),
    Parameter("largest error from 0 to 70 C after the one-point trim (model_trim.one_point_max_c)", row("one_point_inaccuracy"), "C", "1.5 C, project row", "model, c0 fine, readings 1024 clocks"),
    Parameter("largest error from 0 to 70 C after the two-point trim, fine length (model_trim.fine_two_point_max_c)", row("fine_inaccuracy"), "C", "0.35 C, project row", "model, 8192 clocks"),
    Parameter("the same with the curvature term (model_trim.fine_corrected_max_c)", row("fine_corrected_inaccuracy"), "C", "0.15 C, project row", "model, 8192 clocks"),
    Parameter("rms resolution, fine length (noise.resolution_fine_c)", row("fine_resolution"), "C", "0.03 C, stretch", "estimate from .noise, errs high"),
    Parameter("spread at 35 C before trim, 3 sigma about the mean of 30 samples (model_trim.untrimmed_c)", row("untrimmed_spread") | OUTSIDE_CI, "C", "6 C at tt", "model fed by transistor mismatch, 30 samples in CI at tt only"),
    Parameter("integrator output about vcm (conversion.vint_min, vint_max)", figure("conversion.vint_min", "conversion.vint_max", signed=True), "V", "0.15 V budget", EXTRACTED),
    Parameter("the loop's own ratio against the model's, as temperature, 0 to 70 C (conversion.loop_model_0c to 70c)", span("conversion.loop_model_0c", "conversion.loop_model_35c", "conversion.loop_model_70c"), "C", "0.3 C, project row", "transistor conversions against the model"),
    Parameter("the loop's own shift from 1.62 to 1.98 V at 35 C (conversion.loop_supply_shift_c)", stretch("conversion.loop_supply_shift_c"), "C", "", "transistor conversions at 1.62 and 1.98 V, `make stretch-corners`"),
    Parameter("comparator, time to resolve 1 mV (strongarm.resolve_time)", row("strongarm:resolve_time"), "ns", "10 ns, leaf row", "extracted strongarm, run of signoff/strongarm.toml"),
    Parameter("conversion energy, first window to done (conversion.energy_nJ)", row("conversion_energy") | stretch("conversion.energy_nJ"), "nJ", "30 nJ at tt, stretch", f"{EXTRACTED}, logic gates over the stretch"),
    Parameter("energy with the wake, en edge to done (conversion.energy_wake_nJ)", figure("conversion.energy_wake_nJ") | stretch("conversion.energy_wake_nJ"), "nJ", "", f"{EXTRACTED}, logic gates over the stretch"),
    Parameter("logic rail dip at the clock edges (conversion.logic_rail_drop_mv)", figure("conversion.logic_rail_drop_mv") | stretch("conversion.logic_rail_drop_mv"), "mV", "50 mV budget", "standard-cell logic, 8 windows at 70 C"),
]

# doc/datasheet.rst, conversion lengths
MODES = [Mode("fast", "01", 128), Mode("default", "00 or 11", 1024), Mode("fine", "10", 8192)]
MODE_HEADINGS = ["length (pins)", "windows", "LSB at tt", "en_late to done", "energy with the wake at tt",
                 "error after the two-point trim", "with the curvature term", "after the one-point trim",
                 "rms resolution, estimate"]

README_MARKERS = ("<!-- results table: begin -->", "<!-- results table: end -->")
MODES_MARKERS = (".. length table: begin", ".. length table: end")
DATASHEET_MARKERS = (".. electrical table: begin", ".. electrical table: end")


def results_block(run, lines, note):
    out = [f"<!-- {note} -->", "| row | figure | limit | " + " | ".join(CORNERS) + " | status |", "|---" * (len(CORNERS) + 4) + "|"]
    for line in lines:
        out.append("|" + "|".join(f" {cell} " if cell else " " for cell in line.cells(run)) + "|")
    return out + [""]


def electrical_block(run, lines, note):
    out = [f".. {note}", "", ".. list-table::", "   :header-rows: 1", "   :widths: 30 10 10 10 14 26", ""]
    for cells in [["parameter", *CORNERS, "limit", "source"]] + [line.cells(run) for line in lines]:
        out += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def modes_block(run, lines, note):
    out = [f".. {note}", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [MODE_HEADINGS] + [line.cells(run) for line in lines]:
        out += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def replace_block(path, text, markers, block):
    lines = text.split("\n")
    found = [[number for number, line in enumerate(lines) if line.rstrip() == marker] for marker in markers]
    for marker, numbers in zip(markers, found):
        if len(numbers) != 1:
            raise TableError(f"{path} holds the line {marker!r} {len(numbers)} times, not once")
    begin, end = found[0][0], found[1][0]
    if end < begin:
        raise TableError(f"{path}: {markers[1]!r} comes before {markers[0]!r}")
    return "\n".join(lines[:begin + 1] + block + lines[end:])


def main(argv=None, results=None, electrical=None, modes=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of a whole signoff run, such as build/signoff/fervane")
    parser.add_argument("--stretch", help="spec folder of a signoff sim run of the conversion bench with FERVANE_STRETCH=all")
    parser.add_argument("--check", action="store_true", help="write nothing, and exit 1 if a file would change")
    parser.add_argument("--config", default="signoff/fervane.toml")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    results = RESULTS if results is None else results
    electrical = ELECTRICAL if electrical is None else electrical
    modes = MODES if modes is None else modes

    try:
        run = Run.whole(args.run, args.config)
        if args.stretch:
            run.stretch = Run.of_stretch(args.stretch)
            run.stretch.config, run.stretch.rows = run.config, run.rows
        note = f"written by tools/write_tables.py from {run.spec / 'values.csv'}"
        if run.stretch:
            note += f", with the bracketed figures from {run.stretch.spec}"
        note += ", not to be edited by hand"
        blocks = {Path(args.readme): [(README_MARKERS, results_block(run, results, note))],
                  Path(args.datasheet): [(DATASHEET_MARKERS, electrical_block(run, electrical, note))]}
        if modes:
            blocks[Path(args.datasheet)].append((MODES_MARKERS, modes_block(run, modes, note)))
        outputs = []
        for path, parts in blocks.items():
            text = new = path.read_text()
            for markers, block in parts:
                new = replace_block(path, new, markers, block)
            outputs.append((path, text, new))
    except (OSError, TableError, tomllib.TOMLDecodeError, UnicodeDecodeError, csv.Error) as error:
        print(f"write_tables: {error}", file=sys.stderr)
        return 2

    changed = [(path, new) for path, old, new in outputs if new != old]
    if args.check:
        for path, _ in changed:
            print(f"write_tables: {path} would change", file=sys.stderr)
        return 1 if changed else 0
    for path, new in changed:
        path.write_text(new)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
