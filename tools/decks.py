import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ROOT_VARIABLE = re.compile(r"\$ROOT\b|\$\{ROOT\}")
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|failed to load|cannot open|mismatched|timestep too small|"
                        r"simulation\(s\) aborted|no such vector|unable to open|is not a valid .* line|"
                        r"^undefined parameter|too (few|many) parameters for subcircuit|is not available or has zero length",
                        re.I | re.M)
INCLUDE = re.compile(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""")


class BenchError(Exception):
    pass


def read_figures(text, names, source):
    """name = value lines, each name exactly once and finite."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in values:
                raise BenchError(f"{source} gives {name} twice")
            try:
                values[name] = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: {name} is {match[2]!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} lacks {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{source} holds a value that is not finite")
    return values


def check_log(text, name):
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"{name}: {line[:200]}")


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


def circuit_lines(source, work):
    """Netlist lines of an include file, with its includes made absolute for a deck in work."""
    circuit = []
    for line in source.read_text().splitlines():
        if line.strip().lower() in (".control", ".end"):
            raise BenchError(f"{source.name} is not a circuit include")
        include = INCLUDE.match(line)
        if include:
            path = source.parent / ROOT_VARIABLE.sub(str(ROOT), include[1])
            if not path.is_file():
                raise BenchError(f"{source.name} includes {include[1]}, which is missing")
            circuit.append(f".include {resolved_include(path, work)}")
        else:
            circuit.append(line)
    return circuit


# niceness of the runs that stand beside the longest one of a sign-off run, the gate-level stretch,
# so that it keeps a core of its own while the shorter runs share the rest
BESIDE_LONGEST = 10


def run_ngspice(work, name, nice=0):
    """Runs work/name.sp on one thread, nice raised by nice, and keeps its log as name.log."""
    if nice < 0:
        raise BenchError(f"{name}: a run may only lower its priority, not raise it by {-nice}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                            preexec_fn=(lambda: os.nice(nice)) if nice else None)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {name}.log")
    check_log(log, f"{name}.log")
    return log
