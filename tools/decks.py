import dataclasses
import itertools
import math
import os
import re
import string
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


def read_figures(text, names, source, windows=False):
    """name = value lines, each name exactly once and finite. With windows, a line may end in the
    window that ngspice prints after an averaging measure (from= ... to= ...)."""
    values = {}
    tail = r"(\s+from=.*)?" if windows else ""
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+){tail}\s*", line)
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


@dataclasses.dataclass(frozen=True)
class Nets:
    """A transistor of a leaf as its terminals' nets and its model describe it."""

    cell: str
    model: str
    gate: str
    drain: str
    source: str


@dataclasses.dataclass(frozen=True)
class Found:
    name: str
    model: str
    # drain and source listed the other way round
    flipped: bool


# ix leaves current_switch through xtxg into vg, and is through xtsd out of the dump node, or
# through xtsg out of vg while phs is high
IX_SWITCH = Nets("current_switch", "sky130_fd_pr__pfet_01v8_lvt", gate="ph1_b", drain="nx", source="vg")
IS_SWITCH = Nets("current_switch", "sky130_fd_pr__nfet_01v8_lvt", gate="phs_b", drain="no", source="dump")
IS_PULL_SWITCH = Nets("current_switch", "sky130_fd_pr__nfet_01v8_lvt", gate="phs", drain="no", source="vg")
SWITCH_PATH = "xafe.xsw"


def subcircuit_lines(netlist, cell):
    """Lines of the one definition of cell, continuations joined and comments dropped, in lower case."""
    lines = re.sub(r"\n\s*\+", " ", netlist.lower()).splitlines()
    opening = [index for index, line in enumerate(lines)
               if re.match(rf"\s*\.subckt\s+{re.escape(cell.lower())}\s", line)]
    if len(opening) != 1:
        raise BenchError(f"the netlist defines {cell} {len(opening)} times, not once")
    body = []
    for line in lines[opening[0] + 1:]:
        line = re.sub(r"\s[$;].*", "", line).strip()
        if re.match(r"\.ends\b", line):
            return body
        if re.match(r"\.subckt\b", line):
            break
        if line and line[0] != "*":
            body.append(line)
    raise BenchError(f"{cell} has no .ends")


def transistors(netlist, cell):
    """(name, drain, gate, source, model) of each instance in cell with four nets, as the kit's transistors have."""
    found = []
    for line in subcircuit_lines(netlist, cell):
        words = line.split()
        if not words[0].startswith("x"):
            continue
        nodes = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
        if len(nodes) == 5:
            found.append((words[0], nodes[0], nodes[1], nodes[2], nodes[4]))
    return found


def find_devices(netlist, nets):
    """Devices of a leaf by the nets on their gate, drain and source, in the netlist that a bench simulates.

    An extraction numbers the devices anew, may list drain and source either way round and may split
    a device into fingers. A device on the nets with another model is an error, as is finding none."""
    ends = {nets.drain.lower(), nets.source.lower()}
    found = []
    for name, drain, gate, source, model in transistors(netlist, nets.cell):
        if gate != nets.gate.lower() or {drain, source} != ends or drain == source:
            continue
        if model != nets.model.lower():
            raise BenchError(f"{nets.cell} device {name} on {nets.gate}, {nets.drain} and {nets.source} is a {model}, "
                             f"not a {nets.model}")
        found.append(Found(name, model, drain != nets.drain.lower()))
    if not found:
        raise BenchError(f"{nets.cell} has no {nets.model} with its gate on {nets.gate} "
                         f"between {nets.drain} and {nets.source}")
    return found


def find_device(netlist, nets):
    """The one device on the nets. Two are an error, since a bench that reads one would miss the other."""
    found = find_devices(netlist, nets)
    if len(found) != 1:
        names = ", ".join(device.name for device in found)
        raise BenchError(f"{nets.cell} has {len(found)} devices with their gate on {nets.gate} "
                         f"between {nets.drain} and {nets.source}, where one is meant: {names}")
    return found[0]


def device_vector(path, device, quantity):
    """ngspice's vector of a kit transistor, such as @m.xafe.xsw.x3.msky130_fd_pr__pfet_01v8_lvt[id]."""
    return f"@m.{path}.{device.name}.m{device.model}[{quantity}]"


def switch_currents(netlist, path=SWITCH_PATH, pull=False):
    """Vectors of the drain currents of the switches that pass ix and is on, and with pull that of
    the switch that pulls is from vg."""
    switches = (IX_SWITCH, IS_SWITCH, IS_PULL_SWITCH) if pull else (IX_SWITCH, IS_SWITCH)
    return tuple(device_vector(path, find_device(netlist, nets), "id") for nets in switches)


def held_front_end(supply="dc {vdd}"):
    """fervane_afe converting with clk held high, as a DC bench takes its currents: en, clk and the logic's
    nets each from a source through 1 kOhm, in state 0 with bs low and int_rst high, and the core's good
    state as nodesets. int_rst keeps Cint shorted, so vg stands where the OTA holds it in a window."""
    lines = [
        f"vsup vdda 0 {supply}",
        "ven enp 0 dc {vdd}",
        "ren enp en 1k",
        "vclk clkp 0 dc {vdd}",
        "rclk clkp clk 1k",
    ]
    for net in ("afe_en", "int_rst", "cmp_en", "bs", "chop", "rot0", "rot1"):
        level = "{vdd}" if net in ("afe_en", "int_rst", "cmp_en") else "0"
        lines += [f"v{net} {net}p 0 dc {level}", f"r{net} {net}p {net}_l 1k"]
    return lines + [
        "xafe en clk 0 0 afe_en_l int_rst_l cmp_en_l bs_l chop_l rot0_l rot1_l 0 0 0 0 0 0 0 0 0 0 0 0 0 0",
        "+ en_late cmp_out length0_l length1_l done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9"
        " code10 code11 code12 vddl vdda 0 fervane_afe",
        "ccmp cmp_out 0 5f",
        "",
        "* good state of the self-biased core",
        ".nodeset v(xafe.vbp)={vdd-0.6} v(xafe.vbpc)={vdd-0.84} v(xafe.vbnc)=1.1 v(xafe.vbn)=0.63",
        "+ v(xafe.xbias.vgn)=0.47 v(xafe.xbias.nd2)=0.47 v(xafe.xbias.ns2)=0.065 v(xafe.cd)=0.9",
        "+ v(xafe.g)=0.38 v(xafe.vcg)={vdd-0.6} v(xafe.ic)=0.72 v(xafe.vcm)=0.87 v(xafe.dump)=0.84",
    ]


def printed_values(text):
    """The lines name = value of an ngspice log, which signoff takes as a deck's figures."""
    return [line.strip() for line in text.splitlines() if re.match(r"\s*[A-Za-z_]\w*\s*=\s*\S", line)]


def command_files():
    """Run folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} must be set")
    return tuple(Path(os.environ[name]).resolve() for name in names)


def filled(path, fields):
    """A deck file with its fields in braces filled in; the bench fills exactly the fields that the file has."""
    text = path.read_text()
    wanted = {field for _, field, _, _ in string.Formatter().parse(text) if field is not None}
    if wanted != set(fields):
        raise BenchError(f"{path.name} has the fields {', '.join(sorted(wanted))}, "
                         f"and its bench fills {', '.join(sorted(fields))}")
    return text.format(**fields)


def command_deck(title, header, netlist, circuit, control):
    """A deck of a command bench: the corner's header, the bench's cells, its circuit and its control text."""
    return "\n".join([title, f".include {header}", f".include {netlist}", *circuit, "",
                      ".control", control.rstrip("\n"), ".endc", ".end", ""])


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
