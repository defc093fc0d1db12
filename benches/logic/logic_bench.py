#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["model/fervane_afe_model.sv", "rtl/fervane_ctrl.sv"]

# top module, its file, the counts it must print, and counts it may print
BENCHES = {
    "logic_bench": ("benches/logic/logic_bench.sv", ["failures", "checks"],
                    ["clocks_to_done_128", "clocks_to_done_1024", "clocks_to_done_8192", "clocks_to_done_reserved"]),
    "reset_bench": ("benches/logic/reset_bench.sv", ["failures", "unknown_outputs"], []),
}


class BenchError(Exception):
    pass


def read_counts(text, required, optional=()):
    """Counts printed as 'name = N'. A required count must appear exactly once."""
    counts = {}
    for name in [*required, *optional]:
        values = re.findall(rf"^{name} = (.*)$", text, re.M)
        if not values and name not in required:
            continue
        if len(values) != 1:
            raise BenchError(f"{name} is printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise BenchError(f"{name} = {values[0]} is not a count")
        counts[name] = int(values[0])
    return counts


def check_finished(returncode, text):
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    if re.search(r"^(FATAL|ERROR|VVP error)", text, re.M | re.I):
        raise BenchError("the simulation stopped on an error")
    if "$finish called" not in text:
        raise BenchError("the simulation did not reach $finish")


def summarize(logic, reset):
    lines = [
        f"failures = {logic['failures'] + reset['failures']}",
        f"unknown_outputs = {reset['unknown_outputs']}",
        f"checks = {logic['checks']}",
    ]
    lines += [f"{name} = {logic[name]}" for name in BENCHES["logic_bench"][2] if name in logic]
    return lines


def simulate(work, top):
    source, required, optional = BENCHES[top]
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), source, *SOURCES],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}: {build.stdout}{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (work / f"{top}.log").write_text(text)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{top}: {line}", file=sys.stderr)
    check_finished(run.returncode, text)
    return read_counts(text, required, optional)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    logic = simulate(work, "logic_bench")
    reset = simulate(work, "reset_bench")
    if logic["checks"] == 0:
        raise BenchError("logic_bench ran no checks")
    for line in summarize(logic, reset):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
