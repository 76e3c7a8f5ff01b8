# startup drawn from the SG13G2 PCells, written to build/layout/startup.gds
import os
import sys

import klayout.db as db

GDS = "build/layout/startup.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("startup")


def fail(message):
    # klayout -r ends with status 0 on SystemExit, so exit explicitly
    sys.stderr.write("startup.py: %s\n" % message)
    sys.exit(1)


kit = db.Library.library_by_name("SG13_dev", "sg13g2")
if kit is None:
    fail("library SG13_dev not found, is KLAYOUT_PATH the kit's klayout folder?")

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


tracks = []     # (net, y, x0, x1, entry), entry is the stack's own edge where the track leaves on Metal4


def track_nets(rows):
    nets = []
    for group in rows:
        for supply, items in group:
            pins = row_pins(items, 0.0, 0.0, supply, False)[1]
            nets += zone_nets(pins, "bottom", supply) + zone_nets(pins, "top", supply)
    return nets


def draw_rows(rows, x0, y, entry=None, below=None):
    """Stacks the rows upwards from y: gate tracks, devices, drain and source tracks, tie strip."""
    wells = []
    for group in rows:
        shape = []
        for supply, items in group:
            pins = row_pins(items, x0, 0, supply, False)[1]
            shape.append((len(zone_nets(pins, "bottom", supply)), len(zone_nets(pins, "top", supply)),
                          max(item.height for item in items)))
        bottom, upper, height = (max(s[i] for s in shape) for i in range(3))
        for supply, items in group:
            y_dev = y + 0.75 + TRACK * max(bottom - 1, 0) + 1.0
            end, pins, boxes = row_pins(items, x0, y_dev, supply, True)
            y_top = y_dev + height

            # routing zones
            for side in ("bottom", "top"):
                for k, net in enumerate(zone_nets(pins, side, supply)):
                    yt = y_dev - 1.0 - TRACK * k if side == "bottom" else y_top + 0.6 + TRACK * k
                    ends = [(x, y_pin) for n, x, y_pin, s in pins if n == net and s == side]
                    for x, y_pin in ends:
                        box("Metal1", x - STUB / 2, y_pin + (0.1 if side == "bottom" else -0.1),
                            x + STUB / 2, yt + (-0.145 if side == "bottom" else 0.145))
                        via1(x, yt)
                    tracks.append((net, yt, min(x for x, _ in ends), max(x for x, _ in ends), entry))
            y_tie = max(y_top + 0.6 + TRACK * upper, y_top + 1.0)
            for net, x, y_pin, side in pins:
                if net == supply:
                    if side == "bottom" and below != supply:
                        fail("no %s strip below a row" % supply)
                    target = y_tie + 0.3 if side == "top" else y - 0.3
                    box("Metal1", x - STUB / 2, y_pin + (-0.1 if side == "top" else 0.1), x + STUB / 2, target)

            # implants and thick oxide over the whole row
            for kind in "np":
                spans = [(a, b, h) for k, a, b, h in boxes if k == kind]
                if spans:
                    margin = 0.27 if kind == "n" else 0.62
                    left, right = min(s[0] for s in spans), max(s[1] for s in spans)
                    top_edge = y_dev + max(s[2] for s in spans)
                    box("ThickGateOx", left - margin, y_dev - 0.62, right + margin, top_edge + 0.62)
                    if kind == "p":
                        box("pSD", left - 0.18, y_dev - 0.4, right + 0.18, top_edge + 0.4)

            # tie strip with its Metal2 strap
            tie_height = 1.0 if supply == "vdd" else 0.78
            pcell("ntap1" if supply == "vdd" else "ptap1", x0 - 0.5, y_tie, w=um(end - x0 + 0.5), l=um(tie_height))
            y_strap = y_tie + tie_height / 2
            for k in range(int((end - x0 - 1.0) / 2.0) + 1):
                via1(x0 + 0.5 + 2.0 * k, y_strap)
            tracks.append((supply, y_strap, x0, end, entry))
            if supply == "vdd":
                wells.append((y + 0.7, y_tie + tie_height + 0.5, end + 1.0))
            y = y_tie + tie_height
            below = supply
    return y, wells


# Devices of the start-up

# threshold stack: the diode and eight series pieces, each piece sharing a column net with the next
stack = [unit("p", 0.3, 10, "vdd", "ld", "ld")]
for k in range(1, 9):
    stack.append(unit("p", 0.3, 10, "ld" if k == 1 else "l%d" % (k - 1), "ns" if k == 8 else "l%d" % k, "vss"))
pull_up = [unit("p", 2, 2, "vdd", "ak", "ak"), fingers("p", 4, 2, 2, "vdd", "vcn", "ak")]

sense = [
    unit("n", 0.5, 0.5, "vss", "vsn", "pdi"),
    fingers("n", 6, 1, 2, "vss", "ns", "vsn"),
    unit("n", 1, 2, "vss", "ns", "ns"),
    fingers("n", 4, 2, 2, "aj1", "vgp", "ns"),
    unit("n", 0.5, 0.5, "vss", "aj1", "pdb"),
    fingers("n", 4, 2, 4, "aj3", "vcp", "ns"),
    unit("n", 0.5, 0.5, "vss", "aj3", "pdb"),
    fingers("n", 4, 2, 2, "aj5", "ak", "ns"),
    unit("n", 0.5, 0.5, "vss", "aj5", "pdb"),
]

# three pMOS rows of three stack pieces over the nMOS row, the pull-up at the end of the last
pmos_rows = [stack[0:3], stack[3:6], stack[6:9] + [gap(1.0)] + pull_up]
rows = [[("vss", sense)]] + [[("vdd", items)] for items in pmos_rows]

# Metal3 columns right of the rows, one a port or a net that runs through more than one track

PORTS = "vdd vss pdi pdb vgp vcp vcn vsn".split()
PROBES = ["ns"]

nets = track_nets(rows)
signals = [net for net in PORTS if net not in ("vdd", "vss")]
signals += sorted(set(net for net in nets if nets.count(net) > 1 and net not in signals + ["vdd", "vss"]))
x_channel = max(span(items) for group in rows for _, items in group) + 1.5
column = {"vss": x_channel + 0.5, "vdd": x_channel + 2.0}
for k, net in enumerate(signals):
    column[net] = x_channel + 3.1 + TRACK * k

y_nmos, _ = draw_rows(rows[:1], 0.0, 0.0)
_, wells = draw_rows(rows[1:], 0.0, y_nmos, below="vss")
box("NWell", -1.0, wells[0][0], max(w[2] for w in wells), wells[-1][1])

reach = {}
for net, y, x0, x1, entry in tracks:
    if net in column:
        x0, x1 = min(x0, column[net]), max(x1, column[net])
        via("Via2", column[net], y)
        reach.setdefault(net, []).append(y)
    box("Metal2", x0 - 0.2, y - WIRE / 2, x1 + 0.2, y + WIRE / 2)

for net, x in column.items():
    if net not in reach:
        fail("net %s has no track" % net)
    half = 0.5 if net in ("vdd", "vss") else WIRE / 2
    y0, y1 = min(reach[net]) - 0.3, max(reach[net]) + 0.3
    box("Metal3", x - half, y0, x + half, y1)
    if net in PORTS or net in PROBES:
        label("Metal3.text", net, x, y1 - 0.2)

for net in PROBES:
    if net not in column:
        y, x0 = next((y, x0) for n, y, x0, x1, entry in tracks if n == net)
        label("Metal2.text", net, x0, y)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
size = top.dbbox()
print("startup: %.1f x %.1f um, %s" % (size.width(), size.height(), GDS))
