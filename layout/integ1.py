import argparse
import math
import os
import re
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python"))

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = {4: (50, 25), 5: (67, 25)}

DEVICE_GAP = 0.8
TRACK_PITCH = 0.6
QUIET_PITCH = 1.5
QUIET = {"sump", "sumn", "topp", "topn", "xota.fp", "xota.fn"}
TRUNK_PITCH = 0.6
UNIT_PITCH = 16.5
UNIT_SIDE = 12.91


# netlists

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text, scope):
    text = text.strip()
    if text.startswith("{"):
        return eval(text[1:-1], {"sqrt": math.sqrt, "max": max, "min": min}, dict(scope))
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumk])?", text.lower())
    return float(match[1]) * SUFFIX.get(match[2], 1)


def subcircuits():
    found = {}
    for name in ("integ1", "ota1", "dac8"):
        text = (ROOT / "circuits" / f"{name}.sp").read_text()
        text = re.sub(r"\n\+", " ", text)
        lines = [re.sub(r";.*", "", line).strip() for line in text.split("\n")]
        lines = [line for line in lines if line and not line.startswith("*")]
        head = lines[0].split()
        defaults = dict(word.split("=", 1) for word in head[2:] if "=" in word)
        ports = [word for word in head[2:] if "=" not in word]
        params, elements = [], []
        for line in lines[1:]:
            if line.startswith(".param"):
                params += [tuple(part.split("=", 1)) for part in re.findall(r"\w+=\{[^}]*\}|\w+=\S+", line[6:])]
            elif not line.startswith("."):
                elements.append(line.split())
        found[head[1]] = (ports, defaults, params, elements)
    return found


def flatten(cells, name, prefix="", nets=None, given=None):
    ports, defaults, params, elements = cells[name]
    nets = nets or {port: port for port in ports}
    scope = {key: value(text, {}) for key, text in defaults.items()}
    scope.update({key: value(text, {}) for key, text in (given or {}).items()})
    for key, text in params:
        scope[key] = value(text, scope)
    devices = []
    for words in elements:
        plain = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = plain[-1], [nets.get(node, prefix + node) for node in plain[:-1]]
        if model == "cparasitic":
            continue
        if model in cells:
            devices += flatten(cells, model, f"{prefix}{words[0]}.", dict(zip(cells[model][0], nodes)), sizes)
            continue
        size = {key: value(text, scope) for key, text in sizes.items()}
        devices.append({"name": prefix + words[0], "model": model, "nodes": nodes,
                        "w": size.get("w"), "l": size.get("l"), "ng": int(size.get("ng", 1))})
    return devices


# pcells

class Kit:
    def __init__(self, library):
        sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.pya, self.library, self.made = pya, library, {}

    def cell(self, kind, **params):
        key = (kind, *sorted(params.items()))
        if key not in self.made:
            layout = self.pya.Layout()
            layout.dbu = 0.001
            made = layout.create_cell(kind, "SG13_dev", params)
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "pcell.gds")
                layout.write(path)
                read = gdstk.read_gds(path)
            cell = next(one for one in read.cells if one.name == made.name)
            cell.name = f"{kind}_{len(self.made)}"
            self.library.add(cell)
            self.made[key] = cell
        return self.made[key]


def shapes(cell, layer):
    return sorted(((min(x for x, _ in poly.points), min(y for _, y in poly.points),
                    max(x for x, _ in poly.points), max(y for _, y in poly.points))
                   for poly in cell.get_polygons(layer=layer[0], datatype=layer[1])))


def merged_strips(cell):
    strips = []
    for box in shapes(cell, METAL[1]):
        if strips and abs(strips[-1][0] - box[0]) < 1e-3:
            continue
        strips.append(box)
    return strips


# drawing helpers

class Drawing:
    def __init__(self, top):
        self.top = top

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, level, x, y):
        self.square(VIA[level], x, y, 0.095)

    def label(self, level, text, x, y):
        layer = LABEL[level]
        self.top.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


class Pin:
    """A terminal's way up on Metal3 to its channel."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


# devices

def mos(kit, draw, device, x, body_row):
    drain, gate, source, body = device["nodes"]
    kind = "nmos" if device["model"].endswith("nmos") else "pmos"
    cell = kit.cell(kind, w=f"{device['w'] * 1e6:.4g}u", l=f"{device['l'] * 1e6:.4g}u", ng=device["ng"])
    (cx0, cy0), (cx1, cy1) = cell.bounding_box()
    shift = x - min(cx0, -0.3)
    draw.top.add(gdstk.Reference(cell, (shift, 0)))
    strips = [(a + shift, b, c + shift, d) for a, b, c, d in merged_strips(cell)]
    fingers = [(a + shift, b, c + shift, d) for a, b, c, d in shapes(cell, GATPOLY)]
    bottom, top = min(s[1] for s in strips), max(s[3] for s in strips)
    poly_top = max(f[3] for f in fingers)
    centres = [(a + c) / 2 for a, _, c, _ in strips]

    # gate bar
    bar_x0, bar_x1 = fingers[0][0] - 0.1, fingers[-1][2] + 0.1
    gate_x = strips[-1][2] + 0.6
    gate_y = poly_top + 0.22
    draw.box(GATPOLY, bar_x0, poly_top - 0.01, bar_x1, poly_top + 0.44)
    for a, _, c, _ in fingers:
        draw.square(CONT, (a + c) / 2, gate_y, 0.08)
    draw.box(METAL[1], bar_x0 + 0.02, poly_top + 0.09, gate_x + 0.15, poly_top + 0.35)
    draw.via(1, gate_x, gate_y)
    draw.box(METAL[2], gate_x - 0.25, gate_y - 0.145, gate_x + 0.25, gate_y + 0.145)
    draw.via(2, gate_x, gate_y)

    # source and drain straps
    tall = top - bottom >= 1.0
    low, high = (bottom + 0.25, top - 0.25) if tall else ((bottom + top) / 2,) * 2
    strap_a = (bottom - 0.75, bottom - 0.45)
    strap_b = (poly_top + 0.6, poly_top + 0.9)
    for index, centre in enumerate(centres):
        y = low if index % 2 == 0 else high
        # the pad reaches down so that a lone short strip meets the Metal1 minimum area
        draw.box(METAL[1], centre - 0.105, y - 0.305, centre + 0.105, y + 0.145)
        draw.via(1, centre, y)
        if index % 2 == 0:
            draw.box(METAL[2], centre - 0.1, strap_a[0], centre + 0.1, y + 0.145)
        else:
            draw.box(METAL[2], centre - 0.1, y - 0.145, centre + 0.1, strap_b[1])
    for strap, chosen in ((strap_a, centres[0::2]), (strap_b, centres[1::2])):
        draw.box(METAL[2], chosen[0] - 0.1, strap[0], max(chosen[-1] + 0.1, chosen[0] + 0.7), strap[1])
        draw.via(2, chosen[0], sum(strap) / 2)

    right = max(gate_x + 0.4, cx1 + shift)
    pins = [Pin(source, centres[0], sum(strap_a) / 2), Pin(drain, centres[1], sum(strap_b) / 2), Pin(gate, gate_x, gate_y)]
    well = (cx0 + shift, cy0, cx1 + shift, cy1) if kind == "pmos" else None
    if kind == "pmos" and body != body_row:
        raise SystemExit(f"{device['name']}: body {body} in a row of {body_row}")
    return right, strap_a[0], strap_b[1], pins, well


def via_stack(draw, x, y, low, high):
    for level in range(low, high):
        draw.via(level, x, y)
        if level + 1 < high:
            draw.box(METAL[level + 1], x - 0.145, y - 0.3, x + 0.145, y + 0.3)


def top_plate_down(draw, x, y):
    draw.box(TOPMETAL1, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    draw.square(TOPVIA1, x, y, 0.21)
    draw.square(METAL[5], x, y, 0.4)
    via_stack(draw, x, y, 3, 5)


def small_cap(kit, draw, device, x):
    top, bottom = device["nodes"]
    side = device["w"] * 1e6
    cell = kit.cell("cmim", w=f"{side:.4g}u", l=f"{side:.4g}u")
    shift = x + 0.6
    draw.top.add(gdstk.Reference(cell, (shift, 0)))
    tab_x = shift + 0.8
    draw.box(METAL[5], tab_x - 0.3, -1.6, tab_x + 0.3, -0.5)
    via_stack(draw, tab_x, -1.2, 3, 5)
    lead_x = shift + side + 0.6 + 2.0
    draw.box(TOPMETAL1, shift + side / 2, side / 2 - 0.85, lead_x + 0.85, side / 2 + 0.85)
    top_plate_down(draw, lead_x, side / 2)
    pins = [Pin(bottom, tab_x, -1.2), Pin(top, lead_x, side / 2)]
    return lead_x + 1.0, -1.6, side + 0.6, pins, None


# rows

def interleaved(pattern, names):
    """Unit names in the order of a pattern such as ABBA, each letter taking its own next unit."""
    counts = {letter: 0 for letter in pattern}
    order = []
    for letter in pattern:
        order.append(f"{names[letter]}.{counts[letter]}")
        counts[letter] += 1
    return order


PAIR = interleaved("ABBA" * 8, {"A": "xota.xinp", "B": "xota.xinn"})


class Row:
    def __init__(self, kind, body, items):
        self.kind, self.body, self.items = kind, body, items


# Rows from the bottom up. Named devices come first and in this order. The others go to
# the first row of their kind and well whose prefix their name has, in netlist order.
ROWS = [
    ("pmos", "vddsw", "xdac.", []),
    ("nmos", "vss", "xdac.", []),
    ("nmos", "vss", "xota.", ["xota.xc1p", "xota.xc2p", "xota.xc2n", "xota.xc1n"]),
    ("nmos", "vss", None, ["xota.xsn.2", "xota.xsp.2", "xota.xsp.3", "xota.xsn.3", "xota.xb3", "xota.xb4c"]),
    ("nmos", "vss", None, ["xota.xsp.0", "xota.xsn.0", "xota.xsn.1", "xota.xsp.1", "xota.xb4d"]),
    ("pmos", "vdd", "", ["xota.xtopp", "xota.xcpp", "xota.xb1", "xota.xb4", "xota.xref", "xota.xtail",
                         "xota.xtails", "xota.xb2", "xota.xb5", "xota.xcpn", "xota.xtopn"]),
    ("nmos", "vss", None, ["xota.xfp", "xota.xscp", "xota.xcnp", "xota.xb5d", "xota.xb1d", "xota.xb2d",
                           "xota.xcnn", "xota.xscn", "xota.xfn"]),
    ("pmos", "xota.tail", None, PAIR),
    ("nmos", "vss", "", []),
]


def kind_of(device):
    if device["model"] == "cap_cmim" or device["model"].endswith("nmos"):
        return "nmos", "vss"
    return "pmos", device["nodes"][3]


def place(devices):
    named = {name for _, _, _, names in ROWS for name in names}
    rows = [Row(kind, body, []) for kind, body, _, _ in ROWS]
    for device in devices:
        if device["name"] in named:
            continue
        index = next(index for index, (kind, body, prefix, _) in enumerate(ROWS)
                     if (kind, body) == kind_of(device) and prefix is not None and device["name"].startswith(prefix))
        rows[index].items.append(device)
    by_name = {device["name"]: device for device in devices}
    for row, (_, _, _, names) in zip(rows, ROWS):
        row.items = [by_name[name] for name in names] + row.items
    return [row for row in rows if row.items]


def split(device, parts):
    """Parallel pieces of one transistor, to be laid apart."""
    base, extra = divmod(device["ng"], parts)
    counts = [base + (n < extra) for n in range(parts)]
    return [dict(device, name=f"{device['name']}.{n}", ng=count, w=device["w"] * count / device["ng"]) for n, count in enumerate(counts)]


def draw_row(kit, library, row, index):
    draw = Drawing(library.new_cell(f"row{index}"))
    pins, low, high, wells, x, blocked = [], 0.0, 0.0, [], 0.0, []
    for device in row.items:
        if device["model"] == "cap_cmim":
            right, bottom, top, more, well = small_cap(kit, draw, device, x)
            blocked.append((x, bottom, right, top))
        else:
            right, bottom, top, more, well = mos(kit, draw, device, x, row.body)
        pins += more
        low, high = min(low, bottom), max(high, top)
        wells += [well] if well else []
        x = right + DEVICE_GAP

    # tap strip
    tap_x1, tap_y = x + 1.0, low - 1.0
    draw.box(ACTIV, -0.5, tap_y - 0.18, tap_x1, tap_y + 0.18)
    draw.box(METAL[1], -0.5, tap_y - 0.13, tap_x1, tap_y + 0.13)
    for step in range(int((tap_x1 + 0.2) / 0.5)):
        draw.square(CONT, -0.3 + step * 0.5, tap_y, 0.08)
    if row.kind == "nmos":
        draw.box(PSD, -0.7, tap_y - 0.36, tap_x1 + 0.2, tap_y + 0.36)
    else:
        draw.box(NWELL, -0.8, tap_y - 0.5, tap_x1 + 0.3, max(well[3] for well in wells) + 0.1)
    tap_pin = x + 0.5
    draw.via(1, tap_pin, tap_y)
    draw.box(METAL[2], tap_pin - 0.25, tap_y - 0.145, tap_pin + 0.25, tap_y + 0.145)
    draw.via(2, tap_pin, tap_y)
    pins.append(Pin(row.body, tap_pin, tap_y))
    return draw.top, pins, tap_y - 0.6, high, tap_pin, blocked


# capacitor field

def capacitor_field(kit, draw, caps, y0):
    """Cs1 and DAC1 units in a common-centroid array in a ring of dummies, Cint1 units on both sides.

    Columns 0, 9, 18 and 27 and rows 0 and 5 are dummies. Rows 1 and 4 hold the p side, rows 2
    and 3 the n side. Cint1 takes columns 1 to 8 and 19 to 26, Cs1 and DAC1 columns 10 to 17.
    """
    unit = kit.cell("cmim", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
    by_name = {cap["name"]: cap for cap in caps}
    central = "CDDCCDDC"
    halves = {1: [0, 1, 2, 3], 2: [0, 1, 2, 3], 3: [4, 5, 6, 7], 4: [4, 5, 6, 7]}
    plate = 0.6
    pins, used = [], set()

    def corner(row, col):
        return col * UNIT_PITCH, y0 + row * UNIT_PITCH

    grid = {}
    for row in range(6):
        for col in range(28):
            x, y = corner(row, col)
            draw.top.add(gdstk.Reference(unit, (x + plate, y + plate)))
            grid[row, col] = "dummy"
    for row in (1, 2, 3, 4):
        side = "p" if row in (1, 4) else "n"
        dacs, cs = iter(halves[row]), iter(halves[row])
        for col in list(range(1, 9)) + list(range(19, 27)):
            grid[row, col] = by_name[f"xci{side}{(row in (2, 4)) * 16 + (col - 1 if col < 9 else col - 11)}"]
        for offset, letter in enumerate(central):
            name = f"xcs{side}{next(cs)}" if letter == "C" else f"xdac.xc{side}{next(dacs)}"
            grid[row, 10 + offset] = by_name[name]
    for cap in grid.values():
        if cap != "dummy":
            used.add(cap["name"])
    if used != set(by_name):
        raise SystemExit(f"capacitors left out of the field: {sorted(set(by_name) - used)}")

    size = UNIT_SIDE + 2 * plate

    def span(row, cols):
        x0, y = corner(row, cols[0])
        x1, _ = corner(row, cols[-1])
        return x0, y, x1 + size, y + size

    # plates of a segment joined: Metal5 below, TopMetal1 above
    segments = []
    for row in (1, 2, 3, 4):
        for cols in (range(1, 9), range(19, 27)):
            segments.append((row, list(cols), grid[row, cols[0]]))
    for row, cols, cap in segments:
        x0, y, x1, y1 = span(row, cols)
        draw.box(METAL[5], x0, y, x1, y1)
        draw.box(TOPMETAL1, x0 + plate + 0.155, y + plate + 0.155, x1 - plate - 0.155, y1 - plate - 0.155)
    for row in (1, 2, 3, 4):
        x0, y, x1, y1 = span(row, list(range(10, 18)))
        draw.box(TOPMETAL1, x0 + plate + 0.155, y + plate + 0.155, x1 - plate - 0.155, y1 - plate - 0.155)

    # dummy ring, plates shorted at its lower left corner and tied to vss
    for row in (0, 5):
        x0, y, x1, y1 = span(row, list(range(28)))
        draw.box(METAL[5], x0, y, x1, y1)
        draw.box(TOPMETAL1, x0 + plate + 0.155, y + plate + 0.155, x1 - plate - 0.155, y1 - plate - 0.155)
    for col in (0, 9, 18, 27):
        x0, y, x1, y1 = span(0, [col])
        _, _, _, top = span(5, [col])
        draw.box(METAL[5], x0, y, x1, top)
        draw.box(TOPMETAL1, x0 + plate + 0.155, y + plate + 0.155, x1 - plate - 0.155, top - plate - 0.155)
    x0, y, _, _ = span(0, [0])
    draw.box(METAL[5], x0 - 4.0, y, x0, y + size)
    draw.box(TOPMETAL1, x0 - 4.0, y + plate + 0.155, x0 + plate + 0.155, y + size - plate - 0.155)
    for dx in (-3.0, -2.0):
        for dy in (4.0, 5.0):
            draw.square(TOPVIA1, x0 + dx, y + dy, 0.21)

    # bottom plates down to Metal3, one drop for each unit or segment
    def tab(row, col, net, slot):
        x, y = corner(row, col)
        tab_x = x + 1.0 + slot * 0.9
        draw.box(METAL[5], tab_x - 0.3, y - 1.0, tab_x + 0.3, y + 0.01)
        via_stack(draw, tab_x, y - 0.6, 3, 5)
        pins.append(Pin(net, tab_x, y - 0.6))

    tab(0, 0, "vss", 0)
    for row, cols, cap in segments:
        tab(row, cols[0], cap["nodes"][1], row - 1)
    for row in (1, 2, 3, 4):
        for col in range(10, 18):
            tab(row, col, grid[row, col]["nodes"][1], row - 1)

    # top plates joined by TopMetal2 spines down to the channel below
    spines = {"sump": [(1, 3), (4, 3), (1, 23), (4, 23)], "sumn": [(2, 5), (3, 5), (2, 21), (3, 21)],
              "topp": [(1, 12), (4, 12)], "topn": [(2, 15), (3, 15)]}
    for net, places in spines.items():
        for col in sorted({col for _, col in places}):
            x = corner(0, col)[0] + size / 2
            rows = [row for row, c in places if c == col]
            _, y_top = corner(max(rows), col)
            draw.box(TOPMETAL2, x - 1.0, y0 - 4.0, x + 1.0, y_top + size / 2 + 1.0)
            for row in rows:
                draw.square(TOPVIA2, x, corner(row, col)[1] + size / 2, 0.45)
            draw.square(TOPVIA2, x, y0 - 3.0, 0.45)
            top_plate_down(draw, x, y0 - 3.0)
            pins.append(Pin(net, x, y0 - 3.0))
    return pins, 28 * UNIT_PITCH


# channels

def pitch_for(pins):
    # a channel that carries a summing or folding node gets wide spacing, for less coupling there
    return QUIET_PITCH if QUIET & {pin.net for pin in pins} else TRACK_PITCH


def tracks_for(pins, y0):
    nets = list(dict.fromkeys(pin.net for pin in sorted(pins, key=lambda pin: pin.x)))
    return {net: y0 + 0.5 + index * pitch_for(pins) for index, net in enumerate(nets)}


def draw_channel(draw, pins, tracks, trunk_x, from_below=True):
    for pin in pins:
        y = tracks[pin.net]
        low, high = (pin.y, y) if from_below else (y, pin.y)
        draw.box(METAL[3], pin.x - 0.1, low - 0.145, pin.x + 0.1, high + 0.145)
        draw.via(3, pin.x, y)
    for net, y in tracks.items():
        xs = [pin.x for pin in pins if pin.net == net]
        if net in trunk_x:
            xs.append(trunk_x[net])
            draw.via(4, trunk_x[net], y)
        draw.box(METAL[4], min(xs) - 0.145, y - 0.1, max(max(xs) + 0.145, min(xs) + 0.6), y + 0.1)


def trunk_places(spans, centres, blocked, spare_x):
    """A straight Metal5 column for each net, in the free slot nearest the middle of its pins.

    Ports that no device uses get a short stub to the right of everything.
    """
    taken, places = defaultdict(list), {}
    for net in sorted(spans, key=lambda net: spans[net][0] - spans[net][1]):
        low, high = spans[net]
        if net not in centres:
            places[net] = spare_x + len([one for one in places if one not in centres]) * TRUNK_PITCH
            continue
        home = round(centres[net] / TRUNK_PITCH)
        for step in range(2000):
            slot = home + (step + 1) // 2 * (1 if step % 2 else -1)
            x = slot * TRUNK_PITCH
            clear = all(high + 1.0 < a or b + 1.0 < low for a, b in taken[slot])
            clear = clear and all(not (x0 - 0.5 < x < x1 + 0.5 and y0 < high and low < y1) for x0, y0, x1, y1 in blocked)
            if slot >= 1 and clear:
                taken[slot].append((low, high))
                places[net] = x
                break
    return places


def build(out):
    cells = subcircuits()
    devices = flatten(cells, "integ1")
    ports = cells["integ1"][0]
    library = gdstk.Library("weldsm", unit=1e-6, precision=1e-9)
    top = library.new_cell("integ1")
    draw = Drawing(top)
    kit = Kit(library)

    # input pair as units of two fingers in ABBA order, sinks in four pieces each
    pieces = []
    for name in ("xota.xinp", "xota.xinn"):
        pieces += split(next(d for d in devices if d["name"] == name), 16)
    for name in ("xota.xsp", "xota.xsn"):
        pieces += split(next(d for d in devices if d["name"] == name), 4)
    whole = {piece["name"].rsplit(".", 1)[0] for piece in pieces}
    field_caps = [d for d in devices if d["model"] == "cap_cmim" and not d["name"].startswith("xota.")]
    rows = place([d for d in devices if d["name"] not in whole and d not in field_caps] + pieces)

    # rows, each with its channel above
    laid, y, blocked = [], 0.0, []
    for index, row in enumerate(rows):
        cell, pins, low, high, tap_x, taken = draw_row(kit, library, row, index)
        top.add(gdstk.Reference(cell, (0, y - low)))
        for pin in pins:
            pin.y += y - low
        blocked += [(x0, y0 + y - low, x1, y1 + y - low) for x0, y0, x1, y1 in taken]
        channel_y = y + high - low + 1.0
        laid.append((pins, channel_y, tap_x))
        y = channel_y + 1.0 + len({pin.net for pin in pins}) * pitch_for(pins) + 2.0

    # capacitor field and its channel
    cap_channel_y = y
    cap_nets = {net for cap in field_caps for net in cap["nodes"]} | {"vss"}
    field_y = cap_channel_y + 1.0 + len(cap_nets) * QUIET_PITCH + 5.0
    field_pins, field_width = capacitor_field(kit, draw, field_caps, field_y)

    # trunks for every port and every net that reaches more than one channel
    channels = [(pins, tracks_for(pins, channel_y)) for pins, channel_y, _ in laid]
    channels.append((field_pins, tracks_for(field_pins, cap_channel_y)))
    reach, xs = defaultdict(list), defaultdict(list)
    for pins, tracks in channels:
        for net, track_y in tracks.items():
            reach[net].append(track_y)
        for pin in pins:
            xs[pin.net].append(pin.x)
    trunked = [net for net in reach if len(reach[net]) > 1 or net in ports] + [net for net in ports if net not in reach]
    spans = {net: (min(reach[net]) - 0.145, max(reach[net]) + 0.145) if net in reach else (cap_channel_y, cap_channel_y + 2.0)
             for net in trunked}
    centres = {net: sorted(xs[net])[len(xs[net]) // 2] for net in trunked if net in xs}
    spare_x = max(max(tap_x for _, _, tap_x in laid), field_width) + 3.0
    trunk_x = trunk_places(spans, centres, blocked, spare_x)

    for pins, tracks in channels[:-1]:
        draw_channel(draw, pins, tracks, trunk_x)
    draw_channel(draw, field_pins, channels[-1][1], trunk_x, from_below=False)
    for net in trunked:
        x, (low, high) = trunk_x[net], spans[net]
        draw.box(METAL[5], x - 0.1, low, x + 0.1, max(high, low + 2.0))
        if net in ports:
            draw.label(5, net, x, low + 0.5)

    # inner nets that the testbenches probe
    for net in ("xota.ctl", "xota.vcmr"):
        pins, tracks = next((pins, tracks) for pins, tracks in channels if net in tracks)
        draw.label(4, net.replace(".", "_"), min(pin.x for pin in pins if pin.net == net), tracks[net])

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"integ1: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {len(devices)} devices, {len(rows)} rows")


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 900, 800)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/integ1.gds")
    parser.add_argument("--png", help="draw this picture of the GDS at --out, and build nothing")
    args = parser.parse_args()
    if args.png:
        picture(ROOT / args.out, ROOT / args.png)
    else:
        build(ROOT / args.out)


if __name__ == "__main__":
    main()
