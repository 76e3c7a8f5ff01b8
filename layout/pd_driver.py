# pd_driver drawn from the SG13G2 PCells, written to build/layout/pd_driver.gds
import os
import sys

# klayout -r runs this file as a script, so the shared helpers are found beside it
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import box, label, um, pcell, via1, via, WIRE, STUB, start, write  # noqa: E402

GDS = "build/layout/pd_driver.gds"

layout, top = start("pd_driver", "pd_driver.py")

# pins left to right, each with its first stage's output, its own sense and its inverse
TRIMS = [("trim%d" % k, "t%dx" % k, "t%d" % k, "t%db" % k) for k in range(4, -1, -1)]
OUTPUTS = ["isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1"]
TAPS = [("tap_" + out, "tk_%sx" % out, "tk_" + out, "tkb_" + out) for out in OUTPUTS]

# Each tap chain follows a pd or trim chain, so that the long pull-downs under the row reach their pins
# with short jogs.
PINS = [("pd", "pdx", "pdi", "pdb")]
for trim, tap in zip(TRIMS + [None], TAPS):
    PINS += [tap] + ([trim] if trim else [])

# Every inverter is an nMOS of 0.5u/0.45u under a pMOS of 1u/0.45u, with one gate column through both.
W_N, W_P, L = 0.5, 1.0, 0.45
PITCH = 1.73                    # device width 1.13 and the pMOS Activ gap 0.6
X0 = 3.0                        # room for the vss and vdd columns
X_VSS, X_VDD = 0.7, 2.2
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

# pull-downs under the substrate tie, 0.5u/10u with the gate on vdd
W_PULL, L_PULL = 0.5, 10.0
X_PULL = 1.4                        # first source stub clear of the vss vias
PULL_PITCH = L_PULL + 0.68 + 0.5    # device width and the nMOS Activ gap
Y_PULL = Y_PTAP - 0.82 - W_PULL     # bottom of their Activ, the tie's clearance to the thick oxide mirrored
Y_PULL_GATE = Y_PULL - 0.38         # gate contact under the Activ
Y_VDD = Y_PULL_GATE - 0.29          # vdd rail centre, joining the gate pads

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


def stack(x, y):
    """Via1 and Via2 at one place, on a Metal2 pad long enough for its minimum area."""
    via1(x, y)
    via("Via2", x, y)
    box("Metal2", x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)


# pull-downs: source up to the tie, gate down to the vdd rail, drain along Metal2 to its pin's column
pins_at = {pin: X0 + 3 * k * PITCH + GATE for k, (pin, first, sense, inverse) in enumerate(PINS)}
for k, (pin, first, sense, inverse) in enumerate(TAPS):
    x = X_PULL + k * PULL_PITCH
    pcell("nmosHV", x, Y_PULL, w=um(W_PULL), l=um(L_PULL), ng="1")
    box("Metal1", x + SOURCE[0], Y_PULL + W_PULL, x + SOURCE[1], Y_PTAP + 0.3)

    xg = x + 0.34 + L_PULL / 2
    box("GatPoly", xg - L / 2, Y_PULL - 0.53, xg + L / 2, Y_PULL - 0.18)
    box("Cont", xg - 0.08, Y_PULL_GATE - 0.08, xg + 0.08, Y_PULL_GATE + 0.08)
    box("Metal1", xg - 0.14, Y_VDD, xg + 0.14, Y_PULL_GATE + 0.13)

    drain, y = x + 0.34 + L_PULL + 0.19, Y_PULL + W_PULL / 2
    via1(drain, y)
    via("Via2", pins_at[pin], y)
    box("Metal2", min(drain, pins_at[pin]) - 0.25, y - WIRE / 2, max(drain, pins_at[pin]) + 0.25, y + WIRE / 2)

pull_right = X_PULL + (len(TAPS) - 1) * PULL_PITCH + L_PULL + 0.68
box("ThickGateOx", X_PULL - 0.27, Y_PULL - 0.62, pull_right + 0.27, Y_PULL + W_PULL + 0.52)
box("Metal1", X_VDD - STUB / 2, Y_VDD - STUB / 2, pull_right - 0.34 - L_PULL / 2 + 0.14, Y_VDD + STUB / 2)
stack(X_VDD, Y_VDD)

# ties across the whole cell, the nWell over the pMOS row and its tie
strip = max(right, pull_right) + 0.5
pcell("ptap1", 0.0, Y_PTAP, w=um(strip), l=um(PTAP))
pcell("ntap1", 0.0, Y_NTAP, w=um(strip), l=um(NTAP))
box("NWell", -0.24, Y_P - 0.62, strip + 0.24, Y_NTAP + NTAP + 0.24)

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

for net, x, y in (("vss", X_VSS, Y_PTAP + PTAP / 2), ("vdd", X_VDD, Y_NTAP + NTAP / 2)):
    for dx in (-0.25, 0.25):
        for dy in (-0.21, 0.21):
            via1(x + dx, y + dy)
            via("Via2", x + dx, y + dy)
    box("Metal2", x - 0.5, y - 0.35, x + 0.5, y + 0.35)
    box("Metal3", x - 0.5, edge.bottom, x + 0.5, edge.top)
    label("Metal3.text", net, x, edge.top - 0.2)

write(GDS)
