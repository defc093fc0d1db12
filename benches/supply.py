#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.decks import (BenchError, circuit_lines, command_deck, command_files, filled, printed_values,  # noqa: E402
                         read_figures, run_ngspice, switch_currents)

NAME = "supply"
TITLE = "fervane supply sensitivity of the current ratio at 35 C"
CIRCUIT = ROOT / "benches/supply.spi"
CONTROL = ROOT / "benches/supply_run.spi"
FIGURES = ["ratio_35c", "slope_per_c", "shift_c"]


def fields(netlist):
    ix, is_ = switch_currents(netlist)
    return {"ix_switch": ix, "is_switch": is_}


def main():
    work, header, netlist = command_files()
    control = filled(CONTROL, fields(netlist.read_text()))
    (work / f"{NAME}.sp").write_text(command_deck(TITLE, header, netlist, circuit_lines(CIRCUIT, work), control))
    log = run_ngspice(work, NAME)
    read_figures(log, FIGURES, f"{NAME}.log")
    for line in printed_values(log):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        sys.exit(1)
