# out_mirror drawn from the SG13G2 PCells, written to build/layout/out_mirror.gds
import os
import sys

# klayout -r runs this file as a script, so the shared helpers are found beside it
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import (  # noqa: E402
    box, label, um, pcell, via1, via, via_stack, mos, unit, fingers, row_pins, span, line, fail, supply_stubs,
    implants, TRACK, WIRE, STUB, start, write)

GDS = "build/layout/out_mirror.gds"

layout, top = start("out_mirror", "out_mirror.py")


# Sink array, one character a finger. Each row is a half, a centre finger and the half mirrored, and a
# half holds a single finger at the row end and then seven pairs that share a drain. A device of 67
# fingers cannot be made of mirrored pairs alone, so each one also takes the centre of one of the rows
# two apart (1, 3, 5, 7, 9), and the counts of the other rows bring its centroid back to the middle row.

SINK_ROWS = [
    "300112233FF0022.2200FF332211003",
    "F110033FF2211330331122FF330011F",
    "20011FF223300FF.FF003322FF11002",
    "01122FF003311FF1FF113300FF22110",
    "122003311FF2233.3322FF113300221",
    "32200FF331122FFFFF221133FF00223",
    "211003322FF1133.3311FF223300112",
    "10022FF113300FF2FF003311FF22001",
    "300221133FF0011.1100FF331122003",
    "122003311FF223333322FF113300221",
    "20011FF223300FF.FF003322FF11002",
]
SINK_NETS = {"0": "sink0_mid", "1": "sink1_mid", "2": "sink2_mid", "3": "sink3_mid", "F": "feed_mid"}

# pMOS row, diode in the middle
PMOS_ROW = "1100DDDD0011"
PMOS_NETS = {"0": "src0_mid", "1": "src1_mid", "D": "pdiode_mid"}
PMOS_GATES = {"0": "sgate", "1": "sgate", "D": "pgate"}

for pattern in SINK_ROWS + [PMOS_ROW]:
    if pattern != pattern[::-1]:
        fail("pattern %s is not symmetric" % pattern)
middle_x = (len(SINK_ROWS[0]) - 1) / 2
middle_y = (len(SINK_ROWS) - 1) / 2
for code in SINK_NETS:
    where = [(i, r) for r, row in enumerate(SINK_ROWS) for i, c in enumerate(row) if c == code]
    assert len(where) == 67, (code, len(where))
    assert abs(sum(i for i, r in where) / len(where) - middle_x) < 1e-9, code
    assert abs(sum(r for i, r in where) / len(where) - middle_y) < 1e-9, code
for code in PMOS_NETS:
    where = [i for i, c in enumerate(PMOS_ROW) if c == code]
    assert len(where) == 4 and abs(sum(where) / 4 - (len(PMOS_ROW) - 1) / 2) < 1e-9, code


def half_columns(half):
    """Source and drain columns of a half row written from its outer end: a single, then pairs."""
    columns = [SINK_NETS[half[0]]]
    for k in range(1, len(half), 2):
        if half[k] != half[k + 1]:
            fail("fingers %d and %d of %s share a drain but not a device" % (k, k + 1, half))
        columns += ["vss", SINK_NETS[half[k]]]
    return columns + ["vss"]


def sink_row(pattern):
    half = len(pattern) // 2
    left = half_columns(pattern[:half])
    centre = pattern[half]
    dummy = unit("n", 0.6, 4, "vss", "vss", "vss")
    return [
        dummy,
        mos("n", 0.6, 4, half, left, ["vgs"] * half),
        dummy if centre == "." else unit("n", 0.6, 4, "vss", SINK_NETS[centre], "vgs"),
        mos("n", 0.6, 4, half, left[::-1], ["vgs"] * half),
        dummy,
    ]


# Drawing: tracks are collected as they are found and drawn once their ends are known

ARRAY_TRACK = 0.5   # drain track pitch inside the sink array
ARRAY_WIRE = 0.28
GATE_GAP = 0.9      # tie strip to the fingers above; 0.8 breaks TGO.b

tracks = []         # dicts of net, y, x0, x1 and width


def track(net, y, x0, x1, width=WIRE):
    tracks.append({"net": net, "y": y, "x0": x0, "x1": x1, "width": width})
    return tracks[-1]


def reach(net, y, x):
    """Lengthens the track of net at height y to x."""
    for t in tracks:
        if t["net"] == net and abs(t["y"] - y) < 1e-6:
            t["x0"], t["x1"] = min(t["x0"], x), max(t["x1"], x)
            return t
    fail("no track of %s at %.2f" % (net, y))


def tie_strip(supply, x0, x1, y):
    """A ptap or ntap strip from x0 to x1 with its Metal2 strap; returns the strip's top."""
    height = 1.0 if supply == "vdd" else 0.78
    pcell("ntap1" if supply == "vdd" else "ptap1", x0, y, w=um(x1 - x0), l=um(height))
    for k in range(int((x1 - x0 - 1.0) / 2.0) + 1):
        via1(x0 + 0.5 + 2.0 * k, y + height / 2)
    track(supply, y + height / 2, x0 + 0.5, x1 - 0.5)
    return y + height


def pin_stubs(pins, net, side, y_track):
    ends = [x for n, x, y_pin, s in pins if n == net and s == side]
    for x in ends:
        y_pin = next(y_pin for n, xp, y_pin, s in pins if n == net and s == side and xp == x)
        if side == "top":
            box("Metal1", x - STUB / 2, y_pin - 0.1, x + STUB / 2, y_track + 0.145)
        else:
            box("Metal1", x - STUB / 2, y_track - 0.145, x + STUB / 2, y_pin + 0.1)
        via1(x, y_track)
    return ends


def draw_array(x0, y):
    """The sink array upwards from y: a tie strip, then for each row the gate line under the gate
    contacts, the fingers, five drain tracks and the next tie strip."""
    end = x0 + span(sink_row(SINK_ROWS[0]))
    y = tie_strip("vss", x0 - 0.5, end, y)
    for pattern in SINK_ROWS:
        y_dev = y + GATE_GAP
        end, pins, boxes = row_pins(sink_row(pattern), x0, y_dev, "vss", True)
        y_top = y_dev + 0.6
        gates = [x for net, x, y_pin, side in pins if side == "bottom"]
        for x in gates:
            via1(x, y_dev - 0.38)
            box("Metal1", x - STUB / 2, y_dev - 0.56, x + STUB / 2, y_dev - 0.22)
        track("vgs", y_dev - 0.38, min(gates), max(gates))
        for k, code in enumerate("0123F"):
            y_track = y_top + ARRAY_TRACK * (k + 1)
            xs = pin_stubs(pins, SINK_NETS[code], "top", y_track)
            track(SINK_NETS[code], y_track, min(xs), max(xs), ARRAY_WIRE)
        y_tie = y_top + ARRAY_TRACK * 6
        supply_stubs(pins, "vss", "vss", y, y_tie)
        implants(boxes, y_dev)
        y = tie_strip("vss", x0 - 0.5, end, y_tie)
    return end, y


def draw_row(supply, items, x0, y, bottom, upper, below):
    """One row upwards from y: gate lanes, devices, drain and source lanes. bottom and upper list the
    lanes from the devices outwards, each a list of nets that lie clear of each other along it; a rail
    in a lane of its own is a shield over the row's length. Returns the row's end, the height for its
    tie strip and the fingers' lower edge."""
    y_dev = y + 0.75 + TRACK * max(len(bottom) - 1, 0) + 1.0
    end, pins, boxes = row_pins(items, x0, y_dev, supply, True)
    y_top = y_dev + max(item.height for item in items)
    for side, lanes in (("bottom", bottom), ("top", upper)):
        for k, lane in enumerate(lanes):
            y_track = y_dev - 1.0 - TRACK * k if side == "bottom" else y_top + 0.6 + TRACK * k
            for net in lane:
                xs = pin_stubs(pins, net, side, y_track)
                if not xs and net not in ("vdd", "vss"):
                    fail("%s has no pin on the %s of its row" % (net, side))
                track(net, y_track, min(xs or [x0]), max(xs or [end]))
    y_tie = max(y_top + 0.6 + TRACK * len(upper), y_top + 1.0)
    supply_stubs(pins, supply, below, y, y_tie)
    implants(boxes, y_dev)
    return end, y_tie, y_dev


def row_height(items, bottom, upper):
    """The height from a row's base to its tie strip, as draw_row lays it out."""
    y_top = 0.75 + TRACK * max(len(bottom) - 1, 0) + 1.0 + max(item.height for item in items)
    return max(y_top + 0.6 + TRACK * len(upper), y_top + 1.0)


def flipped(kind, wf, l, cols, gates):
    """A device like mos() with its gate contacts above the fingers, so that its gates reach the upper lanes
    of its row and its sources and drains the lower ones."""
    pitch = l + 0.38

    def place(x, y, supply, draw):
        if draw:
            pcell("nmosHV" if kind == "n" else "pmosHV", x, y, w=um(wf * len(gates)), l=um(l), ng=str(len(gates)))
        pins = [(net, x + 0.15 + i * pitch, y, "bottom") for i, net in enumerate(cols)]
        for i, net in enumerate(gates):
            xg = x + 0.34 + i * pitch + l / 2
            if draw:
                box("GatPoly", xg - l / 2, y + wf + 0.18, xg + l / 2, y + wf + 0.53)
                box("Cont", xg - 0.08, y + wf + 0.30, xg + 0.08, y + wf + 0.46)
                box("Metal1", xg - 0.14, y + wf + 0.25, xg + 0.14, y + wf + 0.51)
            pins.append((net, xg, y + wf + 0.51, "top"))
        return len(gates) * pitch + 0.3, pins
    place.kind = kind
    place.height = wf
    return place


def pick_columns(segments, keep_out, low, high):
    """One x for each net's port column, inside the net's own lane segment, at least 0.6 um from every other
    column and clear of the Metal3 already planned (pairs of x and clearance). Returns {net: x}, or None if
    there is no such choice."""
    nets = list(segments)
    candidates = {}
    for net in nets:
        x0, x1 = segments[net]
        steps = int(round((x1 - x0) / 0.02))
        points = [round(x0 + 0.02 * k, 3) for k in range(steps + 1)]
        candidates[net] = [x for x in points if low <= x <= high and all(abs(x - k) >= c for k, c in keep_out)]
    chosen = {}

    def search(i):
        if i == len(nets):
            return True
        for x in candidates[nets[i]]:
            if all(abs(x - other) >= 0.6 for other in chosen.values()):
                chosen[nets[i]] = x
                if search(i + 1):
                    return True
                del chosen[nets[i]]
        return False
    return dict(chosen) if search(0) else None


# Devices beside the array

def cascode(middle, drain, gate):
    return fingers("n", 6, 2, 8, middle, drain, gate)


sink_cascodes = ([cascode("sink%d_mid" % k, "isnk%d" % k, "gc_isnk%d" % k) for k in range(4)] +
                 [cascode("feed_mid", "pgate", "vcn")])
sink_taps = [cascode("sink%d_mid" % k, "tap", "gt_isnk%d" % k) for k in range(4)]
bias = [fingers("n", 0.6, 4, 7, "vss", "bias_mid", "vgs"), unit("n", 4.8, 2, "bias_mid", "vcp", "vcn")]

# The sinks' gate switches in one nMOS of 16 fingers, for each sink in turn the tap cascode's pass from vcn
# and its pull-down, then the output cascode's pull-down and pass
switch_columns, switch_gates = ["vcn"], []
for k in range(4):
    switch_columns += ["gt_isnk%d" % k, "vss", "gc_isnk%d" % k, "vcn"]
    switch_gates += ["tk_isnk%d" % k, "tkb_isnk%d" % k] * 2
sink_switches = flipped("n", 0.5, 0.5, switch_columns, switch_gates)

pmos_dummy = unit("p", 7, 5, "vdd", "vdd", "vdd")
pmos_columns = ["vdd"]
for k in range(0, len(PMOS_ROW), 2):
    if PMOS_ROW[k] != PMOS_ROW[k + 1]:
        fail("pMOS fingers %d and %d share a drain but not a device" % (k, k + 1))
    pmos_columns += [PMOS_NETS[PMOS_ROW[k]], "vdd"]
pmos = [pmos_dummy, mos("p", 7, 5, len(PMOS_ROW), pmos_columns, [PMOS_GATES[c] for c in PMOS_ROW]), pmos_dummy]

# Source cascodes and their taps. src0's tap cascode continues src0's cascode past a shared src0_mid column,
# and src1's tap cascode follows it. Its src1_mid takes a lane of its own under another name and is strapped
# down to the pMOS row's src1_mid track.
SRC1_TAP_MID = "src1_mid.tap"
source_cascodes = [
    fingers("p", 4, 1, 4, "src1_mid", "isrc1", "gc_isrc1"),
    mos("p", 4, 1, 8, ["src0_mid", "isrc0"] * 2 + ["src0_mid", "tap"] * 2 + ["src0_mid"],
        ["gc_isrc0"] * 4 + ["gt_isrc0"] * 4),
    fingers("p", 4, 1, 4, SRC1_TAP_MID, "tap", "gt_isrc1"),
    flipped("p", 0.5, 0.5, ["vdd", "gc_isrc0", "vcp", "gt_isrc0", "vdd", "gt_isrc1", "vcp", "gc_isrc1", "vdd"],
            ["tkb_isrc0", "tk_isrc0"] * 2 + ["tk_isrc1", "tkb_isrc1"] * 2)]
diode_cascode = [fingers("p", 4, 1, 4, "pdiode_mid", "pgate", "vcp")]
pd_switch = [unit("p", 1, 0.5, "vdd", "pgate", "pdb")]
bias_load = [unit("p", 1, 8, "vdd", "vcp", "vcp")]

# Floorplan: the sink array on the left, a channel of Metal3 columns for the nets that join it to the
# rest and for the source outputs, then from the bottom the sink cascodes, the bias branch, the pMOS row
# and its cascodes. The tap cascodes of the sinks lie in a row under their own cascodes, with the sinks'
# gate switches under the feed cascode. Along the right edge a spine over the nWell carries vdd with pgate
# and vcp beside it, from the feed cascode up to the pMOS rows. The capacitors lie over the pMOS rows.

x_array_end, y_array_top = draw_array(0.0, 0.0)
array_tracks = list(tracks)

CHANNEL = ["sink0_mid", "sink1_mid", "sink2_mid", "sink3_mid", "feed_mid", "vcn", "vgs", "isrc0", "isrc1"]
column = {}
for k, net in enumerate(CHANNEL):
    column[net] = x_array_end + 1.2 + TRACK * k
column["vss"] = column[CHANNEL[-1]] + 1.15
x_right = column["vss"] + 1.6

# the tap bus runs down beside vss, away from the source columns on its other side
column["tap"] = column["vss"] + 1.15

# sink cascodes on the bottom tie strip, the feed cascode at the spine's end
x_strip_end = x_right + span(sink_cascodes) + 0.5
y = tie_strip("vss", x_right - 0.5, x_strip_end, 0.0)
x_cascodes_end, y_tie, y_sink_cascodes = draw_row(
    "vss", sink_cascodes, x_right, y, [["gc_isnk0", "gc_isnk1", "gc_isnk2", "gc_isnk3", "vcn"]],
    [["isnk0", "isnk1", "isnk2", "isnk3", "feed_mid"], ["sink0_mid", "sink1_mid", "sink2_mid", "sink3_mid", "pgate"]],
    "vss")
x_feed = x_cascodes_end - span(sink_cascodes[-1:])
y_cascodes_top = tie_strip("vss", x_right - 0.5, x_feed - 1.0, y_tie)

# spine columns, right of the feed cascode
x_pgate = x_cascodes_end + 1.0
x_vdd = x_pgate + 1.15
x_vcp = x_vdd + 1.15
x_pdb = x_vcp + TRACK

# over the feed cascode the tie strip gives way to the nWell, with vdd above the pgate track
y_shield = y_tie + 0.39
track("vdd", y_shield, x_feed, x_vdd)

# bias branch, ending short of the nWell over the feed cascode
x_bias = x_feed - 2.5 - span(bias)
x_bias_end, y_tie, _ = draw_row("vss", bias, x_bias, y_cascodes_top, [["vgs"], ["vcn"]], [["bias_mid"], ["vcp"]],
                                "vss")
y_bias_top = tie_strip("vss", x_bias - 0.5, x_bias_end + 0.5, y_tie)

# pMOS row and the filter resistor beside it
x_pmos = x_right + 0.6
x_pmos_end, y_tie, y_pmos = draw_row("vdd", pmos, x_pmos, y_bias_top, [["sgate"], ["pgate"], ["vdd"]],
                                     [["pdiode_mid"], ["src0_mid"], ["src1_mid"]], "vss")
y_pmos_top = tie_strip("vdd", x_right - 0.5, x_pmos_end + 0.6, y_tie)

x_filter = x_pmos_end + 1.8
for k, net in enumerate(("pgate", "sgate")):
    x = x_filter + k * (0.5 + 0.34)
    pcell("rhigh", x, y_pmos, w=um(0.5), l=um(17))
    y_track = y_pmos - 1.0 - TRACK * (1 - k)
    box("Metal1", x + 0.25 - STUB / 2, y_track - 0.145, x + 0.25 + STUB / 2, y_pmos - 0.15)
    via1(x + 0.25, y_track)
    reach(net, y_track, x + 0.25)
box("Metal1", x_filter + 0.02, y_pmos + 17.15, x_filter + 0.84 + 0.48, y_pmos + 17.41)
x_filter_end = x_filter + 0.84 + 0.7

# pMOS cascodes in the pMOS row's order: the sources' with their taps and gate switches at the channel end,
# the diode's over the middle with the pd switch, and the weak vcp diode past the resistor. The source drains
# leave the nWell at once on Metal4, because every fF from an output to vdd shows in its load current near
# 100 MHz. The switches' gate lines leave upwards, the tap lane lies outermost beside the vdd strip, and the
# cascodes' gate lines, each in a lane of its own, stay under the fingers.
x_centre = x_pmos + span(pmos) / 2
x_load = x_filter_end + 1.5
pmos_cascodes = line(
    (0.0, source_cascodes),
    (x_centre - x_pmos - span(diode_cascode) / 2, diode_cascode + pd_switch),
    (x_load - x_pmos, bias_load))
x_load_end, y_tie, y_cascode = draw_row(
    "vdd", pmos_cascodes, x_pmos, y_pmos_top,
    [["gc_isrc0", "vcp"], ["gt_isrc1"], ["gt_isrc0"], ["gc_isrc1", "pdb"]],
    [["isrc1", "tkb_isrc0", "tk_isrc1", "vcp"], ["isrc0", "tk_isrc0", "tkb_isrc1"],
     ["src0_mid", SRC1_TAP_MID, "pdiode_mid", "src1_mid"], ["tap", "pgate"]], "vdd")
tie_strip("vdd", x_right - 0.5, x_pmos_end + 0.6, y_tie)
y_wells_top = tie_strip("vdd", x_load - 0.5, x_load_end + 0.5, y_tie)

# one nWell over both pMOS rows, the resistor and the spine, down over the feed cascode
box("NWell", x_right - 1.0, y_bias_top + 0.7, x_pdb + 1.0, y_wells_top + 0.5)
box("NWell", x_feed - 0.6, y_shield - 0.5, x_pdb + 1.0, y_bias_top + 0.7)

# Metal3 that the port columns of the gate switches must clear on their way to the top edge: the stacks onto
# both capacitors' bottom plates and the tab of the vcp capacitor (see below)
MIM_FILTER = (54.2, 29.5)
MIM_VCP = (15.0, 15.0)
x_filter_mim = x_pmos + 20.0
filter_straps = [x_filter_mim + 2.0 + 9.0 * k for k in range(int(MIM_FILTER[0] // 9))]
vcp_straps = [x_load + 1.0, x_load + 6.0]
x_vcp_tab = x_load_end - 0.15
mim_keep_out = [(x, 0.65) for x in filter_straps + vcp_straps] + [(x_vcp_tab, 0.55)]

# Sink tap cascodes in a row of their own under the sink cascodes, each under its own, sharing the tie strip
# between the rows. Each tap cascode's gate line has a lane of its own under the row to the switches, and the
# output cascodes' gate lines run in the same lanes on Metal4 and rise to their row past the tap cascodes. The
# tap lane lies outermost, beside the vss strip. The switches' gate lines leave upwards beside the spine, clear
# of the filter resistor and the sources.
tap_bottom = [["gt_isnk%d" % k, "gc_isnk%d" % k] for k in range(4)] + [["vcn"]]
tap_upper = [["sink%d_mid" % k for k in range(4)] + ["tk_isnk%d" % k for k in range(4)],
             ["tap"] + ["tkb_isnk%d" % k for k in range(4)]]
vcn_feed = [t for t in tracks if t["net"] == "vcn" and abs(t["y"] - (y_sink_cascodes - 1.0)) < 1e-6][0]
for x_switch in [round(vcn_feed["x0"] + 1.0 + 0.01 * k, 2) for k in range(300)]:
    gates = [(net, x) for net, x, y, side in row_pins([sink_switches], x_switch, 0.0, "vss", False)[1]
             if side == "top"]
    segments = {net: (min(x for n, x in gates if n == net), max(x for n, x in gates if n == net))
                for net, _ in gates}
    sink_ports = pick_columns(segments, mim_keep_out, x_filter_end + 1.2, x_pgate - 0.6)
    if sink_ports and x_switch + span([sink_switches]) < x_strip_end - 0.5:
        break
else:
    fail("no place for the sinks' gate switches under the feed cascode")
x_vcn_strap = x_switch - 1.0

taps_row = line((0.0, sink_taps), (x_switch - x_right, [sink_switches]))
y_taps = -row_height(taps_row, tap_bottom, tap_upper)
tie_strip("vss", x_right - 0.5, x_strip_end, y_taps - 0.78)
_, _, y_sink_taps = draw_row("vss", taps_row, x_right, y_taps, tap_bottom, tap_upper, "vss")
y_bottom = y_taps - 0.78 - 0.03

# Wiring. Metal3 verticals and Metal4 entries are checked against each other as they are drawn, and the
# Metal2 tracks once their ends are known.

verticals = []      # (net, x, y0, y1, width) on Metal3
entries = []        # (net, y, x0, x1) on Metal4
vias = []           # (x, y) of the vias onto columns


def vertical(net, x, y0, y1, width=WIRE):
    """Metal3 from y0 to y1, which the caller takes 0.3 um past the vias at the ends."""
    y0, y1 = min(y0, y1), max(y0, y1)
    for other, xo, a, b, wo in verticals:
        if other != net and abs(xo - x) < (width + wo) / 2 + 0.25 and a < y1 + 0.25 and y0 < b + 0.25:
            fail("Metal3 of %s at x %.2f meets %s" % (net, x, other))
    verticals.append((net, x, y0, y1, width))
    box("Metal3", x - width / 2, y0, x + width / 2, y1)


def strap(net, x, y0, y1):
    """Metal3 between two tracks, on Via2 at both."""
    vertical(net, x, min(y0, y1) - 0.3, max(y0, y1) + 0.3)
    via("Via2", x, y0)
    via("Via2", x, y1)


def metal4(net, y, x0, x1):
    """Metal4 at height y from x0 to x1, on Via3 at both ends."""
    x0, x1 = min(x0, x1), max(x0, x1)
    for other, yo, a, b in entries:
        if other != net and abs(yo - y) < WIRE + 0.25 and a < x1 + 0.5 and x0 < b + 0.5:
            fail("Metal4 of %s at y %.2f meets %s" % (net, y, other))
    entries.append((net, y, x0, x1))
    box("Metal4", x0 - 0.2, y - WIRE / 2, x1 + 0.2, y + WIRE / 2)
    via("Via3", x0, y)
    via("Via3", x1, y)


def entry(net, x, y):
    """Metal4 from the channel column of net to x at height y, on Via3 at both ends."""
    metal4(net, y, column[net], x)
    reached[net].append(y)


def column_via(x, y):
    """A Via2 onto a column, once where tracks of one net overlap."""
    if not any(abs(xo - x) < 1e-6 and abs(yo - y) < 0.45 for xo, yo in vias):
        vias.append((x, y))
        via("Via2", x, y)


def lane(net, y_low, y_high):
    """The track of net in the lanes between two heights."""
    found = [t for t in tracks[len(array_tracks):] if t["net"] == net and y_low < t["y"] < y_high]
    if len(found) != 1:
        fail("%d tracks of %s between %.2f and %.2f" % (len(found), net, y_low, y_high))
    return found[0]


right_tracks = tracks[len(array_tracks):]

# channel: the array's tracks run right to their columns, the right part's tie straps left to the vss
# column beside them, and the bias branch's gate tracks enter on Metal4 past the tap column
reached = {net: [] for net in column}
for t in array_tracks:
    t["x1"] = column[t["net"]]
    column_via(t["x1"], t["y"])
    reached[t["net"]].append(t["y"])
for t in right_tracks:
    if t["net"] == "vss":
        t["x0"] = column["vss"]
        column_via(t["x0"], t["y"])
        reached["vss"].append(t["y"])
    elif t["net"] in ("vgs", "vcn") and y_cascodes_top < t["y"] < y_bias_top:
        t["x0"] = x_right + 0.3
        via_stack(t["x0"], t["y"], 2, 4)
        entry(t["net"], t["x0"], t["y"])

# vcn reaches the feed cascode on Metal4 under the sink cascodes, and the switches through a strap beside them
y_vcn_switches = lane("vcn", y_bottom, 0.0)["y"]
reach("vcn", y_vcn_switches, x_vcn_strap)
vertical("vcn", x_vcn_strap, y_vcn_switches - 0.3, vcn_feed["y"] + 0.3)
via("Via2", x_vcn_strap, y_vcn_switches)
via_stack(x_vcn_strap, vcn_feed["y"], 2, 4)
entry("vcn", x_vcn_strap, vcn_feed["y"])

# sink cascodes: each source drops over its own cascode to a Metal4 entry of its own height and on to its
# tap cascode, each drain to the bottom edge
for k, code in enumerate("0123F"):
    net = SINK_NETS[code]
    t = lane(net, y_sink_cascodes, y_cascodes_top)
    y_entry = y_sink_cascodes + 0.8 + 0.8 * k
    y_low = y_entry
    if code != "F":
        y_low = lane(net, y_bottom, 0.0)["y"]
        via("Via2", t["x0"], y_low)
    vertical(net, t["x0"], y_low - 0.3, t["y"] + 0.3)
    via("Via2", t["x0"], t["y"])
    entry(net, t["x0"], y_entry)
for k in range(4):
    t = lane("isnk%d" % k, 0.0, y_cascodes_top)
    x = t["x0"] + 2 * 2.38
    vertical(t["net"], x, y_bottom, t["y"] + 0.3)
    via("Via2", x, t["y"])

# output cascode gates: from each switch on Metal4 in its tap cascode's lane, then up past the tap cascode
for k in range(4):
    net = "gc_isnk%d" % k
    pad = lane(net, y_bottom, 0.0)
    pad["x1"] = pad["x0"] + 0.3
    x_rise = x_right + (span(sink_cascodes[:1]) + 0.5) * k + 10.5
    via_stack(pad["x0"], pad["y"], 2, 4)
    verticals.append((net, pad["x0"], pad["y"] - 0.15, pad["y"] + 0.15, 0.5))
    metal4(net, pad["y"], x_rise, pad["x0"])
    vertical(net, x_rise, pad["y"] - 0.3, vcn_feed["y"] + 0.3)
    via("Via2", x_rise, vcn_feed["y"])

# the tap bus: the sinks' lane into its column, up the channel and beyond the vdd strip over the pMOS rows,
# then one short strap down to the sources' tap lane
t = lane("tap", y_bottom, 0.0)
t["x0"] = column["tap"]
column_via(t["x0"], t["y"])
reached["tap"].append(t["y"])
source_taps = lane("tap", y_cascode, y_wells_top)
y_tap_top = y_wells_top + 0.4
track("tap", y_tap_top, column["tap"], source_taps["x0"])
column_via(column["tap"], y_tap_top)
reached["tap"].append(y_tap_top)
strap("tap", source_taps["x0"], source_taps["y"], y_tap_top)

# spine
spine = {"pgate": x_pgate, "vdd": x_vdd, "vcp": x_vcp, "pdb": x_pdb}
spine_reach = {net: [] for net in spine}
for t in right_tracks:
    if t["net"] in spine:
        t["x1"] = spine[t["net"]]
        column_via(t["x1"], t["y"])
        spine_reach[t["net"]].append(t["y"])

# source drains on Metal4 into the channel, and each pMOS cascode's source down to its track in the pMOS row
for net in ("isrc0", "isrc1"):
    t = next(t for t in tracks if t["net"] == net)
    via_stack(t["x0"], t["y"], 2, 4)
    entry(net, t["x0"], t["y"])
for net, alias in (("src0_mid", "src0_mid"), ("pdiode_mid", "pdiode_mid"), ("src1_mid", "src1_mid"),
                   ("src1_mid", SRC1_TAP_MID)):
    upper = lane(alias, y_cascode, y_wells_top)
    lower = lane(net, y_pmos, y_cascode)
    reach(net, lower["y"], upper["x0"])
    strap(net, upper["x0"], lower["y"], upper["y"])

# Capacitors: cap_cmim with the bottom plate (Metal5) on vdd through stacks onto an ntap strap below, the
# top plate reaching its net through a TopMetal1 tab below the plate, and a vdd shield on TopMetal2 over
# both. The shield steps onto vdd through a TopMetal1 island on a tongue of the bottom plate, left of it.


def capacitor(x, y, w, l, x_tab, y_strap, x_straps):
    pcell("cmim", x, y, w=um(w), l=um(l))
    x_island, y_island = x - 2.8, y + l / 2
    box("Metal5", x_island - 1.2, y_island - 1.5, x, y_island + 1.5)
    box("TopMetal1", x_island - 1.0, y_island - 1.0, x_island + 1.0, y_island + 1.0)
    box("TopVia1", x_island - 0.21, y_island - 0.21, x_island + 0.21, y_island + 0.21)
    box("TopVia2", x_island - 0.45, y_island - 0.45, x_island + 0.45, y_island + 0.45)
    box("TopMetal2", x_island - 1.0, y, x + w, y + l)

    # top plate: the tab's Metal5 keeps 0.6 um from the bottom plate
    y_tab = y - 1.6
    box("Metal5", x_tab - 0.31, y_tab - 0.31, x_tab + 0.31, y_tab + 0.31)
    box("TopVia1", x_tab - 0.21, y_tab - 0.21, x_tab + 0.21, y_tab + 0.21)
    box("TopMetal1", x_tab - 1.0, y_tab - 0.7, x_tab + 1.0, y + 1.5)
    box("TopMetal2", x_tab - 1.0, y_tab - 0.7, x_tab + 1.0, y + 1.5)
    via_stack(x_tab, y_tab, 3, 5)

    for x_strap in x_straps:
        via_stack(x_strap, y_strap, 2, 5)
    return y_tab


# the sources' filter capacitor over the pMOS rows, its tab over the pMOS row onto the sgate track, and
# the vcp capacitor over the weak diode, its tab onto the diode's drain track. The TopMetal2 shields stay
# under 30 um in height, where the kit would ask for slits.
y_top_edge = y_array_top + 0.03
y_strap = y_wells_top - 0.5

x_tab = x_centre + 10.0
y_tab = capacitor(x_filter_mim, y_top_edge - 0.8 - MIM_FILTER[1], *MIM_FILTER, x_tab, y_strap, filter_straps)
t = next(t for t in tracks if t["net"] == "sgate")
vertical("sgate", x_tab, t["y"] - 0.3, y_tab + 0.3)
via("Via2", x_tab, t["y"])

y_tab = capacitor(x_load - 2.0, y_top_edge - 0.7 - MIM_VCP[1], *MIM_VCP, x_vcp_tab, y_strap, vcp_straps)
t = next(t for t in tracks if t["net"] == "vcp" and t["y"] > y_cascode)
box("Metal3", x_vcp_tab - WIRE / 2, min(t["y"], y_tab) - 0.15, x_vcp_tab + WIRE / 2, max(t["y"], y_tab) + 0.15)
via("Via2", x_vcp_tab, t["y"])
for x in filter_straps + vcp_straps:
    verticals.append(("vdd", x, y_strap - 0.15, y_strap + 0.15, 0.5))
verticals.append(("vcp", x_vcp_tab, min(t["y"], y_tab) - 0.15, max(t["y"], y_tab) + 0.15, WIRE))

# tap-bit columns of the gate switches, from their lanes straight up to the top edge
source_segments = {}
for net in ("tk_isrc0", "tkb_isrc0", "tk_isrc1", "tkb_isrc1"):
    t = lane(net, y_cascode, y_wells_top)
    source_segments[net] = (t["x0"], t["x1"])
source_ports = pick_columns(source_segments, mim_keep_out, x_pmos, x_centre)
if not source_ports:
    fail("no place for the sources' tap-bit columns")
for net, x in sorted(sink_ports.items()) + sorted(source_ports.items()):
    t = lane(net, y_bottom, y_wells_top)
    vertical(net, x, t["y"] - 0.3, y_top_edge)
    via("Via2", x, t["y"])

# columns: the ports that the top cell extends reach the top or the bottom edge
for net, x in column.items():
    y0 = y_bottom if net.startswith("isrc") or net == "tap" else min(reached[net]) - 0.3
    y1 = y_top_edge if net in ("vgs", "vcn", "vss") else max(reached[net]) + 0.3
    vertical(net, x, y0, y1, 1.0 if net == "vss" else WIRE)
for net, x in spine.items():
    y1 = y_top_edge if net in ("vdd", "pdb") else max(spine_reach[net]) + 0.3
    vertical(net, x, min(spine_reach[net]) - 0.3, y1, 1.0 if net == "vdd" else WIRE)

for i, a in enumerate(tracks):
    for b in tracks[i + 1:]:
        if a["net"] != b["net"] and abs(a["y"] - b["y"]) < (a["width"] + b["width"]) / 2 + 0.21 \
                and a["x0"] < b["x1"] + 0.61 and b["x0"] < a["x1"] + 0.61:
            fail("Metal2 tracks of %s and %s meet at y %.2f" % (a["net"], b["net"], a["y"]))
for t in tracks:
    box("Metal2", t["x0"] - 0.2, t["y"] - t["width"] / 2, t["x1"] + 0.2, t["y"] + t["width"] / 2)

# port and probe labels, on the longest Metal3 of each net or else on its track
TAP_BITS = ["%s_%s" % (kind, output) for kind in ("tk", "tkb")
            for output in ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")]
PORTS = "vdd vss pdb vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap".split() + TAP_BITS
PROBES = ("sink0_mid sink1_mid sink2_mid sink3_mid feed_mid pgate sgate pdiode_mid src0_mid src1_mid bias_mid "
          "vcp").split() + ["%s_%s" % (kind, output) for kind in ("gc", "gt")
                           for output in ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")]
for net in PORTS + PROBES:
    runs = [v for v in verticals if v[0] == net and v[4] == (1.0 if net in ("vdd", "vss") else WIRE)]
    if runs:
        _, x, y0, y1, _ = max(runs, key=lambda v: v[3] - v[2])
        label("Metal3.text", net, x, y0 + 0.2 if net.startswith("is") or net == "tap" else y1 - 0.2)
    else:
        t = next(t for t in tracks if t["net"] == net)
        label("Metal2.text", net, t["x0"], t["y"])

write(GDS)
