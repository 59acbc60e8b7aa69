"""Two of the kit's layout rules measured on a GDS: substrate tie reach (LU.b) and space beside wide lines."""
import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from biglum.bench import main_guard, report

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64
RESOLUTION_UM = 0.005


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    width_um: float
    run_um: float
    space_um: float
    probe_um: float


WIDE_RULES = (
    WideRule("M1.e", (METAL1,), 0.3, 1.0, 0.22, 1.0),
    WideRule("M1.f", (METAL1,), 10.0, 10.0, 0.6, 2.0),
    WideRule("Mn.e", (METAL2, METAL3, METAL4, METAL5), 0.39, 1.0, 0.24, 1.0),
    WideRule("Mn.f", (METAL2, METAL3, METAL4, METAL5), 10.0, 10.0, 0.6, 2.0),
    WideRule("TM2.bR", (TOPMETAL2,), 5.0, 50.0, 5.0, 10.0),
)


class LayoutError(ValueError):
    pass


def load(path, cell=None):
    """The flattened top cell of a GDS, or the named cell."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: layout missing")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from None
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name the one to check")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"{path}: no cell named {cell}")
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, *pairs):
    merged = db.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            merged += db.Region(top.begin_shapes_rec(index))
    return merged.merged()


def circle(radius, dbu):
    """A polygon inscribed in a circle, so growth by it never reaches further than the radius."""
    steps = round(radius / dbu)
    points = [db.Point(round(steps * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(steps * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(target, ties, radius, dbu):
    if radius <= 0:
        return target - ties
    return target - ties.minkowski_sum(circle(radius, dbu)).merged()


def tie_reach(layout, top):
    """Largest distance from N+ active outside a well to the nearest substrate tie, and the areas past 20 um."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    pwell = db.Region(top.bbox()) - nwell - region(layout, top, PWELL_BLOCK)
    nplus = ((activ - region(layout, top, PSD, NSD_BLOCK)) & pwell).merged()
    ties = ((activ & region(layout, top, PSD)) & pwell).merged()
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()
    far = uncovered(nplus, ties, TIE_REACH_UM, dbu)
    violations = nplus.interacting(far).count() if not far.is_empty() else 0
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + RESOLUTION_UM
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


def wide_spaces(layout, top, rule):
    """Spaces below the probe distance beside the parts of lines wider than the rule's width, and the
    places where they break the rule, merged."""
    dbu = layout.dbu
    found = []
    places = db.Region()
    for layer in rule.layers:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(rule.width_um / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Shielding is off because a wide line also sits in metal, whose copy would shield it from its
        # neighbours. Metal between the two edges is taken out by hand, and what is left must still run long.
        pairs = metal.separation_check(wide, round(rule.probe_um / dbu), False, db.Region.Euclidian, None,
                                       round(rule.run_um / dbu) + 1, None, False)
        for pair in pairs.each():
            open_parts = db.Region(pair.polygon(0)) - metal
            long_parts = [part for part in open_parts.each() if extent(part, pair.first) > rule.run_um / dbu]
            if not long_parts:
                continue
            distance = pair.distance() * dbu
            found.append(distance)
            if distance < rule.space_um - 1e-9:
                for part in long_parts:
                    places.insert(part)
    return found, places.merged().count()


def extent(polygon, edge):
    """Length of a polygon projected onto the direction of an edge."""
    length = math.hypot(edge.dx(), edge.dy())
    along = [((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / length
             for point in polygon.each_point_hull()]
    return max(along) - min(along)


def subcircuit_ports(netlist, name):
    """The ports of a subcircuit in a SPICE netlist, continuation lines joined."""
    netlist = Path(netlist)
    if not netlist.exists():
        raise FileNotFoundError(f"{netlist}: netlist missing")
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{netlist}: no subcircuit {name}")


def labels(layout, top):
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found


def measure(path, cell=None, netlist=None):
    layout, top = load(path, cell)
    if netlist is not None:
        missing = [port for port in subcircuit_ports(netlist, top.name) if port not in labels(layout, top)]
        if missing:
            raise LayoutError(f"{path}: ports of {top.name} in {netlist} with no label in the top cell: {missing}")
    worst, far = tie_reach(layout, top)
    figures = {"lub_worst_um": worst, "lub_violations": far}
    margin = math.inf
    violations = 0
    for rule in WIDE_RULES:
        spaces, places = wide_spaces(layout, top, rule)
        violations += places
        nearest = min(spaces, default=rule.probe_um)
        margin = min(margin, nearest - rule.space_um)
        figures[f"space_{rule.name.lower().replace('.', '_')}_um"] = nearest
    figures["wide_space_violations"] = violations
    figures["wide_space_margin_um"] = margin
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="a netlist whose subcircuit of the cell's name must match the labels")
    options = parser.parse_args(arguments)
    report(measure(options.gds, options.cell, options.netlist))


if __name__ == "__main__":
    main_guard(main)
