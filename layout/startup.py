# startup drawn from the SG13G2 PCells, written to build/layout/startup.gds
import os
import sys

# klayout -r runs this file as a script, so the shared helpers are found beside it
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import (  # noqa: E402
    box, label, um, pcell, via1, via, unit, fingers, gap, row_pins, span, zone_nets, track_nets, supply_stubs,
    implants, draw_columns, TRACK, WIRE, STUB, start, write)

GDS = "build/layout/startup.gds"

layout, top = start("startup", "startup.py")


tracks = []     # (net, y, x0, x1, entry), entry is the stack's own edge where the track leaves on Metal4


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
            supply_stubs(pins, supply, below, y, y_tie)
            implants(boxes, y_dev)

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

draw_columns(column, reach, set(PORTS) | set(PROBES))

for net in PROBES:
    if net not in column:
        y, x0 = next((y, x0) for n, y, x0, x1, entry in tracks if n == net)
        label("Metal2.text", net, x0, y)

write(GDS)
