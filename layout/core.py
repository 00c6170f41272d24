"""Draws the core (csa devices, Cf, Mf, Cpz, Mpz, rbias's units) on sky130A into build/gds/core.gds.

Every size is read from cells/csa.spice, cells/pznet.spice and cells/rf_unit.spice, so the
drawing cannot drift from the schematic."""

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# sky130A GDS layers (libs.tech/magic/sky130A.tech, cifinput)
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# cut, size, spacing, enclosure by the lower and the upper layer
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085, 0.085),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.09, 0.09),
}
METALS = ["li", "m1", "m2", "m3", "m4"]

MIM_PLATE = 0.2        # m3 beyond the cap on three sides
MIM_TAB = 1.7          # m3 beyond the cap on the right, where the bottom plate is contacted
SD = 0.45              # source and drain stripe between gates


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# netlist

def subckt(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"core.py: no subcircuit {name} in {path}")
    ports = match.group(1).split()
    devices = {}
    for line in match.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices[plain[0].upper()] = {"nodes": plain[1:-1], "model": plain[-1], **params}
    return ports, devices


def size(device, key, default=None):
    if key not in device:
        if default is None:
            sys.exit(f"core.py: device lacks {key}: {device}")
        return default
    return float(device[key])


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def cuts(self, layer, box, width, space, margin):
        """An array of square cuts centred in box, margin (or x and y margins) inside it."""
        x0, y0, x1, y1 = box
        margins = margin if isinstance(margin, tuple) else (margin, margin)
        spans = []
        for low, high, inset in ((x0, x1, margins[0]), (y0, y1, margins[1])):
            low, high = low + inset, high - inset
            count = int((high - low + space + 1e-9) // (width + space))
            if count < 1:
                sys.exit(f"core.py: no room for {layer} in {box}")
            used = count * width + (count - 1) * space
            # a start on the grid keeps every spacing exact; round up so the margin holds
            start = math.ceil((low + (high - low - used) / 2) / GRID - 1e-6) * GRID
            spans.append([round(start + index * (width + space), 3) for index in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.rect(layer, x, y, x + width, y + width)

    def via(self, box, lower, upper):
        """Metal on every layer from lower to upper over box, with cuts between."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for level in levels:
            self.rect(level, *box)
        for bottom, top in zip(levels, levels[1:]):
            cut, width, space, enclosure_low, enclosure_high = CUTS[(bottom, top)]
            self.cuts(cut, box, width, space, max(enclosure_low, enclosure_high, 0.04))

    def label(self, metal, text, box):
        x0, y0, x1, y1 = box
        number, datatype = PIN[metal]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
        for number, kind in (TEXT[metal], PIN[metal]):
            self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=kind))


# devices

def diff_contacts(draw, x0, y0, x1, y1):
    """licon column on a diffusion stripe, with li over it."""
    draw.cuts("licon", (x0, y0, x1, y1), 0.17, 0.17, 0.06)
    centre = (x0 + x1) / 2
    draw.rect("li", centre - 0.165, y0 - 0.02, centre + 0.165, y1 + 0.02)


KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


def mos_row(draw, x0, y0, device, fingers=None):
    """A row of gates on one diffusion, stripes alternating source and drain.

    The source stripes reach up to a metal 2 bus above the row and the drain stripes
    down to one below it; the gates join on a poly bus under the row, contacted to li
    and to an m1 pad at its right end. The last stripe is always a source, so nothing
    crosses the gate bus right of the pad. Returns the buses and the pad as boxes.
    fingers, if given, is this row's share of the device's fingers."""
    if device["model"] not in KINDS:
        sys.exit(f"core.py: {device['model']} is not drawn by mos_row")
    kind = KINDS[device["model"]]
    width, length = size(device, "w"), size(device, "l")
    fingers = fingers or int(size(device, "m", 1))
    pitch = length + SD
    x1 = x0 + fingers * pitch + SD
    y1 = y0 + width
    draw.rect("diff", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    draw.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # gates and their bus
    bus_top = y0 - 0.3
    bus_bottom = bus_top - 0.45
    for index in range(fingers):
        gx = x0 + SD + index * pitch
        draw.rect("poly", gx, bus_top, gx + length, y1 + 0.13)
    draw.rect("poly", x0 + SD, bus_bottom, x1 - SD, bus_top)
    draw.cuts("licon", (x0 + SD, bus_bottom, x1 - SD, bus_top), 0.17, 0.17, 0.14)
    draw.rect("npc", x0 + SD - 0.1, bus_bottom - 0.1, x1 - SD + 0.1, bus_top + 0.06)
    gate = draw.rect("li", x0 + SD, bus_bottom + 0.06, x1 - SD, bus_top - 0.06)

    # stripes
    source_bus = (x0, y1 + 0.5, x1, y1 + 1.1)
    drain_bus = (x0, bus_bottom - 1.0, x1, bus_bottom - 0.4)
    for index in range(fingers + 1):
        sx = x0 + index * pitch
        centre = sx + SD / 2
        diff_contacts(draw, sx, y0 + 0.06, sx + SD, y1 - 0.06)
        draw.cuts("mcon", (centre - 0.085, y0 + 0.06, centre + 0.085, y1 - 0.06), 0.17, 0.19, 0.0)
        if (fingers - index) % 2 == 0:
            strip = (centre - 0.16, y0 + 0.02, centre + 0.16, source_bus[3])
            bus = source_bus
        else:
            strip = (centre - 0.16, drain_bus[1], centre + 0.16, y1 - 0.02)
            bus = drain_bus
        draw.rect("m1", *strip)
        draw.cuts("via1", (strip[0], bus[1], strip[2], bus[3]), 0.15, 0.17, 0.085)
    draw.rect("m2", *source_bus)
    draw.rect("m2", *drain_bus)
    pad = draw.rect("m1", x1 - SD - 0.4, gate[1], x1 - SD, gate[3])
    draw.cuts("mcon", pad, 0.17, 0.19, 0.06)
    return {"source": source_bus, "drain": drain_bus, "gate": pad, "box": (x0, drain_bus[1], x1, source_bus[3])}


def tap(draw, kind, x0, y0, x1, y1, metal=True):
    """A substrate or well tie: diffusion, implant, licons, li and, if asked, m1.

    The tap encloses its contacts by 0.12 along its length (licon.7)."""
    draw.rect("tap", x0, y0, x1, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    draw.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    margin = (0.06, 0.13) if y1 - y0 > x1 - x0 else (0.13, 0.06)
    draw.cuts("licon", (x0, y0, x1, y1), 0.17, 0.17, margin)
    draw.rect("li", x0, y0, x1, y1)
    if metal:
        draw.cuts("mcon", (x0, y0, x1, y1), 0.17, 0.19, margin)
        return draw.rect("m1", x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def mim(draw, x0, y0, side, cap=True):
    """A MIM unit with its cap at (x0, y0), or only its plates' metal where cap is false.

    Returns the top plate and the tab of the bottom plate."""
    if cap:
        draw.rect("capm", x0, y0, x0 + side, y0 + side)
        draw.cuts("via3", (x0 + 0.35, y0 + 0.35, x0 + side - 0.35, y0 + side - 0.35), 0.2, 0.2, 0.0)
    plate = draw.rect("m3", x0 - MIM_PLATE, y0 - MIM_PLATE, x0 + side + MIM_TAB, y0 + side + MIM_PLATE)
    top = draw.rect("m4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    tab = (x0 + side + 0.6, y0 + 0.4, x0 + side + MIM_TAB - 0.2, y0 + side - 0.4)
    return {"top": top, "plate": plate, "tab": tab}


def rf_unit(draw, x0, y0, unit):
    """The series stack of one feedback unit, folded into rows that share poly columns.

    Rows run alternately left and right and join at their ends on li. Returns the
    terminal pads, the gate pad and the two well-tie strips, all on m1."""
    columns, rows = unit["columns"], unit["rows"]
    length, width = unit["l"], unit["w"]
    row_pitch = width + 0.5
    x1 = x0 + columns * length + (columns + 1) * SD
    top = y0 + (rows - 1) * row_pitch + width
    for row in range(rows):
        ry = y0 + row * row_pitch
        draw.rect("diff", x0, ry, x1, ry + width)
    draw.rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, top + 0.125)
    if unit["lvt"]:
        draw.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, top + 0.18)

    # poly columns, contacted above the top row
    for column in range(columns):
        gx = x0 + SD + column * (length + SD)
        draw.rect("poly", gx, y0 - 0.13, gx + length, top + 0.85)
        draw.cuts("licon", (gx, top + 0.5, gx + length, top + 0.67), 0.17, 0.17, 0.0)
    draw.rect("npc", x0 + SD - 0.1, top + 0.4, x1 - SD + 0.1, top + 0.77)
    draw.rect("li", x0 + SD, top + 0.42, x1 - SD, top + 0.75)
    gate = draw.rect("m1", x0 + SD, top + 0.42, x0 + SD + 0.4, top + 0.75)
    draw.cuts("mcon", gate, 0.17, 0.19, 0.06)

    # end contacts, joints and terminals
    ends = {}
    for row in range(rows):
        ry = y0 + row * row_pitch
        for side, ex in (("left", x0), ("right", x1 - SD)):
            draw.cuts("licon", (ex, ry, ex + SD, ry + width), 0.17, 0.17, 0.06)
            ends[(row, side)] = (ex + SD / 2, ry + width / 2)
    for row in range(rows - 1):
        side = "right" if row % 2 == 0 else "left"
        (ex, ey0), (_, ey1) = ends[(row, side)], ends[(row + 1, side)]
        draw.rect("li", ex - 0.165, ey0 - 0.165, ex + 0.165, ey1 + 0.165)
    last = "left" if (rows - 1) % 2 == 1 else "right"
    pads = {}
    for name, key in (("a", (0, "left")), ("b", (rows - 1, last))):
        ex, ey = ends[key]
        draw.rect("li", ex - 0.165, ey - 0.165, ex + 0.165, ey + 0.165)
        pad = draw.rect("m1", ex - 0.16, ey - 0.2, ex + 0.16, ey + 0.2)
        draw.cuts("mcon", pad, 0.17, 0.19, 0.0)
        pads[name] = pad

    # well ties along both sides, no diffusion farther than 15 um from one (LU.2.1)
    ties = [tap(draw, "p", x0 - 0.8, y0, x0 - 0.4, top), tap(draw, "p", x1 + 0.4, y0, x1 + 0.8, top)]
    return {"a": pads["a"], "b": pads["b"], "gate": gate, "ties": ties, "box": (x0 - 0.8, y0, x1 + 0.8, top + 0.85)}


def res_high_po(draw, cx, y0, width, length):
    """A P+ poly resistor running up from y0, heads contacted with the kit's slots.

    Returns the two head pads (m1), bottom first."""
    x0, x1 = cx - width / 2, cx + width / 2
    y1 = y0 + length
    draw.rect("polyres", x0, y0, x1, y1)
    draw.rect("poly", x0, y0 - 2.08, x1, y1 + 2.08)
    draw.rect("rpm", x0 - 0.2, y0 - 2.28, x1 + 0.2, y1 + 2.28)
    draw.rect("npc", x0 - 0.095, y0 - 2.175, x1 + 0.095, y1 + 2.175)
    draw.rect("psdm", x0 - 0.3, y0 - 2.38, x1 + 0.3, y1 + 2.38)
    slots = int((width - 0.76) / 0.71) + 1
    first = cx - (slots - 1) * 0.71 / 2 - 0.095
    heads = []
    for head_y0, head_y1 in ((y0 - 2.0, y0), (y1, y1 + 2.0)):
        for index in range(slots):
            sx = first + index * 0.71
            draw.rect("licon", sx, head_y0, sx + 0.19, head_y1)
        draw.rect("li", x0, head_y0 - 0.08, x1, head_y1 + 0.08)
        pad = draw.rect("m1", x0 + 0.02, head_y0 - 0.025, x1 - 0.02, head_y1 + 0.02)
        draw.cuts("mcon", pad, 0.17, 0.19, 0.06)
        heads.append(pad)
    return heads


RING = [(0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (1, 2), (0, 2), (0, 1)]

# rbias's units in the outer ring, each level of its two strings point-symmetric about Mf,
# and the dummies on the ring's corners and middles
RBIAS = {1: (0, -1), 5: (2, 3), 2: (3, 0), 6: (-1, 2), 3: (2, -1), 7: (0, 3), 4: (3, 2), 8: (-1, 0)}
DUMMIES = [(-1, -1), (1, -1), (3, -1), (3, 1), (3, 3), (1, 3), (-1, 3), (-1, 1)]

# the outer ring of dummies keeps rbias's units off the array's edge, XMD9 at its bottom left
# corner and on anticlockwise
EDGE = [(column, -2) for column in range(-2, 4)] + [(4, row) for row in range(-2, 4)] \
    + [(column, 4) for column in range(4, -2, -1)] + [(-2, row) for row in range(4, -2, -1)]
LOW, HIGH = -2, 4


def placement(pznet):
    """Which MIM unit and which rf_unit of pznet sits in each cell of the 3 x 3 array, and
    which rbias unit or dummy in each cell of the two rings around it.

    Cf and Mf take the centre, XCPZk and XMPZk the k-th cell of the ring. A cell whose
    device is not in the netlist is drawn without it. Every rbias unit and dummy must be
    in the netlist, since their places are fixed by the ring's symmetry."""
    expected = {"XCF": ["OUT", "IN"], "XMF": ["OUT", "IN", "VG", "VWELL"]}
    cells = {(1, 1): ("XCF", "XMF")}
    for index, cell in enumerate(RING, start=1):
        expected[f"XCPZ{index}"] = ["OUT", "Y"]
        expected[f"XMPZ{index}"] = ["OUT", "Y", "VG", "VWELL"]
        cells[cell] = (f"XCPZ{index}", f"XMPZ{index}")
    outer = {}
    for index, cell in RBIAS.items():
        expected[f"XMR{index}"] = [f"R{index}A", f"R{index}B", "VG", "VWELL"]
        outer[cell] = index
    for index, cell in enumerate(DUMMIES + EDGE, start=1):
        expected[f"XMD{index}"] = ["VWELL"] * 4
        outer[cell] = None
    for name, device in pznet.items():
        if name in expected and device["nodes"] != expected[name]:
            sys.exit(f"core.py: {name} on {device['nodes']}, the array is drawn for {expected[name]}")
        if name not in expected and name != "XMH":
            sys.exit(f"core.py: pznet device {name} has no place in the drawing")
    for name in expected:
        if name.startswith(("XMR", "XMD")) and name not in pznet:
            sys.exit(f"core.py: pznet lacks {name}, whose place in the ring is fixed")
    inner = {cell: (cap in pznet, resistor in pznet) for cell, (cap, resistor) in cells.items()}
    return inner, outer


def feedback_array(draw, unit, side, centre_side, pznet):
    """Cf and Mf in the centre of a 3 x 3 array, the eight Cpz and Mpz around them.

    Every cell holds a MIM unit and, under it, an rf_unit whose B end lands on the
    MIM's bottom plate and whose A end climbs to the top plate beside it, so every
    unit is wired alike. A ring of dummy MIMs, both plates on VSS, with rbias's units and dummy rf_units
    under them, surrounds the array, and a ring of dummy rf_units alone surrounds that."""
    drawn, outer = placement(pznet)
    offset = 1.0
    box = rf_unit_box(unit)
    width, height = box[2] - box[0], box[3] - box[1]
    pitch = snap(max(side + MIM_TAB + MIM_PLATE + 5.0 + offset - 1.0, width + 8.0, height + 6.0))
    plate_right = offset + side + MIM_TAB
    island_x = snap((plate_right + pitch + offset - MIM_PLATE) / 2)

    # unit rows and buses, centred under the cap
    span = height - 0.85 + 2.6
    unit_y = snap(offset + side / 2 - span / 2 + 1.0)
    unit_x = offset + 0.6
    ports = {}

    # the deep n-well, centred on the 7 x 7 rf_unit array with 5 um on every side
    well_x0, well_x1 = LOW * pitch + unit_x + box[0] - 5.0, HIGH * pitch + unit_x + box[2] + 5.0
    well_y0, well_y1 = LOW * pitch + unit_y - 5.0, HIGH * pitch + unit_y + height + 5.0
    left, right = snap(well_x0 - 0.4), snap(well_x1 + 0.4)
    bottom, top = snap(well_y0 - 0.4), snap(well_y1 + 0.4)

    # inner cells
    lines = {}
    for column in range(3):
        for row in range(3):
            cx, cy = column * pitch, row * pitch
            has_cap, has_unit = drawn[(column, row)]
            # Cf is the smaller unit; it keeps the ring's plate places, so the wiring is alike
            cap = mim(draw, cx + offset, cy + offset, centre_side if (column, row) == (1, 1) else side, has_cap)
            # a cell without its unit still needs the unit's pin places for its wiring
            pins = rf_unit(draw if has_unit else Drawing("unused"), cx + unit_x, cy + unit_y, unit)
            a, b = pins["a"], pins["b"]
            a_y, b_y = (a[1] + a[3]) / 2, (b[1] + b[3]) / 2
            island = (cx + island_x - 0.3, a_y - 0.3, cx + island_x + 0.3, a_y + 1.1)
            strap_right = island[2] if column == 2 else cx + pitch + offset + 0.2
            draw.rect("m4", cap["top"][2] - 0.5, a_y + 0.45, strap_right, a_y + 1.15)
            tab = (cap["tab"][0], b_y - 0.3, cap["tab"][2], b_y + 0.3)
            gate = pins["gate"]
            vg_y = gate[3] + 0.5
            vwell_y = cy + unit_y - 1.0
            lines[(column, row)] = {"a_y": a_y, "b_y": b_y, "b": b, "tab": tab, "vg_y": vg_y,
                                    "vwell_y": vwell_y, "cap": cap, "unit": pins}
            if not has_unit:
                continue

            # A end to the top plate
            draw.via(a, "m1", "m2")
            draw.rect("m2", a[0], a_y - 0.2, island[2], a_y + 0.2)
            draw.via((island[0], island[1], island[2], a_y + 0.3), "m2", "m3")
            draw.via((island[0], a_y + 0.5, island[2], island[3]), "m3", "m4")
            draw.rect("m3", *island)

            # B end to the bottom plate
            draw.via(b, "m1", "m2")
            draw.rect("m2", b[0], b_y - 0.2, tab[2], b_y + 0.2)
            draw.via(tab, "m2", "m3")

            # gate up to VG, well tie down to VWELL
            draw.rect("m1", gate[0], gate[1], gate[0] + 0.4, vg_y + 0.4)
            for tie in pins["ties"]:
                draw.rect("m1", tie[0], vwell_y, tie[2], tie[3])

    # Y: the eight outer bottom plates joined in a ring on metal 3
    ring = RING + RING[:1]
    for first, second in zip(ring, ring[1:]):
        bridge(draw, first, second, pitch, offset, side)

    # OUT: top plates joined on metal 4, rows joined in the first column
    for row in range(2):
        y0 = row * pitch + offset + side - 0.2
        draw.rect("m4", offset + 1.5, y0 - 0.5, offset + 3.5, y0 + pitch - side + 0.9)
    out_y = 2 * pitch + offset + side + 1.2
    draw.rect("m4", offset + 1.5, out_y - 2.0, offset + 3.5, out_y + 1.4)
    ports["OUT"] = ("m4", (left - 4.0, out_y, offset + 3.5, out_y + 1.4))
    draw.rect("m4", *ports["OUT"][1])

    # IN: the centre plate, stepped above its own B line and out to the left
    centre = lines[(1, 1)]
    b = centre["b"]
    in_y = centre["b_y"] + 1.0
    draw.rect("m2", b[0], centre["b_y"] - 0.2, b[2], in_y + 0.2)
    ports["IN"] = ("m2", (left - 4.0, in_y - 0.2, b[2], in_y + 0.2))
    draw.rect("m2", *ports["IN"][1])

    # Y out to the right from the plate of the middle cell in the last column
    edge = lines[(2, 1)]
    draw.via(edge["tab"], "m2", "m3")
    ports["Y"] = ("m2", (edge["tab"][0], edge["b_y"] - 0.2, right + 4.0, edge["b_y"] + 0.2))
    draw.rect("m2", *ports["Y"][1])

    # the rings of rbias units and dummies
    for (column, row), index in outer.items():
        cx, cy = column * pitch, row * pitch
        pins = rf_unit(draw, cx + unit_x, cy + unit_y, unit)
        vwell_y = cy + unit_y - 1.0
        for tie in pins["ties"]:
            draw.rect("m1", tie[0], vwell_y, tie[2], tie[3])
        a, b, gate = pins["a"], pins["b"], pins["gate"]
        if index is None:
            # dummy: both ends and the gate on the left well tie, so it is off
            tie = pins["ties"][0]
            for pad in (a, b):
                draw.rect("m1", tie[0], pad[1], pad[2], pad[3])
            draw.rect("m1", tie[0], tie[3] - 0.1, tie[2], gate[3])
            draw.rect("m1", tie[0], gate[1], gate[2], gate[3])
            continue
        draw.rect("m1", gate[0], gate[1], gate[0] + 0.4, gate[3] + 0.9)
        draw.via(a, "m1", "m2")
        draw.via(b, "m1", "m2")
        a_y, b_y = (a[1] + a[3]) / 2, (b[1] + b[3]) / 2
        side_x = a[0] + 1.36
        if row == -1:
            # both ends down out of the well, B beside A's line
            draw.rect("m2", a[0], bottom - 4.0, a[2], a_y + 0.2)
            draw.rect("m2", b[0], b_y - 0.2, side_x + 0.4, b_y + 0.2)
            draw.rect("m2", side_x, bottom - 4.0, side_x + 0.4, b_y + 0.2)
            stubs = {"A": (a[0], bottom - 4.0, a[2], bottom - 3.0), "B": (side_x, bottom - 4.0, side_x + 0.4, bottom - 3.0)}
        elif row == 3:
            # both ends up out of the well, A beside B's line
            draw.rect("m2", b[0], b_y - 0.2, b[2], top + 4.0)
            draw.rect("m2", a[0], a_y - 0.2, side_x + 0.4, a_y + 0.2)
            draw.rect("m2", side_x, a_y - 0.2, side_x + 0.4, top + 4.0)
            stubs = {"A": (side_x, top + 3.0, side_x + 0.4, top + 4.0), "B": (b[0], top + 3.0, b[2], top + 4.0)}
        else:
            end = left - 4.0 if column == -1 else right + 4.0
            stubs = {}
            for name, pad, y in (("A", a, a_y), ("B", b, b_y)):
                draw.rect("m2", min(end, pad[0]), y - 0.2, max(end, pad[2]), y + 0.2)
                stubs[name] = (end, y - 0.2, end + 1.0, y + 0.2) if column == -1 else (end - 1.0, y - 0.2, end, y + 0.2)
        for name, stub in stubs.items():
            ports[f"R{index}{name}"] = ("m2", stub)

    # VG to the right, VWELL to the left, each row on metal 1
    vg = []
    vwell = []
    for row in range(-1, 4):
        vg_y = lines[(0, 0)]["vg_y"] + row * pitch
        draw.rect("m1", -pitch + offset, vg_y, right + 2.0, vg_y + 0.4)
        vg.append(vg_y)
    for row in range(LOW, HIGH + 1):
        vwell_y = lines[(0, 0)]["vwell_y"] + row * pitch
        draw.rect("m1", left - 2.0, vwell_y, HIGH * pitch + unit_x + width, vwell_y + 0.4)
        vwell.append(vwell_y)
    ports["VG"] = ("m1", (right + 1.0, vg[0], right + 2.0, vg[-1] + 0.4))
    ports["VWELL"] = ("m1", (left - 2.0, vwell[0], left - 1.0, vwell[-1] + 0.4))
    draw.rect("m1", *ports["VG"][1])
    draw.rect("m1", *ports["VWELL"][1])

    # deep n-well under the whole rf_unit array, its n-well ring and ties on VDD
    draw.rect("dnwell", well_x0, well_y0, well_x1, well_y1)
    for x0, y0, x1, y1 in ((left, bottom, right, well_y0 + 1.5), (left, well_y1 - 1.5, right, top),
                           (left, well_y0 + 1.5, well_x0 + 1.5, well_y1 - 1.5),
                           (well_x1 - 1.5, well_y0 + 1.5, right, well_y1 - 1.5)):
        draw.rect("nwell", x0, y0, x1, y1)
    ring_ties(draw, well_x0 + 0.2, well_y0 + 0.2, well_x1 - 0.2, well_y1 - 0.2)
    corner = draw.rect("m1", well_x0 + 0.2, well_y0 + 0.2, well_x0 + 0.9, well_y0 + 0.9)
    draw.cuts("mcon", corner, 0.17, 0.19, 0.06)
    ports["VDD_RING"] = ("m1", corner)

    # dummies
    for column in range(-1, 4):
        for row in range(-1, 4):
            if 0 <= column <= 2 and 0 <= row <= 2:
                continue
            cx, cy = column * pitch, row * pitch
            cap = mim(draw, cx + offset, cy + offset, side)
            draw.rect("m4", cap["top"][2] - 0.5, cap["tab"][1], cap["tab"][2], cap["tab"][3])
            draw.via(cap["tab"], "m3", "m4")
    dummy_ring = [(-1, -1)] + [(column, -1) for column in range(4)] + [(3, row) for row in range(4)] \
        + [(column, 3) for column in range(2, -2, -1)] + [(-1, row) for row in range(2, -2, -1)]
    for first, second in zip(dummy_ring, dummy_ring[1:]):
        bridge(draw, first, second, pitch, offset, side)
    dummy_tab = (-pitch + offset + side + 0.6, -pitch + offset + 0.4, -pitch + plate_right - 0.2, -pitch + offset + 1.4)
    draw.via(dummy_tab, "m2", "m3")
    ports["VSS_DUMMY"] = ("m2", dummy_tab)

    well = {"width": well_x1 - well_x0, "height": well_y1 - well_y0,
            "perimeter": 2 * (well_x1 - well_x0 + well_y1 - well_y0), "left": left}
    return ports, pitch, well


def bridge(draw, first, second, pitch, offset, side):
    """m3 between the bottom plates of two neighbouring cells, clear of the caps."""
    (c0, r0), (c1, r1) = sorted((first, second))
    if r0 == r1:
        x0 = c0 * pitch + offset + side + MIM_TAB - 0.1
        x1 = c1 * pitch + offset - MIM_PLATE + 0.1
        y0 = r0 * pitch + offset + side - 4.1
        draw.rect("m3", x0, y0, x1, y0 + 2.0)
    else:
        y0 = r0 * pitch + offset + side + MIM_PLATE - 0.1
        y1 = r1 * pitch + offset - MIM_PLATE + 0.1
        x0 = c0 * pitch + offset + side - 4.1
        draw.rect("m3", x0, y0, x0 + 2.0, y1)


def ring_ties(draw, x0, y0, x1, y1):
    """n-tap ring on li inside the n-well ring, licons kept clear at the corners."""
    for box in ((x0, y0, x1, y0 + 0.7), (x0, y1 - 0.7, x1, y1), (x0, y0, x0 + 0.7, y1), (x1 - 0.7, y0, x1, y1)):
        draw.rect("tap", *box)
        draw.rect("nsdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        draw.rect("li", *box)
    for box in ((x0 + 1.0, y0, x1 - 1.0, y0 + 0.7), (x0 + 1.0, y1 - 0.7, x1 - 1.0, y1),
                (x0, y0 + 1.0, x0 + 0.7, y1 - 1.0), (x1 - 0.7, y0 + 1.0, x1, y1 - 1.0)):
        draw.cuts("licon", box, 0.17, 0.17, 0.1)


def rf_unit_box(unit):
    columns, rows = unit["columns"], unit["rows"]
    x1 = columns * unit["l"] + (columns + 1) * SD + 0.8
    y1 = (rows - 1) * (unit["w"] + 0.5) + unit["w"] + 0.85
    return (-0.8, 0.0, x1, y1)


def fingers(device):
    return int(size(device, "m", 1))


def amplifier(draw, csa, pznet, ports, pitch, well):
    """The csa devices left of the array: NMOS column (fold sink, NMOS cascode, output
    MIM, sink degeneration) and PMOS column (M1, PMOS cascode, load, start-up diode)."""
    input_device, sink, load = csa["XM1"], csa["XMSK"], csa["XMPL"]
    p_cascode, n_cascode, startup = csa["XMPC"], csa["XMNC"], pznet["XMH"]
    in_y = (ports["IN"][1][1] + ports["IN"][1][3]) / 2
    out_box = ports["OUT"][1]
    row_pitch = size(input_device, "w") + 3.65

    # M1 in four rows of a quarter each
    count = fingers(input_device)
    if count % 4:
        sys.exit("core.py: M1 is drawn in four equal rows")
    m1_length = size(input_device, "l")
    m1_width = count // 4 * (m1_length + SD) + SD
    x1b = well["left"] - 14.0
    x0b = x1b - m1_width
    # the IN line enters level with the gate bus of the third row, clear of the source buses
    first_row = snap(in_y + 0.55 - 2 * row_pitch)
    m1_rows = [mos_row(draw, x0b, first_row + index * row_pitch, input_device, count // 4)
               for index in range(4)]

    # fold sink in four rows of alternating length
    count = fingers(sink)
    if count % 2:
        sys.exit("core.py: the fold sink is drawn in rows of two alternating lengths, so its finger count must be even")
    major = math.ceil(count / 4)
    minor = count // 2 - major
    split = [major, minor, major, minor]
    sink_length = size(sink, "l")
    sink_width = max(split) * (sink_length + SD) + SD
    x1a = x0b - 6.0
    x0a = x1a - sink_width
    sink_rows = [mos_row(draw, x0a, first_row + index * row_pitch, sink, split[index])
                 for index in range(4)]
    top_of_rows = sink_rows[3]["source"][3]

    # NMOS cascode above the sink, PMOS cascode and load above M1
    upper = snap(max(top_of_rows, out_box[3]) + 2.6)
    cascode_n = mos_row(draw, x0a, upper, n_cascode)
    cascode_p = mos_row(draw, x0b, upper, p_cascode)
    load_y = snap(cascode_p["source"][3] + 0.65 + 1.75)
    load_row = mos_row(draw, x0b, load_y, load)
    overlap = min(cascode_p["source"][2], load_row["drain"][2])
    draw.rect("m2", x0b, cascode_p["source"][1], overlap, load_row["drain"][3])

    # start-up diode at the right of the PMOS column
    startup_x = x1b - (fingers(startup) * (size(startup, "l") + SD) + SD)
    diode = mos_row(draw, startup_x, upper + 4.0, startup)

    # n-well over the PMOS column, with tie strips on both sides of M1
    well_top = load_row["source"][3] + 0.5
    draw.rect("nwell", x0b - 1.6, first_row - 2.3, x1b + 1.2, well_top)
    vdd_tie = tap(draw, "n", x0b - 1.2, first_row - 1.8, x0b - 0.8, well_top - 0.5)
    right_tie = tap(draw, "n", x1b + 0.3, first_row, x1b + 0.7, m1_rows[3]["source"][1] - 0.3, metal=False)
    diode_tie = tap(draw, "n", startup_x - 1.4, diode["box"][1], startup_x - 1.0, diode["box"][3])

    # VDD: sources of M1 and the load on a metal 3 collector at the right
    vdd_x = x1b + 2.4
    for row in m1_rows + [load_row]:
        source = row["source"]
        draw.rect("m2", vdd_tie[0], source[1], vdd_x + 1.0, source[3])
        draw.cuts("via1", (vdd_tie[0], source[1], vdd_tie[2], source[3]), 0.15, 0.17, 0.085)
        draw.via((vdd_x, source[1], vdd_x + 1.0, source[3]), "m2", "m3")
    for row in m1_rows[:3]:
        source = row["source"]
        pad = (right_tie[0], source[1], right_tie[2], source[3])
        draw.cuts("mcon", pad, 0.17, 0.19, (0.115, 0.13))
        draw.via(pad, "m1", "m2")
    ring = ports["VDD_RING"][1]
    draw.via(ring, "m1", "m2")
    draw.rect("m2", vdd_x, ring[1] + 0.1, ring[2], ring[3] - 0.1)
    draw.via((vdd_x, ring[1], vdd_x + 1.0, ring[3]), "m2", "m3")
    draw.rect("m3", vdd_x, ring[1], vdd_x + 1.0, load_row["source"][3])
    tie_bottom = (diode_tie[0], diode_tie[1], diode_tie[2], diode_tie[1] + 0.6)
    draw.via(tie_bottom, "m1", "m3")
    draw.rect("m3", diode_tie[0], tie_bottom[1], vdd_x + 1.0, tie_bottom[3])
    ports["VDD"] = ("m3", (vdd_x, ring[3] + 1.0, vdd_x + 1.0, ring[3] + 3.0))

    # F: drains of M1 and the sink, source of the NMOS cascode, on metal 3 between the columns
    fold_x = x0b - 4.0
    for row in m1_rows:
        drain = row["drain"]
        draw.rect("m2", fold_x, drain[1], drain[2], drain[3])
        draw.via((fold_x, drain[1], fold_x + 1.0, drain[3]), "m2", "m3")
    for row in sink_rows:
        drain = row["drain"]
        draw.rect("m2", drain[0], drain[1], fold_x + 1.0, drain[3])
        draw.via((fold_x, drain[1], fold_x + 1.0, drain[3]), "m2", "m3")
    source = cascode_n["source"]
    draw.rect("m2", source[0], source[1], fold_x + 1.0, source[3])
    draw.via((fold_x, source[1], fold_x + 1.0, source[3]), "m2", "m3")
    draw.rect("m3", fold_x, m1_rows[0]["drain"][1], fold_x + 1.0, source[3])

    # IN: gates of M1 and the start-up diode, and the diode's drain, on metal 1 at the right
    in_x = x1b + 1.2
    for row in m1_rows:
        pad = row["gate"]
        draw.rect("m1", pad[0], pad[1], in_x + 0.6, pad[3])
    gate = diode["gate"]
    drain = diode["drain"]
    draw.rect("m1", gate[0], gate[1], in_x + 0.6, gate[3])
    draw.via((in_x, drain[1], in_x + 0.6, drain[3]), "m1", "m2")
    draw.rect("m2", drain[0], drain[1], in_x + 0.6, drain[3])
    draw.rect("m1", in_x, m1_rows[0]["gate"][1], in_x + 0.6, gate[3])
    entry = ports["IN"][1]
    draw.via((in_x, entry[1] - 0.1, in_x + 0.6, entry[3] + 0.1), "m1", "m2")
    draw.rect("m2", in_x, entry[1], entry[2], entry[3])

    # OUT on metal 4: drains of both cascodes, the diode's source and the output MIM
    out_x0 = x0a + 0.5
    draw.rect("m4", out_x0, out_box[1], out_box[0] + 1.0, out_box[3])
    for row in (cascode_n, cascode_p):
        drain = row["drain"]
        stack = (drain[0], out_box[1] + 0.1, drain[0] + 1.0, out_box[3] - 0.1)
        draw.rect("m2", drain[0], stack[1], drain[0] + 1.0, drain[3])
        draw.via(stack, "m2", "m3")
        draw.via(stack, "m3", "m4")
    source = diode["source"]
    stack = (source[2] - 1.0, source[1], source[2], source[3])
    draw.via(stack, "m2", "m3")
    draw.via(stack, "m3", "m4")
    draw.rect("m4", stack[0], out_box[1], stack[2], stack[3])
    ports["OUT_LABEL"] = ("m4", (out_box[0] - 4.0, out_box[1], out_box[0] - 1.0, out_box[3]))

    output = csa["XCL"]
    load_side = size(output, "w")
    cap_y = snap(cascode_n["source"][3] + 3.0)
    cap = mim(draw, x0a, cap_y, load_side)
    draw.rect("m4", out_x0, out_box[1], out_x0 + 2.0, cap_y + 1.0)

    # sink degeneration left of the sink, its far end and the bodies on VSS
    resistor = csa["XRSK"]
    model = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", resistor["model"])
    if not model:
        sys.exit(f"core.py: XRSK is a {resistor['model']}, drawn only as res_high_po of a fixed width")
    res_width = float(f"{model.group(1)}.{model.group(2)}")
    res_x = x0a - 5.0 - res_width / 2
    bottom, top = res_high_po(draw, res_x, first_row + 2.0, res_width, size(resistor, "l"))
    sk_x = x0a - 3.0
    for row in sink_rows:
        source = row["source"]
        draw.rect("m2", sk_x, source[1], source[2], source[3])
        draw.via((sk_x, source[1], sk_x + 1.0, source[3]), "m2", "m3")
    draw.rect("m3", sk_x, min(top[1], sink_rows[0]["source"][1]), sk_x + 1.0, sink_rows[3]["source"][3])
    draw.via((top[0], top[1], top[2], top[3]), "m1", "m3")
    draw.rect("m3", top[0], top[1], sk_x + 1.0, top[3])

    vss_low = ports["VSS_DUMMY"][1][1]
    vss_tie = tap(draw, "p", x0a - 1.2, first_row - 1.8, x0a - 0.8, cap_y + load_side)
    draw.rect("m1", vss_tie[0], vss_low, vss_tie[2], vss_tie[3])
    draw.rect("m1", bottom[2], bottom[1], vss_tie[2], bottom[3])
    dummy = ports["VSS_DUMMY"][1]
    draw.rect("m2", vss_tie[0], dummy[1], dummy[2], dummy[3])
    draw.cuts("via1", (vss_tie[0], dummy[1], vss_tie[2], dummy[3]), 0.15, 0.17, 0.085)
    cap_tab = cap["tab"]
    tab = (cap_tab[0], cap_y + 1.0, cap_tab[2], cap_y + 2.0)
    draw.via(tab, "m2", "m3")
    draw.rect("m2", vss_tie[0], tab[1], tab[2], tab[3])
    draw.cuts("via1", (vss_tie[0], tab[1], vss_tie[2], tab[3]), 0.15, 0.17, 0.085)
    ports["VSS"] = ("m1", (vss_tie[0], first_row, vss_tie[2], first_row + 2.0))

    # substrate tie right of the sink, on li, brought down to the VSS line on metal 1
    sink_tie = tap(draw, "p", x1a + 0.3, first_row - 2.6, x1a + 0.7, sink_rows[3]["source"][1] - 0.3, metal=False)
    foot = (sink_tie[0], sink_tie[1], sink_tie[2], sink_tie[1] + 0.7)
    draw.cuts("mcon", foot, 0.17, 0.19, (0.115, 0.13))
    draw.rect("m1", foot[0], dummy[1], foot[2], foot[3])
    draw.rect("m2", foot[0], dummy[1], foot[2], dummy[3])
    draw.cuts("via1", (foot[0], dummy[1], foot[2], dummy[3]), 0.15, 0.17, 0.085)

    # bias inputs: the gate pads, led out on metal 1
    vbn_x = x1a + 1.3
    for row in sink_rows:
        pad = row["gate"]
        draw.rect("m1", pad[0], pad[1], vbn_x + 0.6, pad[3])
    draw.rect("m1", vbn_x, sink_rows[0]["gate"][1], vbn_x + 0.6, sink_rows[3]["gate"][3])
    ports["VBN"] = ("m1", (vbn_x, sink_rows[0]["gate"][1], vbn_x + 0.6, sink_rows[0]["gate"][3] + 2.0))
    for name, row in (("VCN", cascode_n), ("VCP", cascode_p), ("VBP", load_row)):
        pad = row["gate"]
        ports[name] = ("m1", (pad[0], pad[1], pad[2] + 1.5, pad[3]))
        draw.rect("m1", *ports[name][1])


def unit_shape(ports, devices):
    """Model, size and folding of the rf_unit stack from its netlist."""
    if ports != ["A", "B", "G", "W"]:
        sys.exit(f"core.py: rf_unit ports {ports}, the drawing is for A B G W")
    chain, node = [], "A"
    while node != "B":
        step = [device for device in devices.values()
                if device["nodes"][1] == "G" and device["nodes"][3] == "W" and node in device["nodes"][0:3:2]
                and device not in chain]
        if len(step) != 1:
            sys.exit("core.py: rf_unit is not one series stack from A to B with its gates on G and bodies on W")
        chain.append(step[0])
        drain, _, source, _ = step[0]["nodes"]
        node = source if drain == node else drain
    if len(chain) != len(devices):
        sys.exit("core.py: rf_unit holds devices outside its stack")
    models = {device["model"] for device in devices.values()}
    sizes = {(size(device, "w"), size(device, "l")) for device in devices.values()}
    if len(models) != 1 or len(sizes) != 1:
        sys.exit(f"core.py: rf_unit devices differ: {models} {sizes}")
    model = models.pop()
    if model not in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"):
        sys.exit(f"core.py: rf_unit model {model} is not drawn")
    width, length = sizes.pop()
    count = len(devices)
    columns = 1 if count <= 10 else 2
    if count % columns:
        columns = 1
    return {"w": width, "l": length, "count": count, "columns": columns, "rows": count // columns,
            "lvt": model.endswith("_lvt")}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds/core.gds"
    _, csa = subckt(ROOT / "cells/csa.spice", "csa")
    _, pznet = subckt(ROOT / "cells/pznet.spice", "pznet")
    _, cf = subckt(ROOT / "cells/pznet.spice", "cf_unit")
    _, cpz = subckt(ROOT / "cells/pznet.spice", "cpz_unit")
    unit_ports, unit_devices = subckt(ROOT / "cells/rf_unit.spice", "rf_unit")
    unit = unit_shape(unit_ports, unit_devices)
    centre_side, side = size(cf["XC"], "w"), size(cpz["XC"], "w")
    if size(cf["XC"], "l") != centre_side or size(cpz["XC"], "l") != side:
        sys.exit("core.py: a MIM unit is not square")
    if centre_side > side:
        sys.exit("core.py: the array is spaced for the Cpz unit, so Cf may not be larger")

    draw = Drawing("core")
    ports, pitch, well = feedback_array(draw, unit, side, centre_side, pznet)
    amplifier(draw, csa, pznet, ports, pitch, well)
    rbias_ends = [f"R{index}{end}" for index in sorted(RBIAS) for end in "AB"]
    for name in ["IN", "OUT_LABEL", "Y", "VG", "VWELL", "VBN", "VBP", "VCN", "VCP", "VDD", "VSS"] + rbias_ends:
        metal, box = ports[name]
        draw.label(metal, name.split("_")[0], box)

    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(draw.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = draw.cell.bounding_box()
    print(f"core.py: deep n-well {well['width']:.1f} x {well['height']:.1f} um, {well['perimeter']:.0f} um around")
    print(f"core.py: {out} {x1 - x0:.1f} x {y1 - y0:.1f} um, rf_unit {unit['count']} x {unit['l']} um "
          f"in {unit['rows']} rows{' (lvt)' if unit['lvt'] else ''}")


if __name__ == "__main__":
    main(sys.argv)
