#!/usr/bin/env python3
"""Draws the amplifier core (circuit/core.spice) into build/gds/core.gds.

Device sizes come from the circuit files by instance name, and the kit's PCells draw the
devices. Every terminal rises on Metal3 to a horizontal Metal4 track of its net, the bus
between the device row and the capacitor array.
"""

import math
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
METAL3, METAL4, NWELL = (30, 0), (50, 0), (31, 0)
METAL5, TOPMETAL1 = (67, 0), (126, 0)
PIN, TEXT = (50, 2), (50, 25)
METAL1_PIN = (8, 2)

# grid of the drops and the bus
COLUMN = 1.0
DROP_WIDTH = 0.3
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.2
POWER_WIDTH = 1.6


# netlist

def parse_value(text, params):
    """Evaluates a SPICE value such as 16u or {max(1, ceil(wn/5u - 1e-6))}."""
    text = text.strip().strip("{}")
    scale = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6"}
    text = re.sub(r"(\d+(?:\.\d+)?(?:e-?\d+)?)(meg|[fpnumk])\b",
                  lambda match: match.group(1) + scale[match.group(2)], text)
    names = {"max": max, "min": min, "ceil": math.ceil, "floor": math.floor}
    names.update(params)
    return eval(text, {"__builtins__": {}}, names)


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = re.findall(r"\S+=\{[^}]*\}|\S+", line)
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = {"ports": ports, "defaults": defaults, "instances": []}
                subcircuits[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((words[0].lower(), nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, nets, params, prefix, devices):
    cell = subcircuits[name]
    scope = {key: parse_value(value, {}) for key, value in cell["defaults"].items()}
    scope.update(params)
    mapping = dict(zip(cell["ports"], nets))
    for instance, nodes, model, values in cell["instances"]:
        local = [mapping.get(node, prefix + node) for node in nodes]
        evaluated = {key: parse_value(value, scope) for key, value in values.items()}
        if model in subcircuits:
            flatten(subcircuits, model, local, evaluated, prefix + instance + ".", devices)
        else:
            devices[prefix + instance] = {"model": model, "nets": local, **evaluated}


def core_devices():
    files = [ROOT / "circuit" / f"{block}.spice" for block in ("core", "ota", "caps", "range", "tgate")]
    subcircuits = read_subcircuits(files)
    devices = {}
    core = subcircuits["core"]
    flatten(subcircuits, "core", core["ports"], {}, "", devices)
    return core["ports"], devices


# kit PCells

class Kit:
    """Makes each PCell variant once in KLayout and hands it over to gdstk."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.holder = self.layout.create_cell("pcells")
        self.names = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.names:
            made = self.layout.create_cell(name, "SG13_dev", params)
            if made is None:
                raise SystemExit(f"the kit has no PCell {name}")
            self.holder.insert(kdb.CellInstArray(made.cell_index(), kdb.Trans()))
            self.names[key] = made.name
        return self.names[key]

    def shapes(self, key_name, layer):
        made = self.layout.cell(key_name)
        index = self.layout.layer(*layer)
        boxes = [item.shape().bbox().transformed(item.trans()) for item in made.begin_shapes_rec(index)]
        return [(box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3) for box in boxes]

    def library(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pcells.gds"
            self.layout.write(str(path))
            library = gdstk.read_gds(str(path))
        return {cell.name: cell for cell in library.cells}


def si(value):
    return f"{round(value * 1e3) / 1e3:g}u"


# drawing

class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.top = gdstk.Cell("core")
        self.placed = []
        self.drops = []
        self.columns = set()
        self.variants = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y, rotation=0, x_reflection=False):
        self.placed.append((name, x, y, rotation, x_reflection))

    def short_drains(self, name, strips, low, high):
        """A copy of a MOS PCell whose drain strips keep Metal1 and contacts only from low to high."""
        variant = f"{name}_short_drains"
        self.variants[variant] = (name, [(box[0], box[2]) for box in strips], low, high)
        return variant

    def stack(self, bottom, top, x, y):
        self.place(self.kit.cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=2, vn_rows=2), x, y)

    def drop(self, net, x, y):
        """A Metal3 riser at column x from y up to the bus track of net."""
        column = round(x, 3)
        if column in self.columns:
            raise SystemExit(f"two risers share the column at x = {x:.3f} um")
        self.columns.add(column)
        self.drops.append((net, x, y))


def draw_mos(drawing, kind, width, length, fingers, nets, x0, short_drains=False):
    """One MOS unit with its gate bar and terminal stacks; returns the x where the next starts."""
    drain, gate, source = nets
    name = drawing.kit.cell(kind, w=si(width), l=si(length), ng=fingers)
    finger_width = width / fingers
    strips = sorted(drawing.kit.shapes(name, METAL1), key=lambda box: box[0])
    strips = [box for index, box in enumerate(strips) if index == 0 or box[0] > strips[index - 1][0] + 1e-6]

    # The drain strips of a short-drain unit keep metal only around the strap, so that the source
    # strips beside them face about a quarter of the length. The drain current runs along the
    # silicided diffusion to the contacts in the middle.
    if short_drains:
        contacts = [box for box in drawing.kit.shapes(name, CONT)
                    if any(strip[0] - 1e-6 <= box[0] and box[2] <= strip[2] + 1e-6 for strip in strips[1::2])
                    and abs((box[1] + box[3]) / 2 - finger_width / 2) < 0.6]
        if not contacts:
            raise SystemExit(f"no drain contacts near the middle of {name}")
        low = min(box[1] for box in contacts) - 0.07
        high = max(box[3] for box in contacts) + 0.07
        placed = drawing.short_drains(name, strips[1::2], low, high)
    else:
        placed = name
    polys = sorted({box for box in drawing.kit.shapes(name, GATPOLY)}, key=lambda box: box[0])
    device_width = max(box[2] for box in strips) + 0.07

    columns = [x0 + 0.35 + COLUMN * index for index in range(3)]
    body = x0 + 0.35 + COLUMN * 2 + 0.6 if device_width < 3.2 else x0 + 0.35
    if device_width >= 3.2:
        columns = [body + 0.5 + COLUMN * index for index in range(3)]
    drawing.place(placed, body, 0)
    top = finger_width

    # gate bar with contacts
    left = min(box[0] for box in polys) + body
    right = max(box[2] for box in polys) + body
    centers = [(box[0] + box[2]) / 2 + body for box in polys]
    drawing.rect(GATPOLY, min(left, centers[0] - 0.15), top + 0.12, max(right, centers[-1] + 0.15), top + 0.52)
    for center in centers:
        drawing.rect(CONT, center - 0.08, top + 0.24, center + 0.08, top + 0.40)
    column_gate = columns[1]
    drawing.rect(METAL1, min(left, centers[0] - 0.15, column_gate - 0.35), top + 0.19,
                 max(right, centers[-1] + 0.15, column_gate + 0.35), top + 0.45)
    drawing.rect(METAL1, column_gate - 0.35, top + 0.19, column_gate + 0.35, top + 1.16)
    drawing.stack("Metal1", "Metal3", column_gate, top + 0.85)
    drawing.drop(gate, column_gate, top + 0.85)

    # sources on a Metal1 bar below
    sources = [box for index, box in enumerate(strips) if index % 2 == 0]
    column_source = columns[0]
    for box in sources:
        drawing.rect(METAL1, box[0] + body, -0.5, box[2] + body, 0.1)
    drawing.rect(METAL1, min(sources[0][0] + body, column_source - 0.35), -0.65,
                 max(sources[-1][2] + body, column_source + 0.35), -0.35)
    drawing.rect(METAL1, column_source - 0.35, -1.16, column_source + 0.35, -0.35)
    drawing.stack("Metal1", "Metal3", column_source, -0.85)
    drawing.drop(source, column_source, -0.85)

    # drains on a Metal2 strap across the middle
    drains = [box for index, box in enumerate(strips) if index % 2 == 1]
    column_drain = columns[2]
    middle = top / 2
    for box in drains:
        center = (box[0] + box[2]) / 2 + body
        drawing.rect(METAL1, center - 0.13, middle - 0.145, center + 0.13, middle + 0.145)
        drawing.rect(VIA1, center - 0.095, middle - 0.095, center + 0.095, middle + 0.095)
    drawing.rect(METAL2, min(drains[0][0] + body - 0.1, column_drain - 0.35), middle - 0.2,
                 max(drains[-1][2] + body + 0.1, column_drain + 0.35), middle + 0.2)
    drawing.stack("Metal2", "Metal3", column_drain, middle)
    drawing.drop(drain, column_drain, middle)

    return max(body + device_width, columns[2] + 0.35), top


def draw_group(drawing, kind, units, x0):
    """A run of one MOS type on a common tap strip, the tap riser at its left."""
    tie = x0 + 0.5
    x = x0 + 1.5
    height = 0
    for width, length, fingers, nets, short in units:
        x, top = draw_mos(drawing, kind, width, length, fingers, nets, x, short)
        x += 1.2
        height = max(height, top)
    length_tap = x - x0 - 0.4
    tap = drawing.kit.cell("ptap1" if kind == "nmos" else "ntap1", w=si(length_tap), l="1u")
    drawing.place(tap, x0 + 0.2, -3.4)
    drawing.rect(METAL1, tie - 0.35, -3.4, tie + 0.35, -1.6)
    drawing.stack("Metal1", "Metal3", tie, -1.9)
    drawing.drop("vss" if kind == "nmos" else "vdd", tie, -1.9)
    if kind == "pmos":
        drawing.rect(NWELL, x0 - 0.2, -3.8, x0 + length_tap + 0.6, height + 0.35)
    return x + 1.8, height


def draw_mim(drawing, size, top_net, bottom_net, x0, y0, top_column, bottom_column, stub_y):
    """The compensation MIM with its plates brought up to two risers above it."""
    name = drawing.kit.cell("cmim", w=si(size), l=si(size))
    drawing.place(name, x0 + 0.6, y0 + 0.6)
    drawing.rect(TOPMETAL1, top_column - 1.0, y0 + size - 1.0, top_column + 1.0, stub_y + 0.82)
    drawing.stack("Metal3", "TopMetal1", top_column, stub_y)
    drawing.drop(top_net, top_column, stub_y)
    drawing.rect(METAL5, bottom_column - 0.35, y0 + size, bottom_column + 0.35, stub_y)
    drawing.stack("Metal3", "Metal5", bottom_column, stub_y)
    drawing.drop(bottom_net, bottom_column, stub_y)
    return x0 + size + 1.2 + 3.0


def trim_drains(cell, variant, strips, low, high):
    trimmed = cell.copy(variant, deep_copy=True)
    for polygon in list(trimmed.polygons):
        (left, bottom), (right, top) = polygon.bounding_box()
        on_drain = any(x0 - 1e-6 <= left and right <= x1 + 1e-6 for x0, x1 in strips)
        layer = (polygon.layer, polygon.datatype)
        if not on_drain or layer not in (METAL1, METAL1_PIN, CONT):
            continue
        trimmed.remove(polygon)
        if layer == CONT and low <= bottom and top <= high:
            trimmed.add(polygon)
        elif layer != CONT:
            trimmed.add(gdstk.rectangle((left, max(bottom, low)), (right, min(top, high)),
                                        layer=layer[0], datatype=layer[1]))
    return trimmed


# capacitor array

UNIT_PITCH = 12.7
ROW_GAP = 2.5


def array_map():
    """7 x 7 centroid grid inside the 9 x 9 field with its ring of dummies."""
    grid = {}
    ring = 0
    counters = {}

    def take(group):
        counters[group] = counters.get(group, 0) + 1
        return f"xcaps.x{group}{counters[group]}"

    for row in range(-4, 5):
        for column in range(-4, 5):
            if max(abs(row), abs(column)) == 4:
                ring += 1
                grid[row, column] = f"xcaps.xcdr{ring}"
    inner = {(0, 0), (3, 3), (3, -3), (-3, 3), (-3, -3), (3, 0), (-3, 0), (0, 3), (0, -3)}
    # The main Cfx unit sits beside the centre on the row, so the three switched units fill two
    # columns, as the switched Cfy units do. Three columns of xe gave it 13 fF more than ye to ground.
    feedback_x = [(0, -1), (-1, 0), (1, 0), (0, 1)]
    feedback_y = [(-1, -1), (1, 1), (-1, 1), (1, -1)]
    for spot in sorted(inner):
        grid[spot] = take("cdi")
    for spot in feedback_x:
        grid[spot] = take("cfx")
    for spot in feedback_y:
        grid[spot] = take("cfy")
    for row in range(-3, 4):
        for column in range(-3, 4):
            if (row, column) not in grid:
                grid[row, column] = take("csp" if (row + column) % 2 == 0 else "csn")
    return grid


def draw_array(drawing, devices, x0, y0):
    grid = array_map()
    for name in grid.values():
        if devices[name]["model"] != "cap_cmim":
            raise SystemExit(f"{name} is no cap_cmim")
    size = devices[grid[0, 0]]["w"] * 1e6
    unit = drawing.kit.cell("cmim", w=si(size), l=si(size))

    tops = {column: sorted({devices[grid[row, column]]["nets"][0] for row in range(-4, 5)}) for column in range(-4, 5)}
    bottoms = {column: sorted({devices[grid[row, column]]["nets"][1] for row in range(-4, 5)}) for column in range(-4, 5)}

    # Channel c lies left of column c: bottom lines of column c - 1, then top lines of column c.
    # A grounded line runs between every two plate lines, because side by side over the array's
    # height they coupled X to Y, xe and cfoe by 17 to 38 fF.
    def channel_lines(channel):
        order = [(channel - 1, "bottom", net) for net in bottoms.get(channel - 1, [])]
        order += [(channel, "top", net) for net in tops.get(channel, [])]
        spaced = []
        for line in order:
            if spaced and (spaced[-1][1] != line[1] or "vss" not in (spaced[-1][2], line[2])):
                spaced.append(None)
            spaced.append(line)
        return spaced

    # every channel as wide as the widest, so the columns keep one pitch
    widest = max(len(channel_lines(channel)) for channel in range(-4, 6))
    x = x0
    lines = {}
    shields = []
    cap_x = {}
    for channel in range(-4, 6):
        for index, line in enumerate(channel_lines(channel)):
            position = x + 1.5 + index * COLUMN
            if line is None:
                shields.append(position)
            else:
                lines[line] = position
        x += 1.5 + widest * COLUMN + 0.2
        if channel <= 4:
            cap_x[channel] = x + 0.6
            x += UNIT_PITCH
    right = x

    reach = {}
    for (row, column), name in grid.items():
        top_net, bottom_net = devices[name]["nets"][:2]
        left = cap_x[column]
        bottom = y0 + (row + 4) * (UNIT_PITCH + ROW_GAP) + 0.6
        drawing.place(unit, left, bottom)
        center = bottom + size / 2

        line = lines[column, "top", top_net]
        drawing.rect(TOPMETAL1, line - 0.82, center - 1.0, left + 1.0, center + 1.0)
        drawing.stack("Metal3", "TopMetal1", line, center)
        reach[line] = (top_net, max(reach.get(line, (top_net, center))[1], center))

        line = lines[column, "bottom", bottom_net]
        drawing.rect(METAL5, left + size, center - 0.3, line + 0.35, center + 0.3)
        drawing.stack("Metal3", "Metal5", line, center)
        reach[line] = (bottom_net, max(reach.get(line, (bottom_net, center))[1], center))

    for line, (net, highest) in reach.items():
        drawing.drop(net, line, highest)
    top_row = y0 + 8 * (UNIT_PITCH + ROW_GAP) + 0.6 + size
    for line in shields:
        drawing.drop("vss", line, top_row)
    return right


# the core

DRAWN = set()

# short drains on X and Y, S3b as S3
SHORT_DRAINS = {"xs3.xmn", "xs3.xmp", "xs3b.xmn", "xs3b.xmp"}


def units_of(devices, name, parts):
    device = devices[name]
    DRAWN.add(name)
    fingers = int(device.get("ng", 1))
    if fingers % parts:
        raise SystemExit(f"{name} has {fingers} fingers, which do not split into {parts} equal units")
    each = fingers // parts
    return device["w"] * 1e6 * each / fingers, device["l"] * 1e6, each, device["nets"][:3], name in SHORT_DRAINS


def interleave(devices, first, second, pattern):
    counts = {"A": pattern.count("A"), "B": pattern.count("B")}
    names = {"A": first, "B": second}
    return [units_of(devices, names[letter], counts[letter]) for letter in pattern]


def whole(devices, *names):
    return [units_of(devices, name, 1) for name in names]


def switches(side):
    # S3 and S3b mirror each other about their dummies
    names = ["xs3", "xd3", "xd3b", "xs3b", "xs4", "xs5", "xrange.xjx", "xrange.xjy", "xrange.xjc",
             "xrange.xhx", "xrange.xhy", "xrange.xhc"]
    return [f"{name}.{side}" for name in names]


def track_order(ports, nets):
    # OUT and fb take the tracks next to the devices. With fb up among the plate nets, the X risers
    # ran beside the fb risers for the height of the bus and added 0.7 fF from X to OUT. Every plate
    # net of the array lies between grounded tracks near the array, because xe beside cfoe and cfo
    # beside cfoe coupled by about 21 fF each over the length of the bus.
    order = ["out", "vss", "fb", "vss", "xota.nz", "xota.n1", "xota.d1", "xota.tail", "xota.m9", "xota.m10"]
    order += ["trima", "trimb", "vbn", "vbcn", "vbp", "vbpf", "vbpc", "vrz", "vdd", "phi1", "phi1b", "phi1e", "phi1eb",
              "phi2", "phi2b", "rjoin", "rjoinb", "rhold", "rholdb", "vx", "vcm", "vss", "cfo",
              "vss", "cfoe", "vss", "botp", "vss", "botn", "vss", "xe", "vss", "ye", "vss", "x", "vss", "y", "vss"]
    order = [net for net in order if net in nets or net == "vss"]
    missing = sorted(set(nets) - set(order))
    if missing:
        raise SystemExit(f"no bus track for {', '.join(missing)}")
    return order


def build(output):
    ports, devices = core_devices()
    kit = Kit()
    drawing = Drawing(kit)

    # device row, OUT devices at the left end and X devices at the right
    x = 0.0
    xcc = devices["xota.xcc"]
    size = xcc["w"] * 1e6
    x = draw_mim(drawing, size, xcc["nets"][0], xcc["nets"][1], x, -2.0, x + 4.0, x + 8.0, size + 2.0)
    x, _ = draw_group(drawing, "pmos", whole(devices, "xota.xm7"), x)
    x, _ = draw_group(drawing, "nmos", whole(devices, "xota.xm6")
                      + interleave(devices, "xota.xm9", "xota.xm10", "AB")
                      + interleave(devices, "xota.xm9c", "xota.xm10c", "ABBA")
                      + whole(devices, "xota.xmz", "xota.xm5")
                      + interleave(devices, "xota.xm1", "xota.xm2", "ABBA"), x)
    x, _ = draw_group(drawing, "pmos", interleave(devices, "xota.xm3", "xota.xm4", "ABABAB")
                      + interleave(devices, "xota.xm3c", "xota.xm4c", "ABBA")
                      + whole(devices, *switches("xmp")), x)
    x, _ = draw_group(drawing, "nmos", whole(devices, *switches("xmn")), x)
    row_right = x

    left_out = {name for name in devices if not name.startswith("xcaps.")} - DRAWN - {"xota.xcc"}
    if left_out:
        raise SystemExit(f"no placement for {', '.join(sorted(left_out))}")

    # bus
    row_top = max(y for _, _, y in drawing.drops) + 2.0
    nets = sorted({net for net, _, _ in drawing.drops} | set(ports) | {"x", "y", "xe", "ye", "cfo", "cfoe"})
    order = track_order(ports, nets)
    track_y = []
    y = row_top
    for net in order:
        width = POWER_WIDTH if net in ("vss", "vdd") else TRACK_WIDTH
        y += width / 2
        track_y.append((net, y, width))
        y += width / 2 + TRACK_PITCH - TRACK_WIDTH
    bus_top = y

    array_right = draw_array(drawing, devices, row_right + 4.0, bus_top + 3.0)
    left_edge, right_edge = -4.0, array_right + 2.0

    # vss straps join the grounded tracks at both ends
    ground = [y for net, y, _ in track_y if net == "vss"]
    for strap in (left_edge + 1.0, right_edge - 1.0):
        drawing.rect(METAL3, strap - 0.35, min(ground) - 0.8, strap + 0.35, max(ground) + 0.8)
        for y in ground:
            drawing.stack("Metal3", "Metal4", strap, y)

    # risers and their vias; each net takes its first track, the grounds their nearest
    spans = {}
    for net, x, y in drawing.drops:
        choices = [(index, ty) for index, (name, ty, _) in enumerate(track_y) if name == net]
        if not choices:
            raise SystemExit(f"no track for {net}")
        index, ty = min(choices, key=lambda choice: abs(choice[1] - y)) if net == "vss" else choices[0]
        drawing.rect(METAL3, x - DROP_WIDTH / 2, min(y, ty), x + DROP_WIDTH / 2, max(y, ty))
        drawing.stack("Metal3", "Metal4", x, ty)
        low, high = spans.get(index, (x, x))
        spans[index] = (min(low, x), max(high, x))

    for index, (net, y, width) in enumerate(track_y):
        if net == "vss":
            low, high = left_edge + 0.5, right_edge - 0.5
        elif index in spans:
            low, high = spans[index]
            low, high = low - 0.5, high + 0.5
        else:
            continue
        drawing.rect(METAL4, low, y - width / 2, high, y + width / 2)

    # port labels on the bus
    labelled = set()
    for index, (net, y, width) in enumerate(track_y):
        if net in ports and net not in labelled and (index in spans or net == "vss"):
            low = spans.get(index, (left_edge + 1.5, 0))[0] - 0.5
            drawing.rect(PIN, low, y - width / 2, low + 0.5, y + width / 2)
            drawing.top.add(gdstk.Label(net, (low + 0.25, y), layer=TEXT[0], texttype=TEXT[1]))
            labelled.add(net)
    unlabelled = set(ports) - labelled
    if unlabelled:
        raise SystemExit(f"ports without a label: {', '.join(sorted(unlabelled))}")

    # write
    cells = kit.library()
    for variant, (name, strips, low, high) in drawing.variants.items():
        cells[variant] = trim_drains(cells[name], variant, strips, low, high)
    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    for name, x, y, rotation, reflection in drawing.placed:
        drawing.top.add(gdstk.Reference(cells[name], (x, y), rotation=rotation, x_reflection=reflection))
    library.add(drawing.top, *drawing.top.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    return drawing


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/core.gds"
    build(target)
    print(f"wrote {target}")
