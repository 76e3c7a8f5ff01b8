# dorbias_core drawn from the SG13G2 PCells, written to build/layout/dorbias_core.gds
import os
import sys

# klayout -r runs this file as a script, so the shared helpers are found beside it
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import (  # noqa: E402
    box, label, um, pcell, via1, via, mos, unit, fingers, gap, row_pins, span, line, zone_nets, track_nets,
    fail, supply_stubs, implants, draw_columns, TRACK, WIRE, STUB, GAP_R, start, write)

GDS = "build/layout/dorbias_core.gds"

layout, top = start("dorbias_core", "dorbias_core.py")


def chain(w, l, count, start, first, last):
    """Series rppd segments joined by Metal1 at alternate ends, with a dummy at each side."""
    pitch = w + GAP_R

    def place(x, y, supply, draw):
        heads = {"bottom": (y - 0.43, y - 0.13), "top": (y + l + 0.13, y + l + 0.43)}
        other = {"top": "bottom", "bottom": "top"}
        pins = []
        for i in range(count + 2):
            xs = x + i * pitch
            if draw:
                pcell("rppd", xs, y, w=um(w), l=um(l))
            if i in (0, count + 1):
                pins.append((supply, xs + w / 2, y - 0.43, "bottom"))
                pins.append((supply, xs + w / 2, y + l + 0.43, "top"))
        for i in range(count - 1):
            side = other[start] if i % 2 == 0 else start
            x0 = x + (i + 1) * pitch
            if draw:
                box("Metal1", x0 + 0.02, heads[side][0], x0 + pitch + w - 0.02, heads[side][1])
        end = start if (count - 2) % 2 == 0 else other[start]
        for index, side, net in ((1, start, first), (count, end, last)):
            pins.append((net, x + index * pitch + w / 2, y - 0.43 if side == "bottom" else y + l + 0.43, side))
        return (count + 2) * pitch - GAP_R, pins
    place.kind = "r"
    place.height = l + 0.43
    return place


def mos_capacitor(kind, line, wf, l, ng):
    """A MOS capacitor on a gate line, its source, drain and bulk on the row's supply (vdd for pmosHV). It goes
    into a row as one more part, e.g. (200.0, [mos_capacitor("p", "vcp_p", 2, 10, 10)]) in the PTAT cascode row."""
    supply = "vdd" if kind == "p" else "vss"
    return mos(kind, wf, l, ng, [supply] * (ng + 1), [line] * ng)


# Sides of the nets. The pMOS gate lines, the cascode biases and the cascode inner nodes ride on vdd,
# every other signal on vss, and pdb and pdi are driven to the rails.
VDD_SIDE = set("vgp_p vcp_p vgp_c vcp_c ap3 ap4 ap5 ac3 ac4 ac6 an1 sbp sbc".split())
RAILS = {"vdd": "vdd", "pdb": "vdd", "vss": "vss", "pdi": "vss"}

# shield tracks between two neighbours that must not face each other
SHIELDS = {("p", "n"): ["vdd", "vss"], ("n", "p"): ["vss", "vdd"], ("p", "vss"): ["vdd"], ("vss", "p"): ["vdd"],
           ("n", "vdd"): ["vss"], ("vdd", "n"): ["vss"]}


def side_of(net):
    return RAILS.get(net, "p" if net in VDD_SIDE else "n")


def zone_order(pins, side, supply, outer, entry):
    """Lanes of a zone from the devices outwards, each a list of (net, shield), with shields where the sides
    change. A net shares a lane with nets of its own side that lie clear of it along the lane."""
    own = ["n", "vss", "vdd", "p"] if supply == "vss" else ["p", "vdd", "vss", "n"]
    nets = sorted(zone_nets(pins, side, supply), key=lambda net: own.index(side_of(net)))
    order, last = [], own[0]
    for net in nets + [None]:
        following = side_of(net) if net else outer
        order += [(shield, True) for shield in SHIELDS.get((last, following), [])]
        if net:
            order.append((net, False))
            last = following

    def extent(net):
        xs = [x for n, x, y, s in pins if n == net and s == side]
        x0, x1 = min(xs), max(xs)
        if net in column:
            x0, x1 = (entry, x1) if entry is not None else (min(x0, column[net]), max(x1, column[net]))
        return x0 - 0.5, x1 + 0.5

    def clear(a, b):
        return extent(a)[1] < extent(b)[0] or extent(b)[1] < extent(a)[0]

    lanes = []
    for net, shield in order:
        lane = None
        if not shield:
            for k in range(len(lanes) - 1, -1, -1):
                if any(is_shield or side_of(other) != side_of(net) for other, is_shield in lanes[k]):
                    break
                if all(clear(other, net) for other, _ in lanes[k]):
                    lane = lanes[k]
        if lane is None:
            lanes.append([])
            lane = lanes[-1]
        lane.append((net, shield))
    return lanes


tracks = []     # dicts of net, y, x0, x1, pins, entry (the stack's own edge where it leaves on Metal4), shield
zones = []      # lanes of each zone from the devices outwards, each a list of track indices
ties = []       # substrate and well tie strips as (x0, y0, x1, y1)


def draw_rows(rows, x0, y, entry=None, below=None):
    """Stacks the rows upwards from y: gate tracks, devices, drain and source tracks, tie strip."""
    wells = []
    for group in rows:
        orders, outer = [], below
        for supply, items in group:
            pins = row_pins(items, x0, 0, supply, False)[1]
            orders.append({"bottom": zone_order(pins, "bottom", supply, outer, entry),
                           "top": zone_order(pins, "top", supply, supply, entry)})
            outer = supply
        bottom = max(len(order["bottom"]) for order in orders)
        upper = max(len(order["top"]) for order in orders)
        height = max(item.height for _, items in group for item in items)
        for (supply, items), order in zip(group, orders):
            y_dev = y + 0.75 + TRACK * max(bottom - 1, 0) + 1.0
            end, pins, boxes = row_pins(items, x0, y_dev, supply, True)
            y_top = y_dev + height

            # routing zones
            for side in ("bottom", "top"):
                zones.append([])
                for k, lane in enumerate(order[side]):
                    yt = y_dev - 1.0 - TRACK * k if side == "bottom" else y_top + 0.6 + TRACK * k
                    zones[-1].append([])
                    for net, shield in lane:
                        ends = [] if shield else [(x, y_pin) for n, x, y_pin, s in pins if n == net and s == side]
                        for x, y_pin in ends:
                            box("Metal1", x - STUB / 2, y_pin + (0.1 if side == "bottom" else -0.1),
                                x + STUB / 2, yt + (-0.145 if side == "bottom" else 0.145))
                            via1(x, yt)
                        xs = [x for x, _ in ends]
                        zones[-1][-1].append(len(tracks))
                        tracks.append({"net": net, "y": yt, "x0": min(xs, default=None), "x1": max(xs, default=None),
                                       "pins": xs, "entry": entry, "shield": shield})
            y_tie = max(y_top + 0.6 + TRACK * upper, y_top + 1.0)
            supply_stubs(pins, supply, below, y, y_tie)
            implants(boxes, y_dev)

            # tie strip with its Metal2 strap
            tie_height = 1.0 if supply == "vdd" else 0.78
            pcell("ntap1" if supply == "vdd" else "ptap1", x0 - 0.5, y_tie, w=um(end - x0 + 0.5), l=um(tie_height))
            ties.append((x0 - 0.5, y_tie, end, y_tie + tie_height))
            y_strap = y_tie + tie_height / 2
            for k in range(int((end - x0 - 1.0) / 2.0) + 1):
                via1(x0 + 0.5 + 2.0 * k, y_strap)
            tracks.append({"net": supply, "y": y_strap, "x0": x0, "x1": end, "pins": [], "entry": entry,
                           "shield": False})
            if supply == "vdd":
                wells.append((y + 0.7, y_tie + tie_height + 0.5, end + 1.0))
            y = y_tie + tie_height
            below = supply
    return y, wells


def tie_column(x, y0, y1):
    """A vertical ptap strip from y0 to y1, broken where it crosses a tie strip and joined in Metal1 to the
    ties beside it."""
    width = 0.78
    start = y0
    for tx0, ty0, tx1, ty1 in sorted(ties, key=lambda tie: tie[1]):
        if ty1 <= y0 or ty0 >= y1:
            continue
        if tx0 < x + width and tx1 > x:
            if ty0 - 0.5 - start > 1.0:
                pcell("ptap1", x, start, w=um(width), l=um(ty0 - 0.5 - start))
            start = ty1 + 0.5
        elif x + width <= tx0 < x + width + 1.0:
            box("Metal1", x, ty0 + 0.1, tx0 + 0.3, ty1 - 0.1)
        elif x - 1.0 < tx1 <= x:
            box("Metal1", tx1 - 0.3, ty0 + 0.1, x + width, ty1 - 0.1)
    if y1 - start > 1.0:
        pcell("ptap1", x, start, w=um(width), l=um(y1 - start))
    box("Metal1", x, y0, x + width, y1)


# Interleaving patterns, each checked for a common centroid

SUM = "BB4BB3B4BB2B4BB3B4BB1BB4B3BB4B2BB4B3BB4BB0BB4BB3B4BB2B4BB3B4BB1BB4B3BB4B2BB4B3BB4BB"
PTAT = "5345453535454535345"
CTAT = "63466n463663d466463n66346"
ABBA = "ABBAABBAABBAABBA"

for pattern in (SUM, PTAT, CTAT, ABBA):
    middle = (len(pattern) - 1) / 2
    for code in set(pattern):
        where = [i for i, c in enumerate(pattern) if c == code]
        assert abs(sum(where) / len(where) - middle) < 1e-9, (pattern, code)

# Devices of the core

sum_gates = ["vgs" if c == "B" else "g" + c for c in SUM]
switches = []
for bit in range(5):
    switches.append(unit("n", 0.5, 0.5, "g%d" % bit, "vgs", "t%db" % bit))
    switches.append(unit("n", 0.5, 0.5, "vss", "g%d" % bit, "t%d" % bit))
switches.append(unit("n", 0.5, 0.5, "vss", "vgs", "pdi"))
sum_diode = [
    unit("n", 0.6, 4, "vss", "vss", "vss"),
    mos("n", 0.6, 4, len(SUM), ["vss" if i % 2 == 0 else "ds" for i in range(len(SUM) + 1)], sum_gates),
    unit("n", 0.6, 4, "vss", "vss", "vss"),
]
sum_cascode = [fingers("n", 6, 2, 8, "ds", "vgs", "vcn")]

resistors = [
    chain(1.0, 18.25, 12, "top", "rp", "vss"),
    gap(2.0),
    chain(0.5, 19.66, 25, "bottom", "rc", "vss"),
]

# Every other unit is mirrored, so that the two B drains (vgp_c) of a BB pair face each other rather
# than a ground-side source.
ctat_unit = {"A": ("xc", "vgn_c"), "B": ("rc", "vgp_c")}
ctat_pair = [unit("n", 10, 2, "vss", "vss", "vss")]
for k, c in enumerate(ABBA):
    source, drain = ctat_unit[c]
    ctat_pair.append(unit("n", 10, 2, source, drain, "vgn_c") if k % 2 else unit("n", 10, 2, drain, source, "vgn_c"))
ctat_pair += [unit("n", 10, 2, "vss", "vss", "vss")]
ctat_diode = [fingers("n", 10, 1, 4, "vss", "xc", "xc")]
ctat_bias = [
    unit("n", 8, 1, "vss", "vcp_c", "xc"),
    unit("n", 0.5, 0.5, "vss", "vcp_c", "pdi"),
    unit("n", 0.5, 0.5, "vss", "vgn_c", "pdi"),
    unit("n", 0.6, 8, "vss", "vcn", "vcn"),
]
ptat_bias = [
    unit("n", 1, 8, "vss", "vcp_p", "xp"),
    unit("n", 0.5, 0.5, "vss", "vcp_p", "pdi"),
    unit("n", 0.5, 0.5, "vss", "vgn_p", "pdi"),
    unit("n", 0.5, 0.5, "vss", "xp", "pdi"),
]

dummy = unit("n", 4, 8, "vss", "vss", "vss")
k_unit = unit("n", 4, 8, "rp", "dp2", "xp")
pair_edge = [dummy, k_unit, dummy]
pair_middle = [k_unit, unit("n", 4, 8, "vss", "xp", "xp"), k_unit]
ptat_cascode_n = [unit("n", 4, 2, "xp", "vgn_p", "vgn_p"), fingers("n", 8, 2, 2, "dp2", "vgp_p", "vgn_p")]


def mirror(pattern, drains, gate):
    units = [unit("p", 2, 8, "vdd", "vdd", "vdd")]
    for code in pattern:
        drain = drains[code]
        units.append(unit("p", 2, 8, "vdd", drain, gate if drain != "vdd" else "vdd"))
    return units + [unit("p", 2, 8, "vdd", "vdd", "vdd")]


ptat_mirror = mirror(PTAT, {"3": "ap3", "4": "ap4", "5": "ap5"}, "vgp_p")
ptat_cascode = [
    fingers("p", 5, 1, 2, "ap3", "vgp_p", "vcp_p"),
    fingers("p", 6, 1, 3, "ap5", "vgs", "vcp_p"),
    fingers("p", 5, 1, 2, "ap4", "vgn_p", "vcp_p"),
]
ptat_bias_p = [
    unit("p", 1, 1, "vdd", "sbp", "pdi"),
    unit("p", 0.7, 8, "sbp", "vcp_p", "vcp_p"),
    unit("p", 0.5, 0.5, "vdd", "vgp_p", "pdb"),
]
ctat_mirror = mirror(CTAT, {"3": "ac3", "4": "ac4", "6": "ac6", "n": "an1", "d": "vdd"}, "vgp_c")
ctat_cascode = [
    fingers("p", 5, 1, 2, "ac3", "vgp_c", "vcp_c"),
    fingers("p", 6, 1, 4, "ac6", "vgs", "vcp_c"),
    unit("p", 4, 1, "an1", "vcn", "vcp_c"),
    fingers("p", 5, 1, 2, "ac4", "vgn_c", "vcp_c"),
]
ctat_bias_p = [
    unit("p", 1, 1, "vdd", "sbc", "pdi"),
    unit("p", 0.7, 8, "sbc", "vcp_c", "vcp_c"),
    unit("p", 0.5, 0.5, "vdd", "vgp_c", "pdb"),
]

# Floorplan: the summing diode along the bottom, above it the nMOS halves of both loops on the left,
# the Metal3 columns in the middle, and the resistors under the pMOS mirrors on the right

x_diode = span(switches) + 2.0
x_cascode = x_diode + span(sum_diode) + 2.0
x_ctat = span(pair_middle) + 4.0 + span(ctat_pair) / 2
x_bias = x_ctat + span(ctat_pair) / 2 + 2.0
bottom_rows = [[("vss", line((0.0, switches), (x_diode, sum_diode), (x_cascode, sum_cascode)))]]
left_rows = [
    # the pair array, with the CTAT pair and then its stacked diode to its right
    [("vss", line((0.0, pair_edge), (x_ctat - span(ctat_pair) / 2, ctat_pair))),
     ("vss", line((0.0, pair_middle), (span(pair_middle) + 3.0, ptat_cascode_n),
                  (x_ctat - span(ctat_diode) / 2, ctat_diode), (x_bias, ptat_bias))),
     ("vss", line((0.0, pair_edge), (x_bias, ctat_bias)))],
]

# Gate-line capacitors in the empty ends of the rows: pMOS from each loop's gate line to vdd in its cascode
# row (4 pF on vgp_p, 6 pF on vgp_c), and 10 pF of nMOS from vgs to vss beside the resistors, outside their
# ring.
ptat_line_cap = [mos_capacitor("p", "vgp_p", 6, 10, 16)]
ctat_line_cap = [mos_capacitor("p", "vgp_c", 8, 10, 18)]
sum_cap = [mos_capacitor("n", "vgs", 18, 10, 15)]
x_ptat_cap = span(ptat_bias_p) + 1.0 + span(ptat_cascode) + 4.0
x_ctat_cap = span(ctat_bias_p) + 1.0 + span(ctat_cascode) + 4.0
x_sum_cap = span(resistors) + 4.0

right_rows = [
    [("vss", line((0.0, resistors), (x_sum_cap, sum_cap)))],
    [("vdd", ptat_mirror)],
    [("vdd", line((0.0, ptat_bias_p), (span(ptat_bias_p) + 1.0, ptat_cascode), (x_ptat_cap, ptat_line_cap)))],
    [("vdd", ctat_mirror)],
    [("vdd", line((0.0, ctat_bias_p), (span(ctat_bias_p) + 1.0, ctat_cascode), (x_ctat_cap, ctat_line_cap)))],
]

# Metal3 columns between the two stacks, one for each port and each net that joins zones outside the
# pMOS stack. The ground-side columns sit left of the vss and vdd columns and the vdd-side ones right of
# them, so no pMOS gate line runs beside a ground-side net. A net that joins rows of the pMOS stack alone
# is strapped locally in Metal3.

PORTS = ("vdd vss pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vgs vcn vgp_p vcp_p vgn_p xp "
         "vgp_c vcp_c vgn_c xc").split()
PROBES = "dp2 rp ap3 ap4 ap5 sbp rc ac3 ac4 ac6 sbc an1 ds g0 g1 g2 g3 g4".split()

left_nets = track_nets(bottom_rows + left_rows)
right_nets = track_nets(right_rows)
nets = left_nets + right_nets
signals = [net for net in PORTS if net not in ("vdd", "vss")]
signals += sorted(set(net for net in left_nets if nets.count(net) > 1 and net not in signals + ["vdd", "vss"]))
local = sorted(set(net for net in right_nets if right_nets.count(net) > 1 and net not in signals + ["vdd", "vss"]))
ground_side = [net for net in signals if side_of(net) in ("n", "vss")]
vdd_side = [net for net in signals if side_of(net) == "p"] + [net for net in signals if side_of(net) == "vdd"]

x_channel = max(span(items) for group in left_rows for _, items in group) + 1.5
column = {}
for k, net in enumerate(ground_side):
    column[net] = x_channel + TRACK * k
column["vss"] = column[ground_side[-1]] + 1.15
column["vdd"] = column["vss"] + 1.5
for k, net in enumerate(vdd_side):
    column[net] = column["vdd"] + 1.15 + TRACK * k
x_right = column[vdd_side[-1]] + 2.0

y_stacks, _ = draw_rows(bottom_rows, 0.0, 0.0)
y_left, _ = draw_rows(left_rows, 0.0, y_stacks, below="vss")
right_ties = len(ties)
_, wells = draw_rows(right_rows, x_right, y_stacks, entry=x_right - 0.8, below="vss")
resistor_tie = ties[right_ties]

# one NWell over all pMOS rows, which lie next to each other, and under the vdd-side columns
box("NWell", column["vdd"] - 0.5, wells[0][0], max(w[2] for w in wells), wells[-1][1])

# substrate rings around the resistor block and the PTAT pair, closed by the tie strips above and below
# them, and a strip along the channel
sum_tie = ties[0]
tie_column(x_right - 1.78, sum_tie[1], resistor_tie[3])
tie_column(x_right + span(resistors) + 1.0, sum_tie[1], resistor_tie[3])
tie_column(resistor_tie[2] + 1.0, sum_tie[1], resistor_tie[3])
tie_column(-1.78, sum_tie[1], y_left)
tie_column(span(pair_middle) + 1.11, sum_tie[1], y_left)
tie_column(x_channel - 0.9, sum_tie[1], y_left)

# track ends: a column net runs to its column, or to the stack's edge and on Metal4 to it; a shield covers
# the tracks between it and the next shield


def reach(track):
    x0, x1, entry = track["x0"], track["x1"], track["entry"]
    if track["net"] in column:
        if entry is None:
            x0, x1 = min(x0, column[track["net"]]), max(x1, column[track["net"]])
        else:
            x0 = entry
    return x0, x1


def shielding(lane):
    return all(tracks[index]["shield"] for index in lane)


for zone in zones:
    for position, lane in enumerate(zone):
        if not shielding(lane):
            continue
        guarded = []
        for step in (-1, 1):
            k = position + step
            while 0 <= k < len(zone) and shielding(zone[k]):
                k += step
            while 0 <= k < len(zone) and not shielding(zone[k]):
                guarded += [reach(tracks[index]) for index in zone[k]]
                k += step
        for index in lane:
            tracks[index]["x0"] = min(g[0] for g in guarded)
            tracks[index]["x1"] = max(g[1] for g in guarded)

ends = {}
for track in tracks:
    net, y, entry = track["net"], track["y"], track["entry"]
    x0, x1 = reach(track)
    if net in column and entry is not None:
        via("Via2", entry, y)
        box("Metal3", entry - 0.25, y - WIRE / 2, entry + 0.25, y + WIRE / 2)
        via("Via3", entry, y)
        box("Metal4", column[net] - 0.2, y - WIRE / 2, entry + 0.2, y + WIRE / 2)
    if net in column:
        via("Via3" if entry is not None else "Via2", column[net], y)
        ends.setdefault(net, []).append(y)
    if x1 - x0 < 0.2:
        # a lone pin, lengthened to the minimum Metal2 area
        x0, x1 = x0 - 0.1, x1 + 0.1
    track["x0"], track["x1"] = x0, x1
    box("Metal2", x0 - 0.2, y - WIRE / 2, x1 + 0.2, y + WIRE / 2)

draw_columns(column, ends, set(PORTS) | set(PROBES))

# local straps: Metal3 from a mirror's drain track up to its cascode's source track, clear of the vias below


def strap_x(lower, upper):
    """Strap position on the cascode's track, clear of the mirror track's vias; the mirror track is
    lengthened to reach it where needed."""
    middle = round((upper["x0"] + upper["x1"]) / 2, 2)
    steps = sorted({round(upper["x0"] + (upper["x1"] - upper["x0"]) * k / 20, 2) for k in range(21)},
                   key=lambda x: abs(x - middle))
    x = next((x for x in steps if all(abs(x - pin) > 0.4 for pin in lower["pins"])), None)
    if x is None:
        fail("no room for a strap of %s" % lower["net"])
    if not lower["x0"] <= x <= lower["x1"]:
        x0, x1 = min(lower["x0"], x), max(lower["x1"], x)
        for track in tracks:
            if track is not lower and abs(track["y"] - lower["y"]) < 1e-6 and track["x0"] < x1 + 0.7 \
                    and track["x1"] > x0 - 0.7:
                fail("the track of %s cannot reach its strap" % lower["net"])
        lower["x0"], lower["x1"] = x0, x1
        box("Metal2", x0 - 0.2, lower["y"] - WIRE / 2, x1 + 0.2, lower["y"] + WIRE / 2)
    return x


for net in local:
    runs = sorted((track for track in tracks if track["net"] == net), key=lambda track: track["y"])
    for lower, upper in zip(runs, runs[1:]):
        x = strap_x(lower, upper)
        via("Via2", x, lower["y"])
        via("Via2", x, upper["y"])
        box("Metal3", x - WIRE / 2, lower["y"] - 0.3, x + WIRE / 2, upper["y"] + 0.3)

for net in PROBES:
    if net not in column:
        track = next(track for track in tracks if track["net"] == net)
        label("Metal2.text", net, track["x0"], track["y"])

write(GDS)
