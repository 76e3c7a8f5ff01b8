# dorbias, the whole macro from the drawn leaves, written to build/layout/dorbias.gds
import os
import sys

# klayout -r runs this file as a script, so the shared helpers are found beside it
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import pcells  # noqa: E402
from pcells import box, label, via, fail, start, write, WIRE  # noqa: E402

GDS = "build/layout/dorbias.gds"

layout, top = start("dorbias", "dorbias.py")
pcells.LAYERS.update({"Via4": (66, 0), "Metal5": (67, 0), "Metal3.pin": (30, 2), "Metal5.pin": (67, 2)})

METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
SPACE3 = 0.21       # Metal3 space
GAP = 0.3           # space between band tracks, above the 0.24 um beside a wide line
RAIL = 1.0          # supply track width in the bands
STRAP = 4.0         # Metal5 supply strap width
CLEAR = 1.0         # space from a leaf's edge to the nearest band track
PIN = 1.0           # length of a signal pin shape at the macro's edge


class Leaf:
    """A drawn leaf copied into the macro, with its port columns read from its own GDS."""

    def __init__(self, name):
        path = "build/layout/%s.gds" % name
        if not os.path.exists(path):
            fail("%s is missing, the leaves are drawn first" % path)
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            fail("%s has no cell %s" % (path, name))
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(cell)
        self.dbu = source.dbu
        self.box = cell.dbbox()

        # each port column: the merged Metal3 shape under its label
        self.metal = db.Region(cell.begin_shapes_rec(source.layer(*METAL3))).merged()
        self.columns = {}
        for text in cell.shapes(source.layer(*METAL3_TEXT)).each():
            point = text.text.trans.disp
            hit = [poly for poly in self.metal.each() if poly.bbox().contains(point)]
            if len(hit) != 1:
                fail("label %s of %s is on no single Metal3 shape" % (text.text.string, name))
            self.columns.setdefault(text.text.string, []).append(hit[0])


class Placed:
    """One instance of a leaf in the macro."""

    def __init__(self, leaf, x, y, mirror=False):
        self.leaf = leaf
        self.trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(leaf.cell.cell_index(), self.trans))
        self.outline = self.trans * leaf.box

    def stub(self, port, side):
        """The port's column carried in Metal3 straight to the leaf's top or bottom edge. Returns the end at the
        edge as (x, width, y). Fails if the extension passes near other Metal3 of the leaf."""
        leaf = self.leaf
        if len(leaf.columns.get(port, [])) != 1:
            fail("%s has %d columns labelled %s" % (leaf.name, len(leaf.columns.get(port, [])), port))
        poly = leaf.columns[port][0]
        column = poly.bbox().to_dtype(leaf.dbu)
        edge = leaf.box.top if side == "top" else leaf.box.bottom
        if side == "top":
            reach = db.DBox(column.left, column.top, column.right, edge)
        else:
            reach = db.DBox(column.left, edge, column.right, column.bottom)
        if reach.height() > 0:
            grown = db.Region(reach.to_itype(leaf.dbu)).sized(round(SPACE3 / leaf.dbu) - 1)
            near = grown & (leaf.metal - db.Region(poly))
            if not near.is_empty():
                fail("%s: column %s cannot leave by the %s edge, Metal3 in the way at %s" %
                     (leaf.name, port, side, near.bbox().to_dtype(leaf.dbu)))
            placed = self.trans * reach
            box("Metal3", placed.left, placed.bottom, placed.right, placed.top)
        end = self.trans * db.DPoint(column.center().x, edge)
        return end.x, column.width(), end.y


def levels(y, order):
    """Tracks stacked upwards from y as (net, centre, width), and the top of the stack."""
    tracks, level = [], y
    for net in order:
        width = RAIL if net in ("vdd", "vss") else WIRE
        tracks.append((net, level + width / 2, width))
        level += width + GAP
    return tracks, level - GAP


def band(y, order, stubs, x0, x1):
    """Horizontal Metal2 tracks stacked upwards from y in the given order, joined by Via2 to the vertical Metal3
    stubs that reach them from the leaves above and below. A supply track runs from x0 to x1 and takes a via
    from every stub of its net; a signal track spans its own stubs. Returns the tracks as (net, y, width)."""
    tracks = levels(y, order)[0]
    drawn = []
    for net, x, width, y_end in stubs:
        ys = [y_track for n, y_track, w in tracks if n == net]
        if not ys:
            fail("net %s has no track in the band at %.2f" % (net, y))
        if min(ys) < y_end < max(ys):
            fail("a stub of %s ends inside the band" % net)
        if y_end > max(ys):
            y_low, y_high = min(ys) - 0.3, y_end
        else:
            y_low, y_high = y_end, max(ys) + 0.3
        for other, x_other, w_other, low, high in drawn:
            if other != net and abs(x_other - x) < (w_other + width) / 2 + SPACE3 \
                    and low < y_high + SPACE3 and y_low < high + SPACE3:
                fail("stubs of %s and %s collide at x %.2f" % (net, other, x))
        drawn.append((net, x, width, y_low, y_high))
        box("Metal3", x - width / 2, y_low, x + width / 2, y_high)
        count = max(1, int(width / 0.5))
        for y_track in ys:
            for k in range(count):
                via("Via2", x + 0.5 * (k - (count - 1) / 2), y_track)

    for net, y_track, width in tracks:
        if net in ("vdd", "vss"):
            left, right = x0, x1
        else:
            xs = [x for n, x, w, y_end in stubs if n == net]
            left, right = min(xs) - 0.35, max(xs) + 0.35
        box("Metal2", left, y_track - width / 2, right, y_track + width / 2)
    return tracks


def band_height(order):
    return levels(0.0, order)[1]


def strap(net, y0, y1, x0, x1, tracks, keep_out):
    """A Metal5 supply strap for the chip's grid over the band's tracks of its net, joined to each of them by
    via stacks every 20 um where no stub passes, with its pin shape and label."""
    box("Metal5", x0, y0, x1, y1)
    box("Metal5.pin", x0, y0, x1, y1)
    label("Metal5.pin", net, (x0 + x1) / 2, (y0 + y1) / 2)
    for name, y_track, width in tracks:
        if name != net or not y0 < y_track < y1:
            continue
        x = x0 + 2.0
        while x < x1 - 2.0:
            if all(abs(x - k) > 1.3 for k in keep_out):
                via("Via2", x, y_track)
                box("Metal3", x - 0.3, y_track - 0.3, x + 0.3, y_track + 0.3)
                via("Via3", x, y_track)
                box("Metal4", x - 0.3, y_track - 0.3, x + 0.3, y_track + 0.3)
                via("Via4", x, y_track)
            x += 20.0


# Leaves

core = Leaf("dorbias_core")
startup = Leaf("startup")
mirror = Leaf("out_mirror")
driver = Leaf("pd_driver")

# Nets of the leaves' ports that meet in the band, as cells/dorbias.spice wires them
STARTUP_PORTS = "vss vdd pdi pdb vgp vcp vcn vsn".split()
PTAT_NETS = dict(zip(STARTUP_PORTS, "vss vdd pdi pdb vgp_p vcp_p vcn xp".split()))
CTAT_NETS = dict(zip(STARTUP_PORTS, "vss vdd pdi pdb vgp_c vcp_c vcn xc".split()))
OUTPUTS = "isnk0 isnk1 isnk2 isnk3 isrc0 isrc1".split()
TAP_LINES = ["tk_" + out for out in OUTPUTS]
TAP_INVERSES = ["tkb_" + out for out in OUTPUTS]
DRIVER_NETS = {port: port for port in "vss vdd pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b".split()
               + TAP_LINES + TAP_INVERSES}
MIRROR_NETS = {port: port for port in "vss vdd pdb vgs vcn".split() + TAP_LINES + TAP_INVERSES}

# The band of tracks between the core and the leaves under it, listed upwards. Ground-side lines (xp, xc, vgs,
# vcn, and pdi and the tap lines, which sit at vss) lie between vss rails, and the loops' pMOS gate lines and
# cascode biases between vdd rails with pdb and the inverse tap lines, so no gate line runs beside a net of the
# other side. The trim lines are static and go last, beside the core, so that the core's trim columns cross no
# other track.
BAND = ("vss xp xc vgs vcn pdi".split() + TAP_LINES + "vss vdd".split() + TAP_INVERSES
        + "pdb vgp_p vcp_p vgp_c vcp_c vdd t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b".split())

# Placement: the core on top, its channel of port columns in the middle, and under it from left to right the
# pin buffers, the PTAT start-up, the CTAT start-up (mirrored, so both start-ups face the channel) and the
# output mirror under the summing diode

placed_core = Placed(core, 0.0, 0.0)
x_channel = [func(poly.bbox().left if func is min else poly.bbox().right for polys in core.columns.values()
                  for poly in polys) * core.dbu for func in (min, max)]

y_band = core.box.bottom - CLEAR - band_height(BAND)
y_leaves = y_band - CLEAR
placed_ptat = Placed(startup, x_channel[0] - 2.0 - startup.box.right, y_leaves - startup.box.top)
placed_ctat = Placed(startup, x_channel[1] + 2.0 + startup.box.right, y_leaves - startup.box.top, mirror=True)
placed_driver = Placed(driver, placed_ptat.outline.left - 3.0 - driver.box.right, y_leaves - driver.box.top)
placed_mirror = Placed(mirror, placed_ctat.outline.right + 3.0 - mirror.box.left, y_leaves - mirror.box.top)

leaves = [placed_core, placed_ptat, placed_ctat, placed_driver, placed_mirror]
x_left = min(p.outline.left for p in leaves) - 1.0
x_right = max(p.outline.right for p in leaves) + 1.0
y_bottom = min(p.outline.bottom for p in leaves) - 1.0 - PIN
y_top = max(p.outline.top for p in leaves)

# The band: the core's columns down, the other leaves' up

stubs = []
for net in sorted(set(BAND) - set(TAP_LINES + TAP_INVERSES)):
    stubs.append((net,) + placed_core.stub(net, "bottom"))
for placed, nets in ((placed_ptat, PTAT_NETS), (placed_ctat, CTAT_NETS), (placed_driver, DRIVER_NETS),
                     (placed_mirror, MIRROR_NETS)):
    for port, net in nets.items():
        stubs.append((net,) + placed.stub(port, "top"))
tracks = band(y_band, BAND, stubs, x_left, x_right)
crossings = [x for net, x, width, y in stubs]

# Supply straps on Metal5 across the macro for the chip's grid, vss over the lowest rail and vdd over the
# highest

rails = {net: [y for name, y, width in tracks if name == net] for net in ("vss", "vdd")}
strap("vss", min(rails["vss"]) - RAIL / 2, min(rails["vss"]) - RAIL / 2 + STRAP, x_left, x_right, tracks, crossings)
strap("vdd", max(rails["vdd"]) + RAIL / 2 - STRAP, max(rails["vdd"]) + RAIL / 2, x_left, x_right, tracks, crossings)

# Signal pins: Metal3 from the leaves' bottom columns to the macro's bottom edge, a pin shape at the end

TAP_BITS = ["tap_" + out for out in OUTPUTS]
for placed, ports in ((placed_driver, "pd trim4 trim3 trim2 trim1 trim0".split() + TAP_BITS),
                      (placed_mirror, OUTPUTS + ["tap"])):
    for port in ports:
        x, width, y = placed.stub(port, "bottom")
        box("Metal3", x - width / 2, y_bottom, x + width / 2, y)
        box("Metal3.pin", x - width / 2, y_bottom, x + width / 2, y_bottom + PIN)
        label("Metal3.pin", port, x, y_bottom + PIN / 2)

# origin at the macro's lower left corner
top.transform(db.DTrans(db.DVector(-x_left, -y_bottom)))

write(GDS)
print("dorbias: %.0f um2" % ((x_right - x_left) * (y_top - y_bottom)))
