"""Drawing helpers shared by the layout scripts: kit PCells, layers, devices that place themselves, rows."""
import os
import sys

import klayout.db as db

layout = None   # set by start()
top = None
SCRIPT = "layout"


def start(cell, script):
    """A new layout of one top cell, drawn by the named script (used in its error messages)."""
    global layout, top, SCRIPT
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell)
    SCRIPT = script
    if kit is None:
        fail("library SG13_dev not found, is KLAYOUT_PATH the kit's klayout folder?")
    return layout, top


def write(path):
    """Writes the layout to path and prints the top cell's size."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    size = top.dbbox()
    print("%s: %.1f x %.1f um, %s" % (top.name, size.width(), size.height(), path))


def fail(message):
    # klayout -r ends with status 0 on SystemExit, so exit explicitly
    sys.stderr.write("%s: %s\n" % (SCRIPT, message))
    sys.exit(1)


kit = db.Library.library_by_name("SG13_dev", "sg13g2")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal2.text": (10, 25), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0),
    "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

TRACK = 0.6     # Metal2 track pitch in the routing zones
WIRE = 0.3      # track and column width
STUB = 0.28     # Metal1 stub width, kept below the 0.3 um wide-line class
GAP_N = 0.5     # Activ gap between nMOS devices in a row
GAP_P = 0.6
GAP_R = 0.34    # resistor gap, so that pSD and SalBlock of neighbours merge


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, text, x, y):
    top.shapes(layer(name)).insert(db.DText(text, db.DTrans(x, y)))


def um(value):
    return "%gu" % round(value, 4)


def pcell(name, x, y, **params):
    variant = layout.add_pcell_variant(kit, kit.layout().pcell_id(name), params)
    top.insert(db.DCellInstArray(variant, db.DTrans(x, y)))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)


def via(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Devices: each place() gives its width and pins (net, x, y, side), and draws only when asked

def mos(kind, wf, l, ng, cols, gates):
    pitch = l + 0.38

    def place(x, y, supply, draw):
        pins = []
        if draw:
            pcell("nmosHV" if kind == "n" else "pmosHV", x, y, w=um(wf * ng), l=um(l), ng=str(ng))
        for i, net in enumerate(cols):
            pins.append((net, x + 0.15 + i * pitch, y + wf, "top"))
        for i, net in enumerate(gates):
            xg = x + 0.34 + i * pitch + l / 2
            if draw:
                box("GatPoly", xg - l / 2, y - 0.53, xg + l / 2, y - 0.18)
                box("Cont", xg - 0.08, y - 0.46, xg + 0.08, y - 0.30)
                box("Metal1", xg - 0.14, y - 0.51, xg + 0.14, y - 0.25)
            if net == supply:
                # dummy gate tied to its own source column
                if cols[i] != supply:
                    fail("a supply gate needs a supply column beside it")
                xs = x + 0.15 + i * pitch
                if draw:
                    box("Metal1", xs - 0.08, y - 0.51, xs + 0.08, y + 0.1)
                    box("Metal1", xs - 0.08, y - 0.51, xg, y - 0.25)
            else:
                pins.append((net, xg, y - 0.51, "bottom"))
        return ng * pitch + 0.3, pins
    place.kind = kind
    place.height = wf
    return place


def unit(kind, wf, l, s, d, g):
    return mos(kind, wf, l, 1, [s, d], [g])


def fingers(kind, wf, l, ng, s, d, g):
    return mos(kind, wf, l, ng, [s if i % 2 == 0 else d for i in range(ng + 1)], [g] * ng)


def gap(width):
    def place(x, y, supply, draw):
        return width, []
    place.kind = "gap"
    place.height = 0
    return place


# Rows

def spacing(left, right):
    if "gap" in (left, right) or left is None:
        return 0.0
    return max({"n": GAP_N, "p": GAP_P, "r": GAP_R}[k] for k in (left, right))


def row_pins(items, x, y, supply, draw):
    pins, boxes, previous = [], [], None
    for item in items:
        x += spacing(previous, item.kind)
        width, item_pins = item(x, y, supply, draw)
        pins += item_pins
        if item.kind in "np":
            boxes.append((item.kind, x, x + width, item.height))
        x += width
        previous = item.kind
    return x, pins, boxes


def span(items):
    return row_pins(items, 0.0, 0.0, None, False)[0]


def line(*parts):
    """Joins (x, items) parts into one row, each part starting at its own x."""
    items, x = [], 0.0
    for start, part in parts:
        if start < x - 1e-9:
            fail("parts of a row overlap")
        items += [gap(start - x)] + part
        x = start + span(part)
    return items


def zone_nets(pins, side, supply):
    nets = []
    for net, x, y, s in pins:
        if s == side and net != supply and net not in nets:
            nets.append(net)
    return nets


def track_nets(rows):
    nets = []
    for group in rows:
        for supply, items in group:
            pins = row_pins(items, 0.0, 0.0, supply, False)[1]
            nets += zone_nets(pins, "bottom", supply) + zone_nets(pins, "top", supply)
    return nets


def supply_stubs(pins, supply, below, y, y_tie):
    """Metal1 from each supply pin of a row to its tie strip above or to the strip of the row below."""
    for net, x, y_pin, side in pins:
        if net == supply:
            if side == "bottom" and below != supply:
                fail("no %s strip below a row" % supply)
            target = y_tie + 0.3 if side == "top" else y - 0.3
            box("Metal1", x - STUB / 2, y_pin + (-0.1 if side == "top" else 0.1), x + STUB / 2, target)


def implants(boxes, y_dev):
    """Thick gate oxide over each kind of device in a row, and pSD over the pMOS devices."""
    for kind in "np":
        spans = [(a, b, h) for k, a, b, h in boxes if k == kind]
        if spans:
            margin = 0.27 if kind == "n" else 0.62
            left, right = min(s[0] for s in spans), max(s[1] for s in spans)
            top_edge = y_dev + max(s[2] for s in spans)
            box("ThickGateOx", left - margin, y_dev - 0.62, right + margin, top_edge + 0.62)
            if kind == "p":
                box("pSD", left - 0.18, y_dev - 0.4, right + 0.18, top_edge + 0.4)


def draw_columns(column, reach, labelled):
    """A Metal3 column for each net at its x, over the heights of the tracks it reaches, 1 um wide for the supplies.
    Nets in labelled get their label at the column's top."""
    for net, x in column.items():
        if net not in reach:
            fail("net %s has no track" % net)
        half = 0.5 if net in ("vdd", "vss") else WIRE / 2
        y0, y1 = min(reach[net]) - 0.3, max(reach[net]) + 0.3
        box("Metal3", x - half, y0, x + half, y1)
        if net in labelled:
            label("Metal3.text", net, x, y1 - 0.2)


# Upper metals, for capacitor plates and their shields

LAYERS.update({"Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
               "TopVia2": (133, 0), "TopMetal2": (134, 0)})


def via_stack(x, y, lower, upper):
    """Vias from Metal<lower> up to Metal<upper> (2 to 5) at one point, on 0.5 x 0.3 um landing pads."""
    for n in range(lower, upper):
        via("Via%d" % n, x, y)
        if n > lower:
            box("Metal%d" % n, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
