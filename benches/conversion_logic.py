import re

from tools.decks import BenchError

LINK = re.compile(r"\bctrl_link\s*$")

# the stretch: en, wake and reset, then the first 8 windows of a conversion in the fast length
STRETCH = "stretch"
STRETCH_TEMP_C = 70
STRETCH_WINDOWS = 8
STOP_US = 34
CLOCK_US = 1.0
WAKE_CLOCKS = 20
EN_EDGE_US = 1
FIGURES = "figures.txt"
STRETCH_FIGURES = ["en_late_at", "gates_start_at", "gates_avg", "gates_wake_avg", "rail_min", "mode0_level", "mode1_level"]
# the length register of the synthesised logic, by its net names in the yosys netlist
MODE_NETS = ["xlogic.xgates.mode.0", "xlogic.xgates.mode.1"]
LOW = 0.2
HIGH = 0.8


def gate_level_circuit(circuit):
    """The conversion circuit with the standard-cell logic in place of the d_cosim link."""
    circuit = list(circuit)
    swapped = []
    for index, line in enumerate(circuit):
        if LINK.search(line):
            opening = index
            while opening > 0 and circuit[opening].startswith("+"):
                opening -= 1
            if not circuit[opening].lower().startswith("xlogic"):
                raise BenchError("the ctrl_link line of the conversion circuit is not part of xlogic")
            swapped.append(index)
            circuit[index] = LINK.sub("ctrl_gates", line)
    if len(swapped) != 1:
        raise BenchError(f"the conversion circuit instantiates ctrl_link {len(swapped)} times, not once")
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
        f"save v(en_late) v(cmp_en) v(vddl) i(v.xlogic.vgates) {' '.join(f'v({net})' for net in MODE_NETS)}",
        f"option temp={STRETCH_TEMP_C}",
        f"tran 10n {STOP_US}u",
        "* en_late can cross half the rail for a few ns during the supply ramp, with en low",
        f"meas tran en_late_at when v(en_late)={half} rise=1 td={EN_EDGE_US}u",
        f"meas tran gates_start_at when v(cmp_en)={half} rise=1",
        f"let stretch_end = gates_start_at + {STRETCH_WINDOWS * CLOCK_US}u",
        "meas tran gates_avg avg i(v.xlogic.vgates) from=gates_start_at to=stretch_end",
        "meas tran rail_min min v(vddl) from=gates_start_at to=stretch_end",
        f"meas tran gates_wake_avg avg i(v.xlogic.vgates) from={EN_EDGE_US}u to=gates_start_at",
        *(f"meas tran mode{bit}_level find v({net}) at=stretch_end" for bit, net in enumerate(MODE_NETS)),
        f"print {' '.join(STRETCH_FIGURES)} > {FIGURES}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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


def is_high(level, vdd, what):
    """A logic level as high or low, and neither an error."""
    if level > HIGH * vdd:
        return True
    if level <= LOW * vdd:
        return False
    raise BenchError(f"{what} is at {level:.3f} V, neither low nor high")


def captured_length(stretch, vdd):
    """The length that the gate-level logic holds in its mode register, from its two levels."""
    return sum(1 << bit for bit in range(len(MODE_NETS))
               if is_high(stretch[f"mode{bit}_level"], vdd, f"mode[{bit}] of the gate-level logic"))
