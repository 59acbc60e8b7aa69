"""Trim range on the core's schematic: Q at codes 0 and 31 from one pulse pair each, steered from the mirror."""
import re

from biglum.bench import main_guard, parameter, report, run_folder
from biglum.pairs import ROOT, environment_file, pair_stop_us, pair_widths
from biglum.trim import code_figures

CODES = (0, 31)
CORE_SCHEMATIC = ROOT / "cells/core.spice"
STEP_NS = 100
CORE_DEFINITION = re.compile(r"^\s*\.subckt\s+core\s", re.IGNORECASE | re.MULTILINE)


def schematic_netlist(netlist, folder):
    """The leaf cells that signoff gives, with the core joined from its schematic. A netlist that already
    holds a core would be the extracted one, so it fails."""
    if CORE_DEFINITION.search(netlist.read_text()):
        raise RuntimeError(f"{netlist}: holds a core; list only the leaf cells in the bench")
    if not CORE_DEFINITION.search(CORE_SCHEMATIC.read_text()):
        raise RuntimeError(f"{CORE_SCHEMATIC}: no core subcircuit")
    path = folder / "schematic.spice"
    path.write_text(f".include {netlist}\n.include {CORE_SCHEMATIC}\n")
    return path


def main():
    header = environment_file("SIGNOFF_HEADER")
    netlist = schematic_netlist(environment_file("SIGNOFF_NETLIST"), run_folder())
    stop_us = pair_stop_us(2 * len(CODES), 1e6 / parameter("f_frame"))
    widths = pair_widths(header, netlist, "pairs", list(CODES), stop_us=stop_us, step_ns=STEP_NS)
    report(code_figures(CODES, widths, parameter("iref")))


if __name__ == "__main__":
    main_guard(main)
