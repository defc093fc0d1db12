#!/usr/bin/env python3
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.decks import (BenchError, Found, Nets, circuit_lines, command_deck, command_files,  # noqa: E402
                         device_vector, filled, find_device, find_devices, printed_values, read_figures, run_ngspice)

NAME = "startup"
TITLE = "fervane start-up from zero charge, en pin to ptat current"
CIRCUIT = ROOT / "benches/startup.spi"
CONTROL = ROOT / "benches/startup_run.spi"
FIGURES = ["settle_us", "en_late_us", "kick_current_na", "short_low_settle_us", "ramp_settle_us"]

# start-up path: both charge-share switches and the clear switch of the kick capacitor
KICK_PATH = "xafe.xbias.xkick"
KICK = [
    Nets("ptat_kick", "sky130_fd_pr__nfet_01v8", gate="kick", drain="vbp", source="top"),
    Nets("ptat_kick", "sky130_fd_pr__pfet_01v8", gate="kick_b", drain="vbp", source="top"),
    Nets("ptat_kick", "sky130_fd_pr__nfet_01v8", gate="afe_on_b", drain="top", source="vssa"),
]

# pmos cascodes on vbpc as (instance path, cell, drain, source), named as in the schematics for the report only
CASCODE_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
CASCODE_GATE = "vbpc"
CASCODES = {
    "ptat_mirror xpc1": ("xafe.xbias.xmirror", "ptat_mirror", "vbnc", "c1"),
    "ptat_mirror xpc2": ("xafe.xbias.xmirror", "ptat_mirror", "vbp", "c2"),
    "ptat_mirror xpce": ("xafe.xbias.xmirror", "ptat_mirror", "vbn", "c3"),
    "ctat_cell xkd": ("xafe.xctat", "ctat_cell", "vcg", "k1"),
    "ctat_cell xko": ("xafe.xctat", "ctat_cell", "ic", "k2"),
    "current_switch xcx": ("xafe.xsw", "current_switch", "nx", "kx"),
    "current_switch xcy": ("xafe.xsw", "current_switch", "ic", "ky"),
}
# the kick current's window in startup_run.spi: settled, and before en falls at 100 us
QUIET = "from=90u to=99.9u"


@dataclasses.dataclass(frozen=True)
class Cascode:
    label: str
    path: str
    device: Found

    @property
    def key(self):
        return f"{self.path.rsplit('.', 1)[-1]}_{self.device.name}"

    def vector(self, quantity):
        return device_vector(self.path, self.device, quantity)


def cascodes(netlist):
    """Every device of every cascode, an extracted one often in two fingers."""
    found = []
    for label, (path, cell, drain, source) in CASCODES.items():
        nets = Nets(cell, CASCODE_MODEL, gate=CASCODE_GATE, drain=drain, source=source)
        found += [Cascode(label, path, device) for device in find_devices(netlist, nets)]
    return found


def fields(netlist):
    kick = [device_vector(KICK_PATH, find_device(netlist, nets), "id") for nets in KICK]
    found = cascodes(netlist)
    return {
        "kick_saved": " ".join(kick),
        "kick_path": " + ".join(f"abs({vector})" for vector in kick),
        "cascodes_saved": " ".join(cascode.vector(quantity) for cascode in found for quantity in ("vds", "vdsat")),
        "cascode_measures": "\n".join(f"meas tran {quantity}_{cascode.key} avg {cascode.vector(quantity)} {QUIET}"
                                      for cascode in found for quantity in ("vds", "vdsat")),
    }, found


def headroom(found, values):
    """Smallest vds - vdsat in mV over the cascodes, and the cascode that has it.

    ngspice gives a transistor's vds in its own polarity, from the drain that the netlist lists, so
    a pmos in saturation as listed has a positive vds; one listed with drain and source swapped has
    a negative vds, which is turned round here."""
    margins = []
    for cascode in found:
        vds = values[f"vds_{cascode.key}"]
        vdsat = values[f"vdsat_{cascode.key}"]
        if vdsat <= 0:
            raise BenchError(f"{cascode.label} ({cascode.path}.{cascode.device.name}) has a vdsat of {vdsat:g} V")
        margins.append(((-vds if cascode.device.flipped else vds) - vdsat) * 1e3)
    if not margins:
        raise BenchError("no cascode was measured")
    worst = min(range(len(margins)), key=margins.__getitem__)
    return margins[worst], found[worst]


def main():
    work, header, netlist = command_files()
    deck_fields, found = fields(netlist.read_text())
    control = filled(CONTROL, deck_fields)
    (work / f"{NAME}.sp").write_text(command_deck(TITLE, header, netlist, circuit_lines(CIRCUIT, work), control))
    (work / f"{NAME}.dat").unlink(missing_ok=True)
    log = run_ngspice(work, NAME)

    read_figures(log, FIGURES, f"{NAME}.log")
    measured = read_figures(log, [f"{quantity}_{cascode.key}" for cascode in found for quantity in ("vds", "vdsat")],
                            f"{NAME}.log", windows=True)
    margin, worst = headroom(found, measured)
    for line in printed_values(log):
        print(line)
    print(f"cascode_headroom_mv = {margin:.2f}")
    print(f"* the least cascode headroom is in {worst.label}, {worst.path}.{worst.device.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        sys.exit(1)
