"""Tests of the own LU.b and wide-line space measurement, on small layouts drawn here."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TOLERANCE = 0.002
DEFINED_PASS = 1.0


def draw(path, shapes, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options, env=None):
    return subprocess.run([sys.executable, str(RULES), str(path), *options], capture_output=True, text=True, env=env,
                          timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert set(found) == {"tie_distance_um", "wide_margin_um"}, result.stdout
    return {name: float(value) for name, value in found.items()}


def measure(tmp_path, shapes):
    return figures(run(draw(tmp_path / "case.gds", shapes)))


# devices

def nmos(x, y, width=2.0, length=1.0):
    return [("Activ", (x, y, x + width, y + length)), ("ThickGateOx", (x - 0.3, y - 0.3, x + width + 0.3, y + length + 0.3)),
            ("GatPoly", (x + width / 2 - 0.25, y - 0.2, x + width / 2 + 0.25, y + length + 0.2))]


def ptap(x, y, width=2.0, length=1.0):
    return [("Activ", (x, y, x + width, y + length)), ("pSD", (x - 0.1, y - 0.1, x + width + 0.1, y + length + 0.1)),
            ("Cont", (x + 0.2, y + 0.2, x + 0.36, y + 0.36))]


def in_nwell(x, y, p_plus, width=2.0, length=1.0):
    shapes = [("NWell", (x - 1, y - 1, x + width + 1, y + length + 1)), ("Activ", (x, y, x + width, y + length))]
    if p_plus:
        shapes.append(("pSD", (x - 0.1, y - 0.1, x + width + 0.1, y + length + 0.1)))
    return shapes


def pair(layer, x, y, wide, space, narrow=0.2, length=3.0, run=None):
    """A wide line and a neighbour at the given space beside it, over the given run."""
    run = length if run is None else run
    return [(layer, (x, y, x + wide, y + length + 2)),
            (layer, (x + wide + space, y + 1, x + wide + space + narrow, y + 1 + run))]


# LU.b

@pytest.mark.parametrize("gap", [19.0, 21.0])
def test_tie_distance_known(tmp_path, gap):
    # the far edge of the N+ area is gap from the nearer tie, and a second tie sits further out
    shapes = nmos(0, 0) + ptap(gap, 0) + ptap(gap + 15, 0)
    assert measure(tmp_path, shapes)["tie_distance_um"] == pytest.approx(gap, abs=TOLERANCE)


def test_tie_distance_every_part(tmp_path):
    # a 20 um strip ends 1 um from the tie, but its far end is 21 um away
    shapes = nmos(0, 0, width=20.0) + ptap(21, 0)
    assert measure(tmp_path, shapes)["tie_distance_um"] == pytest.approx(21.0, abs=TOLERANCE)


def test_tie_distance_is_euclidean(tmp_path):
    # corner (0, 0) of the N+ area to corner (12, 16) of the tie
    shapes = nmos(0, 0, width=1.0) + ptap(12, 16)
    assert measure(tmp_path, shapes)["tie_distance_um"] == pytest.approx(20.0, abs=TOLERANCE)


@pytest.mark.parametrize("first, second", [(19.0, 21.0), (21.0, 19.0)])
def test_tie_distance_worst_of_two(tmp_path, first, second):
    shapes = nmos(0, 0) + ptap(first, 0) + nmos(0, 200) + ptap(second, 200)
    assert measure(tmp_path, shapes)["tie_distance_um"] == pytest.approx(21.0, abs=TOLERANCE)


def test_tie_distance_ignores_wells(tmp_path):
    # an ntap far from the tie is no N+ area, and a pMOS beside the nMOS is no tie
    shapes = nmos(0, 0) + ptap(19, 0) + in_nwell(0, 60, p_plus=False) + in_nwell(-5, 0, p_plus=True)
    assert measure(tmp_path, shapes)["tie_distance_um"] == pytest.approx(19.0, abs=TOLERANCE)


def test_tie_distance_no_tie_fails(tmp_path):
    result = run(draw(tmp_path / "case.gds", nmos(0, 0)))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


# wide-line space

def test_metal1_violation(tmp_path):
    assert measure(tmp_path, pair("Metal1", 0, 0, 1.0, 0.20))["wide_margin_um"] == pytest.approx(-0.02, abs=TOLERANCE)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metal_n_violation(tmp_path, layer):
    assert measure(tmp_path, pair(layer, 0, 0, 0.5, 0.23))["wide_margin_um"] == pytest.approx(-0.01, abs=TOLERANCE)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_very_wide_violation(tmp_path, layer):
    shapes = pair(layer, 0, 0, 12.0, 0.40, narrow=0.5, length=15.0)
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(-0.20, abs=TOLERANCE)


def test_top_metal2_violation(tmp_path):
    shapes = pair("TopMetal2", 0, 0, 6.0, 4.0, narrow=2.0, length=60.0)
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(-1.0, abs=TOLERANCE)


def test_metal1_legal_space(tmp_path):
    assert measure(tmp_path, pair("Metal1", 0, 0, 1.0, 0.22))["wide_margin_um"] == pytest.approx(0.0, abs=TOLERANCE)


@pytest.mark.parametrize("shapes", [pair("Metal1", 0, 0, 0.30, 0.20), pair("Metal1", 0, 0, 1.0, 0.20, run=1.0),
                                    pair("Metal2", 0, 0, 0.39, 0.22), pair("TopMetal2", 0, 0, 6.0, 4.0, 2.0, 50.0)],
                         ids=["metal1_width_0.30", "metal1_run_1.0", "metal2_width_0.39", "top_metal2_run_50"])
def test_limits_are_exclusive(tmp_path, shapes):
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(DEFINED_PASS, abs=TOLERANCE)


def test_neighbour_in_the_same_polygon(tmp_path):
    # a narrow hook bent back along the wide line it leaves
    shapes = [("Metal1", (0, 0, 1, 10)), ("Metal1", (0, 10, 1.4, 10.2)), ("Metal1", (1.2, 3, 1.4, 10.2))]
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(-0.02, abs=TOLERANCE)


def test_notch_is_not_a_space(tmp_path):
    # the kit's deck leaves a notch inside one polygon to M1.b, so it is no wide-line space here either
    shapes = [("Metal1", (0, 0, 1, 10)), ("Metal1", (1, 0, 1.2, 1)), ("Metal1", (1.2, 0, 2.2, 10))]
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(DEFINED_PASS, abs=TOLERANCE)


def test_no_wide_line(tmp_path):
    shapes = [("Metal1", (0, 0, 0.2, 5)), ("Metal1", (0.38, 0, 0.58, 5)), ("Metal2", (0, 0, 0.2, 5))]
    found = measure(tmp_path, shapes)
    assert found["wide_margin_um"] == pytest.approx(DEFINED_PASS, abs=TOLERANCE)
    assert found["tie_distance_um"] == 0.0


@pytest.mark.parametrize("spaces", [(0.23, 0.20), (0.20, 0.23)])
def test_worst_of_two_in_a_class(tmp_path, spaces):
    shapes = pair("Metal2", 0, 0, 0.5, spaces[0]) + pair("Metal2", 0, 20, 0.5, spaces[1])
    result = run(draw(tmp_path / "case.gds", shapes))
    assert figures(result)["wide_margin_um"] == pytest.approx(-0.04, abs=TOLERANCE)
    y = 2.5 if spaces[0] == 0.20 else 22.5
    assert f"margin -0.040 um at (0.600, {y:.3f}) um" in result.stderr


@pytest.mark.parametrize("metal1, metal3, worst", [(0.20, 0.23, -0.02), (0.215, 0.20, -0.04)])
def test_worst_of_two_classes(tmp_path, metal1, metal3, worst):
    shapes = pair("Metal1", 0, 0, 1.0, metal1) + pair("Metal3", 0, 0, 0.5, metal3)
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(worst, abs=TOLERANCE)


# wide line beside wide line

@pytest.mark.parametrize("space, margin", [(0.5, 0.26), (0.22, -0.02)])
def test_two_wide_lines(tmp_path, space, margin):
    shapes = pair("Metal3", 0, 0, 1.0, space, narrow=1.0, length=5.0)
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(margin, abs=TOLERANCE)


@pytest.mark.parametrize("spaces", [(0.30, 0.22), (0.22, 0.30)])
def test_worst_of_two_wide_pairs(tmp_path, spaces):
    shapes = pair("Metal3", 0, 0, 1.0, spaces[0], narrow=1.0, length=5.0) + \
        pair("Metal3", 0, 20, 1.0, spaces[1], narrow=1.0, length=5.0)
    result = run(draw(tmp_path / "case.gds", shapes))
    assert figures(result)["wide_margin_um"] == pytest.approx(-0.02, abs=TOLERANCE)
    y = 3.5 if spaces[0] == 0.22 else 23.5
    assert f"margin -0.020 um at (1.110, {y:.3f}) um" in result.stderr


def test_wide_beside_wider(tmp_path):
    # a 5 um run is under the 10 um of M3.f, so only M3.e applies
    shapes = pair("Metal3", 0, 0, 12.0, 0.22, narrow=1.0, length=5.0)
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(-0.02, abs=TOLERANCE)


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
def test_two_very_wide_lines(tmp_path, layer):
    shapes = pair(layer, 0, 0, 12.0, 0.40, narrow=12.0, length=15.0)
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(-0.20, abs=TOLERANCE)


@pytest.mark.parametrize("narrow, wide, worst", [(0.23, 0.50, -0.01), (0.50, 0.22, -0.02)])
def test_narrow_and_wide_neighbours(tmp_path, narrow, wide, worst):
    # a narrow line on the left of the wide line and a wide one on its right
    shapes = [("Metal3", (-narrow - 0.2, 1, -narrow, 4))] + pair("Metal3", 0, 0, 1.0, wide, narrow=1.0)
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(worst, abs=TOLERANCE)


@pytest.mark.parametrize("shapes", [pair("Metal3", 0, 0, 0.38, 0.22, narrow=0.38),
                                    pair("Metal3", 0, 0, 1.0, 1.5, narrow=1.0)],
                         ids=["width_0.38", "beyond_the_window"])
def test_wide_pair_defined_pass(tmp_path, shapes):
    assert measure(tmp_path, shapes)["wide_margin_um"] == pytest.approx(DEFINED_PASS, abs=TOLERANCE)


def test_log_in_signoff_dir(tmp_path):
    log_dir = tmp_path / "run"
    log_dir.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(log_dir))
    figures(run(draw(tmp_path / "case.gds", pair("Metal1", 0, 0, 1.0, 0.20)), env=env))
    log = (log_dir / "rules.log").read_text()
    assert "M1.e Metal1" in log and "margin -0.020 um at (1.100, 2.500) um" in log
    assert "TM2.bR TopMetal2" in log and "no wide line" in log


# the netlist that the GDS must belong to

def test_netlist_holds_top_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other a b\n.ends\n.SUBCKT case vdd vss\n.ends\n")
    path = draw(tmp_path / "case.gds", pair("Metal1", 0, 0, 1.0, 0.20))
    assert figures(run(path, "--netlist", str(netlist)))["wide_margin_um"] == pytest.approx(-0.02, abs=TOLERANCE)


@pytest.mark.parametrize("text", ["* cells\n.subckt case_b vdd vss\n.ends\n", None], ids=["other_cell", "missing"])
def test_netlist_without_top_cell(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    result = run(draw(tmp_path / "case.gds", pair("Metal1", 0, 0, 1.0, 0.20)), "--netlist", str(netlist))
    assert result.returncode != 0
    assert "netlist" in result.stderr


# inputs that cannot be measured

def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_truncated_gds(tmp_path):
    path = draw(tmp_path / "case.gds", pair("Metal1", 0, 0, 1.0, 0.20))
    path.write_bytes(path.read_bytes()[:100])
    assert run(path).returncode != 0


def test_no_shapes(tmp_path):
    result = run(draw(tmp_path / "case.gds", []))
    assert result.returncode != 0
    assert "no shapes" in result.stderr


def test_no_top_cell(tmp_path):
    path = tmp_path / "case.gds"
    layout = db.Layout()
    layout.write(str(path))
    result = run(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr
