import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
DESIGN = "fervane_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
TIME_LIMIT_S = 25 * 60
CORES = 2
TO_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}

# a slack this large means the corner timed no path at all
NO_PATH_NS = 1e20


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def count(text, what):
    text = str(text).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"no metric {key}")
    return metrics[key]


# worst slack from corner_timing.tcl, one corner a session

def corner_slacks(text):
    scale = None
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        unit = re.fullmatch(r"time unit (\d+(?:\.\d*)?)(ps|ns|us)", line)
        corner = re.fullmatch(r"corner (\S+) (max|min) (\S+)", line)
        if unit:
            given = float(unit.group(1)) * TO_NS[unit.group(2)]
            if scale is not None and given != scale:
                raise FlowError("corner report: two different time units")
            scale = given
        elif corner:
            name, side, value = corner.groups()
            if name not in CORNERS:
                raise FlowError(f"corner report: unknown corner '{name}'")
            slacks[name, side] = number(value, f"{name} {side} slack")
        else:
            raise FlowError(f"corner report: unparsed line '{line}'")
    if scale is None:
        raise FlowError("corner report: no time unit")

    worst = {}
    for name in CORNERS:
        for side in ("max", "min"):
            if (name, side) not in slacks:
                raise FlowError(f"corner report: no {side} slack at {name}")
            if abs(slacks[name, side]) >= NO_PATH_NS:
                raise FlowError(f"corner report: {name} times no {side} path")
        worst[name] = min(slacks[name, "max"], slacks[name, "min"]) * scale
    return worst


def check_against_metrics(slacks, metrics, tolerance_ns=0.025):
    flow_worst = min(number(str(metric(metrics, key)), key)
                     for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"))
    corner_worst = min(slacks.values())
    if abs(flow_worst - corner_worst) > tolerance_ns:
        raise FlowError(
            f"corner report gives {corner_worst:.4f} ns at worst, the flow's metrics {flow_worst:.4f} ns")


# derates written back from the final timing session

DERATE_SCOPES = {
    "side": ("early", "late"),
    "delay": ("cell_delay", "net_delay"),
    "path": ("data", "clock"),
    "edge": ("rise", "fall"),
}


def derate_pct(sdc_text):
    covered = set()
    deviations = []
    for line in sdc_text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate((?:\s+-\w+)*)\s+(\S+)(\s+\[.*\])?", line)
        if not match:
            raise FlowError(f"session SDC: unparsed line '{line}'")
        flags = set(match.group(1).split())
        if "-cell_check" in flags:
            continue
        value = number(match.group(2), "timing derate")
        choices = []
        for options in DERATE_SCOPES.values():
            named = [option for option in options if f"-{option}" in flags]
            choices.append(named or list(options))
        for side in choices[0]:
            deviations.append(1.0 - value if side == "early" else value - 1.0)
        # derates on named cells or instances set no floor for the design
        if match.group(3) is None:
            covered.update(
                (side, delay, path, edge)
                for side in choices[0] for delay in choices[1]
                for path in choices[2] for edge in choices[3])

    needed = {(side, delay, path, edge)
              for side in DERATE_SCOPES["side"] for delay in DERATE_SCOPES["delay"]
              for path in DERATE_SCOPES["path"] for edge in DERATE_SCOPES["edge"]}
    missing = sorted(needed - covered)
    if missing:
        raise FlowError(f"session SDC: no derate for {' '.join(missing[0])} (and {len(missing) - 1} more)")
    return round(100.0 * min(deviations), 6)


# routing, antenna and layout checks

def violations(route_metrics, drc_count_text):
    drc = count(metric(route_metrics, "detailedroute__route__drc_errors"), "routing DRC errors")
    antenna = count(metric(route_metrics, "detailedroute__antenna__violating__nets"), "antenna nets")
    layout = count(drc_count_text, "KLayout DRC count")
    return drc + antenna + layout


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def collect(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"no {results / name}")

    slacks = corner_slacks("\n".join(read_text(reports / f"6_corner_{name}.rpt") for name in CORNERS))
    check_against_metrics(slacks, read_json(logs / "6_report.json"))
    return {
        "violations": violations(read_json(logs / "5_2_route.json"), read_text(reports / "6_drc_count.rpt")),
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "derate_pct": derate_pct(read_text(reports / "6_final_session.sdc")),
    }


# flow run

def single_thread_deck(flow_home, run_dir):
    deck = read_text(Path(flow_home) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc")
    deck, changed = re.subn(r"^threads\(\d+\)$", "threads(1)", deck, flags=re.MULTILINE)
    if changed != 1:
        raise FlowError("the KLayout deck's threads line was not found")
    path = run_dir / f"{PLATFORM}.lydrc"
    path.write_text(deck)
    return path


def make(flow_home, arguments, step, log, deadline):
    command = ["make", "-C", flow_home, *arguments]
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    try:
        code = process.wait(timeout=max(1.0, deadline - time.monotonic()))
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        try:
            process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        raise FlowError(f"{step} passed the {TIME_LIMIT_S / 60:g} minute limit") from None
    if code != 0:
        raise FlowError(f"{step} failed with exit code {code}")


def run(run_dir):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ('{flow_home}') holds no flow Makefile")

    # stale results would let make skip every stage
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    deck = single_thread_deck(flow_home, run_dir)

    common = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
              f"KLAYOUT_DRC_FILE={deck}"]
    deadline = time.monotonic() + TIME_LIMIT_S
    with open(run_dir / "flow.log", "w") as log:
        make(flow_home, [*common, "finish"], "the flow", log, deadline)
        make(flow_home, [*common, "drc"], "the KLayout DRC", log, deadline)
        for name in CORNERS:
            timing = [f"RUN_SCRIPT={CORNER_TIMING}", f"TIMED_CORNER={name}",
                      f"RUN_LOG_NAME_STEM=6_corner_{name}", "run"]
            make(flow_home, [*common, *timing], f"timing at {name}", log, deadline)
    return collect(work)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(run_dir)
    except FlowError as error:
        print(f"flow: {error} (log in {run_dir / 'flow.log'})", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
