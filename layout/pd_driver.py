# pd_driver drawn from the SG13G2 PCells, written to build/layout/pd_driver.gds
import os
import sys

# klayout -r runs this file as a script, so the shared helpers are found beside it
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import box, label, um, pcell, via1, via, WIRE, start, write  # noqa: E402

GDS = "build/layout/pd_driver.gds"

layout, top = start("pd_driver", "pd_driver.py")

# pins left to right, each with its first stage's output, its own sense and its inverse
PINS = [("pd", "pdx", "pdi", "pdb")] + [("trim%d" % k, "t%dx" % k, "t%d" % k, "t%db" % k) for k in range(4, -1, -1)]

# Every inverter is an nMOS of 0.5u/0.45u under a pMOS of 1u/0.45u, with one gate column through both.
W_N, W_P, L = 0.5, 1.0, 0.45
PITCH = 1.73                    # device width 1.13 and the pMOS Activ gap 0.6
X0 = 3.0                        # room for the vss and vdd columns
GATE = 0.34 + L / 2             # gate centre, from a device's origin
DRAIN = 0.98                    # drain strip centre
SOURCE = (0.07, 0.23)

# rows, from the substrate tie up
Y_PTAP, PTAP = 0.0, 0.78
Y_N = 2.1                       # top of the nMOS Activ, 0.3 um of tie clearance to the thick oxide
Y_P = Y_N + 1.3                 # bottom of the pMOS Activ, nWell edge 0.68 um from the nMOS (NW.d1)
Y_NTAP, NTAP = 5.3, 1.0         # 0.28 um of tie clearance to the thick oxide
Y_GATE = Y_N + 0.3              # gate contacts and the Metal1 from the previous drain
Y_OUT = Y_N + 0.8               # output vias on the drain strip, clear of the gate pad

inverters = [(net_in, net_out) for pin, first, sense, inverse in PINS
             for net_in, net_out in ((pin, first), (first, sense), (sense, inverse))]
right = X0 + (len(inverters) - 1) * PITCH + 1.13

# devices and their rails
for i in range(len(inverters)):
    x = X0 + i * PITCH
    pcell("nmosHV", x, Y_N - W_N, w=um(W_N), l=um(L), ng="1")
    pcell("pmosHV", x, Y_P, w=um(W_P), l=um(L), ng="1")
    box("Metal1", x + SOURCE[0], Y_PTAP + 0.5, x + SOURCE[1], Y_N - W_N)
    box("Metal1", x + SOURCE[0], Y_P + W_P, x + SOURCE[1], Y_NTAP + 0.5)

    # gate column with its contact, drain strip between the rows
    box("GatPoly", x + GATE - L / 2, Y_N, x + GATE + L / 2, Y_P)
    box("Cont", x + GATE - 0.08, Y_GATE - 0.08, x + GATE + 0.08, Y_GATE + 0.08)
    box("Metal1", x + GATE - 0.14, Y_GATE - 0.17, x + GATE + 0.14, Y_GATE + 0.17)
    box("Metal1", x + DRAIN - 0.08, Y_N, x + DRAIN + 0.08, Y_P)

    # each later stage's gate from the drain before it
    if i % 3:
        box("Metal1", x - PITCH + DRAIN, Y_GATE - 0.1, x + GATE, Y_GATE + 0.1)

box("ThickGateOx", X0 - 0.62, Y_N - W_N - 0.52, right + 0.62, Y_P + W_P + 0.62)
box("pSD", X0 - 0.18, Y_P - 0.4, right + 0.18, Y_P + W_P + 0.4)

# ties across the whole cell, the nWell over the pMOS row and its tie
strip = right + 0.5
pcell("ptap1", 0.0, Y_PTAP, w=um(strip), l=um(PTAP))
pcell("ntap1", 0.0, Y_NTAP, w=um(strip), l=um(NTAP))
box("NWell", -0.24, Y_P - 0.62, strip + 0.24, Y_NTAP + NTAP + 0.24)


def stack(x, y):
    """Via1 and Via2 at one place, on a Metal2 pad long enough for its minimum area."""
    via1(x, y)
    via("Via2", x, y)
    box("Metal2", x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)


# Metal3 columns: the pins to the bottom edge, the lines and the supplies to the top
edge = top.dbbox()
for i, (net_in, net_out) in enumerate(inverters):
    x = X0 + i * PITCH
    if i % 3 == 0:
        stack(x + GATE, Y_GATE)
        box("Metal3", x + GATE - WIRE / 2, edge.bottom, x + GATE + WIRE / 2, Y_GATE + 0.3)
        label("Metal3.text", net_in, x + GATE, edge.bottom + 0.2)
    else:
        stack(x + DRAIN, Y_OUT)
        box("Metal3", x + DRAIN - WIRE / 2, Y_OUT - 0.3, x + DRAIN + WIRE / 2, edge.top)
        label("Metal3.text", net_out, x + DRAIN, edge.top - 0.2)

for net, x, y, y_bottom in (("vss", 0.7, Y_PTAP + PTAP / 2, edge.bottom), ("vdd", 2.2, Y_NTAP + NTAP / 2, Y_NTAP)):
    for dx in (-0.25, 0.25):
        for dy in (-0.21, 0.21):
            via1(x + dx, y + dy)
            via("Via2", x + dx, y + dy)
    box("Metal2", x - 0.5, y - 0.35, x + 0.5, y + 0.35)
    box("Metal3", x - 0.5, y_bottom, x + 0.5, edge.top)
    label("Metal3.text", net, x, edge.top - 0.2)

write(GDS)
