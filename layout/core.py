import json
import os
import subprocess
import sys

import gdstk

BUILD = "build/layout"
STDCELLS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# ota sizes, w and l in um
TAIL = (112, 1, 28)
INPUT = (128, 0.5, 16)
PMOS_CASCODE = (80, 0.5, 8)
MIRROR = (36, 1, 4)
NMOS_CASCODE = (56, 0.5, 4)
DRIVER = (60, 0.25, 6)
DRIVER_CASCODE = (208, 0.5, 26)
LOAD = (208, 1, 52)
BIAS = (4, 1, 1)
REPLICA = (4, 0.5, 1)
RESISTOR_FIRST = (0.5, 62)
RESISTOR_SECOND = (0.5, 56)
RESISTOR_TAP = (0.5, 24)
ZERO = (2, 8)
FILTER = (0.5, 40)
FILTER_CAP = (37.5, 2)
QUIET = (37.5, 1)
MILLER = (37.5, 4)
BOOST = (37.5, 32)
BOOST_ON = (12, 0.13, 2)
BOOST_OFF = (2, 0.13, 1)
BOOST_INVERT_N = (1, 0.13, 1)
BOOST_INVERT_P = (2, 0.13, 1)

# reset switch sizes
INVERT_N = (1, 0.13, 1)
INVERT_P = (2, 0.13, 1)
MAIN_DRIVE_N = (2, 0.13, 1)
MAIN_DRIVE_P = (4, 0.13, 1)
TRAIL_DRIVE_N = (2, 0.13, 1)
TRAIL_STACK_N = (2, 0.13, 1)
TRAIL_DRIVE_P = (2, 0.13, 1)
TRAIL_CLOSE_P = (2, 0.13, 1)
PMOS_DRIVE_N = (1, 0.13, 1)
PMOS_DRIVE_P = (2, 0.13, 1)
BOOST_DRIVE_N = (1, 0.13, 1)
BOOST_DRIVE_P = (2, 0.13, 1)
MAIN = (48, 0.13, 8)
TRAIL = (8, 0.13, 2)
CANCEL = (11, 0.13, 2)

# cf array sizes
UNIT = 2.77
UNIT_PITCH = 5.4
ROW_PITCH = 12.0
PASS_N = (1, 0.13, 1)
PASS_P = (2, 0.13, 1)
GROUND = (1, 0.13, 1)
ARRAY = (11, 13)
SECTIONS = {"out": 68, "bottom0": 1, "bottom1": 2, "bottom2": 4, "bottom3": 8, "bottom4": 16}

# layers
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
VIA_STACK = {METAL1: (VIA1, METAL2), METAL2: (VIA2, METAL3), METAL3: (VIA3, METAL4), METAL4: (VIA4, METAL5)}

PORTS = "vdd vss in out vcm rst release vbp trim0 trim1 trim2 trim3 trim4".split()

# channel order, in between quiet lines
TRUNKS = """vss in vcm vbp vbp_quiet vdd out zero boost_plate first diode minus_drain plus_drain tail pmos_cascode diode_low copy_low
cascode_first replica_first driver_low cascode_second replica_second rst rst_bar gate_main release trail_stack gate_trail
gate_pmos boost boost_bar bottom0 bottom1 bottom2 bottom3 bottom4 trim0 trim0_off trim0_on trim1 trim1_off trim1_on
trim2 trim2_off trim2_on trim3 trim3_off trim3_on trim4 trim4_off trim4_on""".split()
WIDE = {"vss": 1.2, "vdd": 1.2, "out": 1.2, "tail": 0.9, "in": 0.9}

library = gdstk.Library("biglum")
requests = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size, height=None):
    x, y = snap(x), snap(y)
    height = size if height is None else height
    box(cell, layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)


def pad(cell, layer, x, y, across=False):
    # 0.29 um by 0.5 um, so that a lone pad keeps the minimum area
    if across:
        square(cell, layer, x, y, 0.5, 0.29)
    else:
        square(cell, layer, x, y, 0.29, 0.5)


def via(cell, lower, x, y, upper, across=False):
    # cuts from lower metal up to upper metal
    layer = lower
    pad(cell, layer, x, y, across)
    while layer != upper:
        cut, layer = VIA_STACK[layer]
        square(cell, cut, x, y, 0.19)
        pad(cell, layer, x, y, across)


def device(pcell, **params):
    values = {name: format(round(value, 3), "g") for name, value in params.items()}
    key = (pcell + "_" + "_".join(f"{name}{value}" for name, value in sorted(values.items()))).replace(".", "p")
    requests[key] = {"name": key, "pcell": pcell,
                     "params": {name: (params[name] if name == "ng" else f"{value}u") for name, value in values.items()}}
    return key


def mos_unit(kind, size, d, g, s, parts=1):
    w, l, ng = size
    fingers = ng // parts
    return {"cell": device(kind, w=w / parts, l=l, ng=fingers), "d": d, "g": g, "s": s}


def dummy(kind, size, net):
    w, l, ng = size
    return {"cell": device(kind, w=w / ng, l=l, ng=1), "d": net, "g": net, "s": net}


# pcell geometry

loaded = {}


def generate():
    # the klayout step draws every pending device, one after the other
    folder = os.path.join(BUILD, "devices")
    missing = [r for r in requests.values() if not os.path.exists(os.path.join(folder, r["name"] + ".gds"))]
    if not missing:
        return
    os.makedirs(folder, exist_ok=True)
    listing = os.path.join(BUILD, "requests.json")
    with open(listing, "w") as handle:
        json.dump(missing, handle, indent=1)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, os.path.join(os.path.dirname(__file__), "devices.py"), listing, folder], check=True)


def load(name):
    if name not in loaded:
        generate()
        source = gdstk.read_gds(os.path.join(BUILD, "devices", name + ".gds"))
        cell = source.top_level()[0]
        library.add(cell)
        loaded[name] = cell
    return loaded[name]


def boxes(cell, layer):
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in found})


# a placed group with its ports on metal2 (or metal4) at one side
class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)
        self.terminals = []
        self.ports = []

    def terminal(self, net, x, y, across=False):
        self.terminals.append((net, snap(x), snap(y), across))

    def bars(self, bottom, edge, order=()):
        # one metal2 bar a net above the devices, metal3 stubs up from every terminal
        nets = list(order)
        for net, _, _, _ in self.terminals:
            if net not in nets:
                nets.append(net)
        start = min(x for _, x, _, _ in self.terminals)
        for index, net in enumerate(nets):
            y = bottom + 0.9 * index
            xs = [x for n, x, _, _ in self.terminals if n == net] or [start]
            box(self.cell, METAL2, min(xs) - 0.25, y - 0.25, edge, y + 0.25)
            for n, x, y0, across in self.terminals:
                if n != net:
                    continue
                via(self.cell, METAL1, x, y0, METAL3, across)
                box(self.cell, METAL3, x - 0.145, y0 - 0.145, x + 0.145, y + 0.145)
                square(self.cell, VIA2, x, y, 0.19)
            self.ports.append((net, snap(y)))
        return bottom + 0.9 * len(nets)


def mos_row(name, kind, bulk, units, gap=1.2, order=(), split=False):
    # split rows join the sources under the row and the drains over each device, each on one metal1 comb,
    # which keeps the via stacks and stubs of source and drain apart
    block = Block(name)
    cell = block.cell
    x = 1.5
    y_act = 2.2
    tops = []
    sources = []
    for unit in units:
        pcell = load(unit["cell"])
        active = boxes(pcell, ACTIV)
        left = min(a[0] for a in active)
        right = max(a[2] for a in active)
        top = max(a[3] for a in active)
        bottom = min(a[1] for a in active)
        ox, oy = x - left, y_act - bottom
        cell.add(gdstk.Reference(pcell, (snap(ox), snap(oy))))
        polys = boxes(pcell, GATPOLY)
        strips = [b for b in boxes(pcell, METAL1) if b[3] - b[1] > 0.1]
        strips = sorted({(b[0], b[2]): b for b in strips}.values())
        act_top = oy + top
        poly_top = oy + max(p[3] for p in polys)
        level = act_top + 1.05
        if split:
            drains = strips[1::2]
            for strip in strips[0::2]:
                box(cell, METAL1, ox + strip[0], y_act - 0.85, ox + strip[2], oy + strip[3])
                sources.append((unit["s"], ox + strip[2]))
            for strip in drains:
                box(cell, METAL1, ox + strip[0], oy + strip[1], ox + strip[2], level)
            box(cell, METAL1, ox + drains[0][0], level - 0.15, ox + drains[-1][2], level + 0.15)
            middle = drains[len(drains) // 2]
            block.terminal(unit["d"], ox + (middle[0] + middle[2]) / 2, level)
        else:
            for index, strip in enumerate(strips):
                xc = ox + (strip[0] + strip[2]) / 2
                box(cell, METAL1, ox + strip[0], oy + strip[1], ox + strip[2], level)
                block.terminal(unit["s"] if index % 2 == 0 else unit["d"], xc, level)

        # gate bar over the finger ends, contact head past the last strip
        bar0 = max(act_top + 0.08, poly_top - 0.05)
        head = ox + right + 0.48
        box(cell, GATPOLY, ox + polys[0][0], bar0, head + 0.18, bar0 + 0.36)
        square(cell, CONT, head, bar0 + 0.18, 0.16)
        block.terminal(unit["g"], head, bar0 + 0.18, across=True)
        tops.append(level)
        x = ox + right + gap

    # source comb between the tap and the row, rising at the left end
    if sources:
        if len({net for net, _ in sources}) > 1:
            sys.exit(f"{name}: a split row needs one source net")
        box(cell, METAL1, 0.655, y_act - 0.85, max(end for _, end in sources), y_act - 0.55)
        block.terminal(sources[0][0], 0.8, y_act - 0.7)

    width = x - gap + 1.5
    if kind == "pmos":
        box(cell, NWELL, 0, -0.3, width, max(tops) - 0.4)
        tap = load(device("ntap1", w=1, l=width - 1.0))
    else:
        tap = load(device("ptap1", w=1, l=width - 1.0))
    cell.add(gdstk.Reference(tap, (snap(width - 0.5), 0), rotation=1.5707963267948966))
    edge = width + 0.6
    box(cell, METAL2, 0.5, 0.25, edge, 0.75)
    for tx in range(0, int(width - 1.4), 2):
        square(cell, VIA1, 0.8 + tx, 0.5, 0.19)
    block.ports.append((bulk, 0.5))
    top = block.bars(max(tops) + 0.8, edge, order)
    block.size = (snap(edge), snap(top))
    return block


def resistor_row(name, resistors):
    # resistor bodies laid horizontally, one above the other
    block = Block(name)
    y = 0.8
    width = 0
    for index, (size, plus, minus, *kind) in enumerate(resistors):
        start = 0.9 + 1.0 * index
        w, l = size
        body = load(device(kind[0] if kind else "rppd", w=w, l=l))
        ends = [b for b in boxes(body, METAL1)]
        block.cell.add(gdstk.Reference(body, (start, snap(y + w)), rotation=-1.5707963267948966))
        for end, net in zip(sorted(ends, key=lambda b: b[1]), (plus, minus)):
            xc = start + (end[1] + end[3]) / 2
            block.terminal(net, xc, y + w / 2)
        width = max(width, start + l + 1.6)
        y += w + 1.6
    edge = width + 0.6
    top = block.bars(y + 0.4, edge)
    block.size = (snap(edge), snap(top))
    return block


def inverter_row(name, inverters):
    block = Block(name)
    inverter = stdcell("sg13g2_inv_1")
    x = 2.0
    for a, y in inverters:
        block.cell.add(gdstk.Reference(inverter, (x, 0)))
        block.terminal(a, x + 0.47, 1.685)
        block.terminal(y, x + 0.97, 2.6)
        x += 1.44

    # rails run on past the first cell to their taps
    box(block.cell, METAL1, 0.4, -0.22, 2.0, 0.22)
    box(block.cell, METAL1, 0.4, 3.56, 2.0, 4.0)
    block.terminal("vss", 0.7, 0)
    block.terminal("vdd", 1.4, 3.78)
    edge = x + 0.8
    top = block.bars(4.8, edge)
    block.size = (snap(edge), snap(top))
    return block


def stdcell(name):
    if name not in loaded:
        source = gdstk.read_gds(STDCELLS)
        cell = [c for c in source.cells if c.name == name][0].copy(name)
        # the cell's own pin texts would name nets of every copy alike
        cell.remove(*cell.labels)
        library.add(cell)
        loaded[name] = cell
    return loaded[name]


def stack_down(cell, x, y):
    for layer in (METAL5, METAL4, METAL3):
        pad(cell, layer, x, y)
    square(cell, VIA4, x, y, 0.19)
    square(cell, VIA3, x, y, 0.19)


def cap_block(name, size, count, columns, top_net, bottom_net):
    # units in a grid, top plates joined on topmetal1 and bottom plates on one metal5 plate
    block = Block(name)
    cell = block.cell
    unit = load(device("cmim", w=size, l=size))
    pitch = size + 3.0
    rows = -(-count // columns)
    if rows * columns != count:
        sys.exit(f"{name}: {count} units do not fill {columns} columns")
    origin = 1.0
    for index in range(count):
        cell.add(gdstk.Reference(unit, (snap(origin + pitch * (index % columns)),
                                        snap(origin + pitch * (index // columns)))))
    right = origin + pitch * (columns - 1) + size
    far = origin + pitch * (rows - 1) + size
    box(cell, METAL5, origin - 0.6, origin - 0.6, right + 0.6, far + 0.6)
    for row in range(rows):
        y = origin + pitch * row
        box(cell, TOPMETAL1, origin + 1, y + 1, right - 1, y + size - 1)
    box(cell, TOPMETAL1, origin + 1, origin + 1, origin + size - 1, far - 1)

    # top plate through topvia1 to its own metal5 island above
    island = far + 2.75
    box(cell, TOPMETAL1, right - 6.0, far - 3.0, right - 3.0, far + 3.5)
    box(cell, METAL5, right - 5.5, far + 2.0, right - 0.5, far + 3.5)
    square(cell, TOPVIA1, right - 4.5, island, 0.42)
    stack_down(cell, right - 1.5, island)
    stack_down(cell, right + 0.3, far + 0.3)
    edge = right + 2.5
    bottom = far + 4.5
    for index, (net, x, y) in enumerate([(top_net, right - 1.5, island), (bottom_net, right + 0.3, far + 0.3)]):
        level = bottom + 0.9 * index
        box(cell, METAL3, x - 0.145, y - 0.145, x + 0.145, level + 0.145)
        square(cell, VIA2, x, level, 0.19)
        box(cell, METAL2, x - 0.25, level - 0.25, edge, level + 0.25)
        block.ports.append((net, level))
    block.size = (snap(edge), snap(bottom + 0.9 * 2))
    return block


def interdigitated_row(name, kind, bulk, size, first, second, order=(), split=False):
    """Two devices finger by finger as first, second, second, first, with a dummy at each end."""
    units = [first, second, second, first] * (size[2] // 2)
    return mos_row(name, kind, bulk, [dummy(kind, size, bulk)] + units + [dummy(kind, size, bulk)], order=order,
                   split=split)


def centroid_plan():
    # active units point-symmetric about the centre unit, dummies around them
    rows, columns = ARRAY
    middle = (rows // 2, columns // 2)
    active = [(r, c) for r in range(1, rows - 1) for c in range(1, columns - 1)]
    pairs = sorted({tuple(sorted([p, (rows - 1 - p[0], columns - 1 - p[1])])) for p in active if p != middle},
                   key=lambda pair: ((pair[0][0] - middle[0]) ** 2 + (pair[0][1] - middle[1]) ** 2, pair))
    single = [net for net, count in SECTIONS.items() if count == 1]
    odd = [net for net, count in SECTIONS.items() if count % 2 and count != 1]
    if len(single) != 1 or odd or sum(SECTIONS.values()) != len(active):
        sys.exit(f"cf array plan holds {len(active)} units, one of them alone in the centre, not {SECTIONS}")
    need = {net: count // 2 for net, count in SECTIONS.items() if count > 1}
    done = {net: 0 for net in need}
    plan = {middle: single[0]}
    for index, pair in enumerate(pairs):
        net = max(need, key=lambda n: (need[n] * (index + 1) / len(pairs) - done[n], need[n]))
        done[net] += 1
        for place in pair:
            plan[place] = net
    if done != need:
        sys.exit(f"cf array plan gives {done}, wants {need}")
    for r in range(rows):
        for c in range(columns):
            if (r, c) not in plan:
                plan[(r, c)] = "vss"
    return plan


def cf_block(name):
    block = Block(name)
    cell = block.cell
    unit = load(device("cmim", w=UNIT, l=UNIT))
    plan = centroid_plan()
    rows, columns = ARRAY
    tracks = ["out", "bottom0", "bottom1", "bottom2", "bottom3", "bottom4", "vss"]

    def corner(r, c):
        return c * UNIT_PITCH, r * ROW_PITCH

    def bus_level(r):
        # rows pair up on the gap between them, and the last row takes the gap above it
        gap = r if r % 2 else r - 1
        return gap * ROW_PITCH + UNIT + (ROW_PITCH - UNIT) / 2

    for (r, c), net in plan.items():
        x, y = corner(r, c)
        cell.add(gdstk.Reference(unit, (snap(x), snap(y))))
        track = x - 0.35 + 0.5 * tracks.index(net)
        square(cell, VIA4, track, y + UNIT / 2, 0.19)
        pad(cell, METAL4, track, y + UNIT / 2)
        square(cell, VIA3, track, y + UNIT / 2, 0.19)

    # dummies short their plates through a topvia1 outside the array edge
    for (r, c), net in plan.items():
        if net != "vss":
            continue
        x, y = corner(r, c)
        dx, dy = (-1, 0) if c == 0 else (1, 0) if c == columns - 1 else (0, -1) if r == 0 else (0, 1)
        mx, my = x + UNIT / 2, y + UNIT / 2
        reach = UNIT / 2 + 3.0
        ex, ey = mx + dx * reach, my + dy * reach
        box(cell, TOPMETAL1, mx - 1.26 + min(0, dx * reach), my - 1.26 + min(0, dy * reach),
            mx + 1.26 + max(0, dx * reach), my + 1.26 + max(0, dy * reach))
        box(cell, METAL5, mx - 1.985 + min(0, dx * reach), my - 1.985 + min(0, dy * reach),
            mx + 1.985 + max(0, dx * reach), my + 1.985 + max(0, dy * reach))
        square(cell, TOPVIA1, ex - dx * 0.8, ey - dy * 0.8, 0.42)

    # top plates on in, one stub a unit to a bus over a gap beside its row, buses joined by a spine
    # Each unit crosses its own bottom plate rim once, so that no strip runs over the rims of a row, and the
    # buses lie over vss strips in metal5 that keep them off the bottom plate tracks below.
    stub_x = UNIT / 2
    for (r, c), net in plan.items():
        if net == "vss":
            continue
        x, y = corner(r, c)
        level = bus_level(r)
        edge = y + UNIT - 0.5 if level > y else y + 0.5
        box(cell, TOPMETAL1, x + stub_x - 0.82, edge, x + stub_x + 0.82, level + (0.82 if level > y else -0.82))
    for r in range(rows - 1):
        _, y = corner(r, 0)
        low, high = y + UNIT + 1.0, y + ROW_PITCH - 1.0
        box(cell, METAL5, -0.6, low, corner(0, columns - 1)[0] + UNIT + 0.6, high)
        for c in range(columns):
            track = corner(0, c)[0] - 0.35 + 0.5 * tracks.index("vss")
            square(cell, VIA4, track, (low + high) / 2, 0.19)
            pad(cell, METAL4, track, (low + high) / 2)
            square(cell, VIA3, track, (low + high) / 2, 0.19)
    spine = -6.0
    buses = sorted({bus_level(r) for r in range(1, rows - 1)})
    for level in buses:
        used = [c for (row, c), net in plan.items() if 0 < row < rows - 1 and bus_level(row) == level
                and net != "vss"]
        box(cell, TOPMETAL1, spine - 1.64, level - 0.82, corner(0, max(used))[0] + stub_x + 0.82, level + 0.82)
    box(cell, TOPMETAL1, spine - 1.64, min(buses) - 0.82, spine, max(buses) + 0.82)
    middle = bus_level(rows // 2)
    box(cell, METAL5, spine - 1.64, middle - 1.0, spine + 0.5, middle + 1.0)
    square(cell, TOPVIA1, spine - 0.82, middle, 0.42)
    square(cell, VIA4, spine + 0.1, middle, 0.19)
    left = spine - 3.0
    box(cell, METAL4, left, middle - 0.25, spine + 0.245, middle + 0.25)
    block.ports.append(("in", middle))

    # column tracks down to one metal4 bus a net
    width = columns * UNIT_PITCH
    buses = {net: -2.0 - 0.9 * index for index, net in enumerate(tracks)}
    for c in range(columns):
        x, _ = corner(0, c)
        for index, net in enumerate(tracks):
            track = x - 0.35 + 0.5 * index
            box(cell, METAL3, track - 0.11, buses[net] - 0.145, track + 0.11, corner(rows - 1, c)[1] + UNIT)
            square(cell, VIA3, track, buses[net], 0.19)
    for net, y in buses.items():
        box(cell, METAL4, left, y - 0.25, width, y + 0.25)
        block.ports.append((net, y))
    block.origin_shift = left
    block.bottom = min(buses.values()) - 0.5
    block.size = (snap(width - left), snap(corner(rows - 1, 0)[1] + UNIT + 8.0 - block.bottom))
    return block


def ota_blocks():
    blocks = []
    sources = [dummy("pmos", BIAS, "vdd"),
               mos_unit("pmos", BIAS, "cascode_first", "vbp_quiet", "vdd"),
               mos_unit("pmos", LOAD, "out", "vbp_quiet", "vdd", parts=2),
               mos_unit("pmos", TAIL, "tail", "vbp_quiet", "vdd"),
               mos_unit("pmos", LOAD, "out", "vbp_quiet", "vdd", parts=2),
               mos_unit("pmos", BIAS, "cascode_second", "vbp_quiet", "vdd"),
               dummy("pmos", BIAS, "vdd"),
               mos_unit("pmos", BOOST_INVERT_P, "boost_bar", "boost", "vdd")]
    blocks.append(mos_row("ota_sources", "pmos", "vdd", sources))

    # input pair interdigitated as minus plus plus minus, one finger a unit
    # The tail runs on a comb under the row and the in bar is the top one with the vcm bar under it, because
    # the in bar between the two drain bars put 10 fF to 18 fF from each drain onto the input node.
    minus = mos_unit("pmos", INPUT, "minus_drain", "in", "tail", parts=INPUT[2])
    plus = mos_unit("pmos", INPUT, "plus_drain", "vcm", "tail", parts=INPUT[2])
    blocks.append(interdigitated_row("ota_input", "pmos", "tail", INPUT, minus, plus,
                                     order=("minus_drain", "plus_drain", "tail", "vcm", "in"), split=True))

    cascodes = [dummy("pmos", PMOS_CASCODE, "tail"),
                mos_unit("pmos", PMOS_CASCODE, "diode", "pmos_cascode", "minus_drain"),
                mos_unit("pmos", PMOS_CASCODE, "first", "pmos_cascode", "plus_drain"),
                dummy("pmos", PMOS_CASCODE, "tail")]
    blocks.append(mos_row("ota_pmos_cascodes", "pmos", "tail", cascodes))

    diode = mos_unit("nmos", MIRROR, "diode_low", "diode", "vss", parts=MIRROR[2])
    copy = mos_unit("nmos", MIRROR, "copy_low", "diode", "vss", parts=MIRROR[2])
    blocks.append(interdigitated_row("ota_mirror", "nmos", "vss", MIRROR, diode, copy))

    cascodes = [dummy("nmos", REPLICA, "vss"),
                mos_unit("nmos", REPLICA, "cascode_first", "cascode_first", "replica_first"),
                mos_unit("nmos", NMOS_CASCODE, "diode", "cascode_first", "diode_low"),
                mos_unit("nmos", NMOS_CASCODE, "first", "cascode_first", "copy_low"),
                mos_unit("nmos", REPLICA, "cascode_second", "cascode_second", "replica_second"),
                dummy("nmos", REPLICA, "vss")]
    blocks.append(mos_row("ota_nmos_cascodes", "nmos", "vss", cascodes))

    second = [mos_unit("nmos", DRIVER, "driver_low", "first", "vss"),
              mos_unit("nmos", DRIVER_CASCODE, "out", "cascode_second", "driver_low"),
              mos_unit("nmos", BOOST_ON, "first", "boost", "boost_plate"),
              mos_unit("nmos", BOOST_OFF, "boost_plate", "boost_bar", "out"),
              mos_unit("nmos", BOOST_INVERT_N, "boost_bar", "boost", "vss")]
    blocks.append(mos_row("ota_second", "nmos", "vss", second))

    blocks.append(resistor_row("ota_resistors", [(RESISTOR_FIRST, "replica_first", "vss"),
                                                 (RESISTOR_SECOND, "replica_second", "pmos_cascode"),
                                                 (RESISTOR_TAP, "pmos_cascode", "vss"),
                                                 (ZERO, "first", "zero"),
                                                 (FILTER, "vbp", "vbp_quiet", "rhigh")]))
    return blocks


def ota_capacitors():
    # the smaller capacitors stand left of the device rows and reach the channel in metal5
    beside = [cap_block("ota_miller", MILLER[0], MILLER[1], 2, "zero", "out"),
              cap_block("ota_filter", FILTER_CAP[0], FILTER_CAP[1], 2, "vbp_quiet", "vdd"),
              cap_block("ota_quiet", QUIET[0], QUIET[1], 1, "cascode_second", "vss")]
    below = cap_block("ota_boost", BOOST[0], BOOST[1], 8, "boost_plate", "out")
    return beside, below


def switch_blocks():
    blocks = []
    logic_p = [mos_unit("pmos", INVERT_P, "rst_bar", "rst", "vdd"),
               mos_unit("pmos", MAIN_DRIVE_P, "gate_main", "rst_bar", "vdd"),
               mos_unit("pmos", TRAIL_DRIVE_P, "gate_trail", "release", "vdd"),
               mos_unit("pmos", TRAIL_CLOSE_P, "gate_trail", "rst_bar", "vdd"),
               mos_unit("pmos", PMOS_DRIVE_P, "gate_pmos", "gate_trail", "vdd"),
               mos_unit("pmos", BOOST_DRIVE_P, "boost", "gate_pmos", "vdd")]
    logic_p += [mos_unit("pmos", PASS_P, "out", f"trim{bit}_off", f"bottom{bit}") for bit in range(5)]
    blocks.append(mos_row("switch_logic_p", "pmos", "vdd", logic_p))

    logic_n = [mos_unit("nmos", INVERT_N, "rst_bar", "rst", "vss"),
               mos_unit("nmos", MAIN_DRIVE_N, "gate_main", "rst_bar", "vss"),
               mos_unit("nmos", TRAIL_DRIVE_N, "gate_trail", "release", "trail_stack"),
               mos_unit("nmos", TRAIL_STACK_N, "trail_stack", "rst_bar", "vss"),
               mos_unit("nmos", PMOS_DRIVE_N, "gate_pmos", "gate_trail", "vss"),
               mos_unit("nmos", BOOST_DRIVE_N, "boost", "gate_pmos", "vss")]
    logic_n += [mos_unit("nmos", PASS_N, "out", f"trim{bit}_on", f"bottom{bit}") for bit in range(5)]
    logic_n += [mos_unit("nmos", GROUND, f"bottom{bit}", f"trim{bit}_off", "vss") for bit in range(5)]
    blocks.append(mos_row("switch_logic_n", "nmos", "vss", logic_n))

    # The in bar of each switch row is the top one with a vss bar under it, because the jumps of adjacent
    # in and out bars run side by side across the channel and added some 13 fF across Cf.
    blocks.append(mos_row("switch_main", "nmos", "vss", [mos_unit("nmos", MAIN, "out", "gate_main", "in"),
                                                         mos_unit("nmos", TRAIL, "out", "gate_trail", "in")],
                          order=("gate_main", "gate_trail", "out", "vss", "in"), split=True))
    # the cancelling pmos keeps its well on out
    blocks.append(mos_row("switch_cancel", "pmos", "out", [mos_unit("pmos", CANCEL, "out", "gate_pmos", "in")],
                          order=("gate_pmos", "out", "vss", "in"), split=True))

    inverters = []
    for bit in range(5):
        inverters += [(f"trim{bit}", f"trim{bit}_off"), (f"trim{bit}_off", f"trim{bit}_on")]
    blocks.append(inverter_row("trim_drivers", inverters))
    return blocks


def main():
    os.makedirs(BUILD, exist_ok=True)
    core = gdstk.Cell("core")
    library.add(core)
    left = ota_blocks()
    beside, below = ota_capacitors()
    right = switch_blocks()
    array = cf_block("cf_array")
    connections = []

    # left column, ports on metal2 at x = 0
    y = 0.0
    for block in left:
        width, height = block.size
        y -= height
        core.add(gdstk.Reference(block.cell, (snap(-width), snap(y))))
        connections += [(net, y + level, "left") for net, level in block.ports]
        y -= 3.0
    bottom = y

    # capacitors beside the rows, ports on metal2 at x = far
    far = snap(-max(block.size[0] for block in left) - 4.0)
    y = 0.0
    for block in beside:
        width, height = block.size
        y -= height
        core.add(gdstk.Reference(block.cell, (snap(far - width), snap(y))))
        connections += [(net, y + level, "far") for net, level in block.ports]
        y -= 3.0
    bottom = min(bottom, y)

    # boost capacitor under both
    width, height = below.size
    y = bottom - height
    core.add(gdstk.Reference(below.cell, (snap(-width), snap(y))))
    connections += [(net, y + level, "left") for net, level in below.ports]

    # channel
    nets = []
    for block in left + beside + [below] + right + [array]:
        nets += [net for net, _ in block.ports if net not in nets]
    order = TRUNKS + [net for net in nets if net not in TRUNKS]
    x = 1.0
    trunk_x = {}
    for net in order:
        if net in nets:
            width = WIDE.get(net, 0.5)
            trunk_x[net] = (x + width / 2, width)
            x += width + 0.7
    right_edge = x + 0.3

    # right column mirrored, ports at x = right_edge
    y = 0.0
    for block in right:
        width, height = block.size
        y -= height
        core.add(gdstk.Reference(block.cell, (snap(right_edge + width), snap(y)), rotation=3.141592653589793,
                                 x_reflection=True))
        connections += [(net, y + level, "right") for net, level in block.ports]
        y -= 3.0
    y -= array.size[1]
    core.add(gdstk.Reference(array.cell, (snap(right_edge - array.origin_shift), snap(y - array.bottom))))
    connections += [(net, y - array.bottom + level, "metal4") for net, level in array.ports]

    # trunks and the jumps to them
    crossings = [(level, trunk_x[net][0]) for net, level, side in connections if side == "far"]
    for net, level, side in connections:
        if side in ("right", "metal4"):
            for far_level, far_x in crossings:
                if abs(far_level - level) < 0.8 and far_x > trunk_x[net][0] - 1.0:
                    sys.exit(f"metal4 jump of {net} at {level:.2f} runs into a metal5 landing at {far_x:.2f}")
    span = {}
    for net, level, side in connections:
        tx, width = trunk_x[net]
        low, high = span.get(net, (level, level))
        span[net] = (min(low, level), max(high, level))
        cuts = [tx - 0.25, tx + 0.25] if width >= 0.9 else [tx]
        if side == "left":
            box(core, METAL2, 0, level - 0.25, tx + width / 2, level + 0.25)
            for cx in cuts:
                square(core, VIA2, cx, level, 0.19)
        elif side == "far":
            via(core, METAL2, far - 0.3, level, METAL5, across=True)
            box(core, METAL5, far - 0.445, level - 0.25, tx + width / 2, level + 0.25)
            for cx in cuts:
                square(core, VIA4, cx, level, 0.19)
                pad(core, METAL4, cx, level)
                square(core, VIA3, cx, level, 0.19)
        else:
            if side == "right":
                square(core, VIA2, right_edge + 0.3, level, 0.19)
                pad(core, METAL3, right_edge + 0.3, level, across=True)
                square(core, VIA3, right_edge + 0.3, level, 0.19)
                box(core, METAL4, tx - width / 2, level - 0.25, right_edge + 0.445, level + 0.25)
            else:
                box(core, METAL4, tx - width / 2, level - 0.25, right_edge, level + 0.25)
            for cx in cuts:
                square(core, VIA3, cx, level, 0.19)
    for net, (low, high) in span.items():
        tx, width = trunk_x[net]
        box(core, METAL3, tx - width / 2, low - 0.6, tx + width / 2, max(high + 0.6, low + 2.0))

    # port labels on the trunks
    for net in PORTS:
        tx, width = trunk_x[net]
        low, high = span[net]
        middle = snap((low + high) / 2)
        box(core, (30, 2), tx - width / 2 + 0.05, middle - 0.5, tx + width / 2 - 0.05, middle + 0.5)
        core.add(gdstk.Label(net, (snap(tx), middle), layer=30, texttype=25))

    library.write_gds(os.path.join(BUILD, "core.gds"))
    x0, y0 = core.bounding_box()[0]
    x1, y1 = core.bounding_box()[1]
    print(f"core {x1 - x0:.1f} um x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
