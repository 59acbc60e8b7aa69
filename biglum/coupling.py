"""Wiring capacitance across Cf in the extracted core, and the couplings of the OTA input nodes onto in."""
import argparse
import os
import re
from pathlib import Path

from biglum.bench import main_guard, report

CELL = "core"
INPUT = "in"
OUTPUT = "out"
MSB_SECTION = "xcf_bottom4"
OTA_NETS = {"minus_drain": "xota_minus_drain", "plus_drain": "xota_plus_drain", "tail": "xota_tail"}

# cap_cmim at the kit's typical corner: area and perimeter parts of cmim_core
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(path):
    """The netlist's lines with continuations joined and comments dropped."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: netlist missing")
    joined = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def subcircuit(path, name=CELL):
    """The element lines of one subcircuit, with their line numbers."""
    body = None
    for number, line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                body = []
            continue
        if keyword == ".ends":
            return body
        if keyword == ".subckt":
            raise NetlistError(f"{path}:{number}: subcircuit {name} has no .ends before the next .subckt")
        body.append((number, words))
    if body is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    raise NetlistError(f"{path}: subcircuit {name} has no .ends, the netlist is truncated")


def mim_unit(words, where):
    """Capacitance of one cap_cmim instance from its w and l."""
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: cap_cmim without w and l")
    width, length = value(params["w"], where) * 1e6, value(params["l"], where) * 1e6
    if width <= 0 or length <= 0:
        raise NetlistError(f"{where}: cap_cmim of {width} um by {length} um")
    return AREA_F_PER_UM2 * width * length + PERIMETER_F_PER_UM * 2 * (width + length)


def measure(path):
    capacitors = []
    units = []
    nets = set()
    for number, words in subcircuit(path):
        where = f"{path}:{number}"
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"{where}: capacitor without two nodes and a value")
            farads = value(words[3], where)
            if farads < 0:
                raise NetlistError(f"{where}: negative capacitance {farads}")
            capacitors.append((words[1], words[2], farads))
            nets.update(words[1:3])
        elif kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance without nodes and a subcircuit")
            *nodes, model = positional
            nets.update(nodes)
            if model.lower() == "cap_cmim":
                if len(nodes) != 2:
                    raise NetlistError(f"{where}: cap_cmim with {len(nodes)} nodes")
                units.append((nodes[0], nodes[1], mim_unit(words, where)))
        else:
            nets.update(word for word in words[1:3] if "=" not in word)

    for net in (INPUT, OUTPUT, MSB_SECTION, *OTA_NETS.values()):
        if net not in nets:
            raise NetlistError(f"{path}: no net {net} in subcircuit {CELL}")

    def between(items, first, second):
        return sum(farads for a, b, farads in items if {a, b} == {first, second})

    fixed = between(units, INPUT, OUTPUT)
    section = between(units, INPUT, MSB_SECTION)
    if fixed == 0 or section == 0:
        raise NetlistError(f"{path}: no cap_cmim units from {INPUT} to {OUTPUT} and {MSB_SECTION}, "
                           f"so {CELL} is not the extracted core")
    cf16 = fixed + section
    wiring = between(capacitors, INPUT, OUTPUT)
    figures = {"wiring_in_out_ff": wiring * 1e15, "wiring_in_out_pct": 100 * wiring / cf16, "cf16_units_ff": cf16 * 1e15}
    couplings = {name: between(capacitors, INPUT, net) * 1e15 for name, net in OTA_NETS.items()}
    for name, farads in couplings.items():
        figures[f"in_{name}_ff"] = farads
    figures["ota_coupling_max_ff"] = max(couplings.values())
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(arguments)
    if not options.netlist:
        raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
    report(measure(options.netlist))


if __name__ == "__main__":
    main_guard(main)
