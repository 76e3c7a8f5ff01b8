#!/usr/bin/env python3
"""Own measurement of LU.b and the wide-line space rules on a GDS (the kit's DRC stays the verdict)."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# GDS layers, as in sg13g2.lyp and the kit's layers_def.drc
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_RULE = 20.0

# rule, layer, width and run that a line must exceed, space (um)
WIDE_CLASSES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    WIDE_CLASSES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60)]
WIDE_CLASSES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# Spaces are searched up to the rule plus this much. A class with no wide line, or none with a
# neighbour inside that window, is given the margin WINDOW (the search window less the rule).
WINDOW = 1.0

# The tie is grown by a polygon inscribed in the circle, so corner distances read up to 0.008 % high.
DISK_POINTS = 256


class RuleError(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == Path(path).stem]
        if len(named) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops)}), none named "
                            f"{Path(path).stem}")
        tops = named
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"top cell {top.name} of {path} has no shapes")
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_POINTS)])


def tie_distance(layout, top, log):
    """Largest distance from any point of N+ Activ in PWell to the nearest pSD tie in PWell (um)."""
    dbu = layout.dbu
    get = lambda spec: region(layout, top, spec)

    # derivations of the kit's deck
    activ = get(ACTIV)
    digisub = get(DIGISUB)
    outside_pwell = get(NWELL) + get(PWELL_BLOCK) + (digisub - digisub.sized(-1))
    nplus = (activ - (get(PSD) + get(NSD_BLOCK))) - outside_pwell
    ptap = (activ & get(PSD)) - outside_pwell

    if nplus.is_empty():
        log("LU.b: no N+ Activ outside a well, distance taken as 0")
        return 0.0
    if ptap.is_empty():
        raise RuleError(f"N+ Activ outside a well at {place(nplus.bbox(), dbu)} but no substrate tie in the layout")

    def uncovered(radius):
        return nplus - ptap.minkowski_sum(disk(radius))

    # The kit's deck passes an N+ area once any part of it is near a tie. We bisect for the radius
    # that covers every part, as the rule is worded, so a long strip reads its far end.
    low, high = 0, round(TIE_RULE / dbu)
    limit = 2 * max(top.bbox().width(), top.bbox().height()) + high
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
        if high > limit:
            raise RuleError("the tie distance does not converge inside the layout")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    worst = high * dbu
    remnant = uncovered(low)
    where = place(next(remnant.each()).bbox(), dbu) if not remnant.is_empty() else place(nplus.bbox(), dbu)
    log(f"LU.b: worst N+ to substrate tie {worst:.3f} um (rule {TIE_RULE:.2f} um) at {where}")
    return worst


def tagged(lines):
    """The merged polygons, each with its own number as a property."""
    result = db.Region()
    for number, polygon in enumerate(lines.merged().each()):
        result.insert(db.PolygonWithProperties(polygon, {"line": number}))
    return result


def wide_margins(layout, top, log):
    """Worst space less the rule of its class, over every class (um)."""
    dbu = layout.dbu
    worst = None
    for rule, layer, width, run, space in WIDE_CLASSES:
        metal = region(layout, top, METALS[layer])
        lines = metal - region(layout, top, IND) if layer == "TopMetal2" else metal

        # open by the width, as the kit does, so only lines wider than it are left
        half = round(width / 2 / dbu)
        wide = tagged(lines).sized(-half).sized(half)
        label = f"{rule} {layer}: space {space:.2f} um beside a line wider than {width:g} um over a run above {run:g} um"
        if wide.is_empty():
            margin = WINDOW
            log(f"{label}: no wide line, margin taken as {margin:.3f} um (search window less the rule)")
        else:
            reach = round((space + WINDOW) / dbu)
            projection = round(run / dbu) + 1
            pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, projection, None)

            # A wide line is in both inputs above, and its own copy among the wide lines shields it from every
            # other wide line. So the wide lines are also checked against each other, one polygon against another,
            # which leaves a notch inside one polygon out.
            pairs += wide.space_check(reach, False, db.Region.Euclidian, None, projection, None, True,
                                      db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                      db.Region.DifferentPropertiesConstraint)
            if pairs.is_empty():
                margin = WINDOW
                log(f"{label}: no neighbour within {space + WINDOW:.2f} um, margin taken as {margin:.3f} um "
                    "(search window less the rule)")
            else:
                pair = min(pairs.each(), key=lambda p: p.distance())
                margin = pair.distance() * dbu - space
                log(f"{label}: worst space {pair.distance() * dbu:.3f} um, margin {margin:.3f} um at "
                    f"{place(pair.bbox(), dbu)}")
        if worst is None or margin < worst[0]:
            worst = (margin, rule, layer)

    log(f"wide lines: worst margin {worst[0]:.3f} um, {worst[1]} on {worst[2]}")
    return worst[0]


def check_netlist(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read netlist {path}: {error}")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(top.name)}\s", text):
        raise RuleError(f"netlist {path} has no subcircuit {top.name}, the top cell of the GDS")


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-line space, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="netlist that must hold the GDS's top cell as a subcircuit")
    args = parser.parse_args(argv[1:])

    lines = []

    def log(text):
        lines.append(text)
        print(text, file=sys.stderr)

    try:
        layout, top = load(args.gds)
        log(f"{args.gds}: top cell {top.name}")
        if args.netlist:
            check_netlist(args.netlist, top)
        tie = tie_distance(layout, top, log)
        margin = wide_margins(layout, top, log)
    except RuleError as error:
        log(f"rules.py: {error}")
        return 1
    finally:
        if os.environ.get("SIGNOFF_DIR"):
            Path(os.environ["SIGNOFF_DIR"], "rules.log").write_text("\n".join(lines) + "\n")

    print(f"tie_distance_um = {tie:.3f}")
    print(f"wide_margin_um = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
