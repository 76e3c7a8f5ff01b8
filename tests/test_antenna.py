"""Tests of the antenna check: its reading of the kit deck's report, and the deck run on small layouts drawn here."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"
SCRIPT = ROOT / "layout" / "antenna.py"
sys.path.insert(0, str(SCRIPT.parent))

import antenna  # noqa: E402

# The cases are the deck's own reports on the two layouts of draw() below. The large plate is 400 um2 of
# Metal1 on a 0.5 um2 gate, a ratio of 800 against 200, and the deck counts it again at every cumulative
# level from Metal1 to TopMetal2.
CUMULATIVE_LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}


def draw(path, plate):
    """A gate whose poly rises to a contact under a Metal1 plate."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, box in [("Activ", (0, 0, 1, 1)), ("GatPoly", (0.25, -0.5, 0.75, 2.0)), ("Cont", (0.42, 1.7, 0.58, 1.86)),
                       ("Metal1", plate)]:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


LARGE = (0, 1.5, 20, 21.5)
SMALL = (0.3, 1.6, 0.7, 1.96)


def run(gds, folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "--run-dir", str(folder), *options],
                          capture_output=True, text=True, timeout=300)


# reading the report

def test_report_with_violations():
    counts, places = antenna.read_report(CASES / "seven.lyrdb", "case")
    assert counts == {f"Ant.b_{level}": 1 for level in CUMULATIVE_LEVELS}
    assert all("[#m1_ratio] float: 800" in place[0] for place in places.values())


def test_report_clean():
    assert antenna.read_report(CASES / "clean.lyrdb", "case") == ({}, {})


def test_report_missing(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.read_report(tmp_path / "seven.lyrdb", "case")


def test_report_truncated(tmp_path):
    path = tmp_path / "seven.lyrdb"
    text = (CASES / path.name).read_text()
    path.write_text(text[:text.index("<item>") + 200])
    with pytest.raises(antenna.AntennaError, match="cannot be read"):
        antenna.read_report(path, "case")


@pytest.mark.parametrize("good, bad, message", [
    ("<category>'Ant.b_Metal3'</category>", "<category>'Ant.z'</category>", "does not define"),
    ("<multiplicity>1</multiplicity>", "<multiplicity>one</multiplicity>", "multiplicity"),
])
def test_report_garbled(tmp_path, good, bad, message):
    path = tmp_path / "seven.lyrdb"
    text = (CASES / path.name).read_text()
    assert good in text
    path.write_text(text.replace(good, bad, 1))
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.read_report(path, "case")


def test_report_without_items(tmp_path):
    path = tmp_path / "clean.lyrdb"
    text = (CASES / path.name).read_text()
    path.write_text(re.sub(r"<items>.*</items>", "", text, flags=re.S))
    with pytest.raises(antenna.AntennaError, match="no items"):
        antenna.read_report(path, "case")


def test_report_other_top_cell():
    with pytest.raises(antenna.AntennaError, match="top cell"):
        antenna.read_report(CASES / "seven.lyrdb", "dorbias")


def test_multiplicity_counts(tmp_path):
    path = tmp_path / "seven.lyrdb"
    text = (CASES / path.name).read_text()
    path.write_text(text.replace("<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>", 1))
    counts, _ = antenna.read_report(path, "case")
    assert sum(counts.values()) == 9 and counts["Ant.b_Metal1"] == 3


# the kit's deck on layouts drawn here

def test_deck_finds_the_plate(tmp_path):
    done = run(draw(tmp_path / "large.gds", LARGE), tmp_path / "large", "--top", "case")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"^antenna_violations = (\S+)$", done.stdout, re.M) == ["7"]
    assert "[#m1_ratio] float: 800" in (tmp_path / "large" / "antenna.log").read_text()


def test_deck_clean(tmp_path):
    done = run(draw(tmp_path / "small.gds", SMALL), tmp_path / "small", "--top", "case")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "antenna_violations = 0"


def test_deck_stale_report_not_read(tmp_path):
    # a report left in the folder from an earlier run must not stand in for a run that writes none
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "clean.lyrdb", folder / "small_dorbias_antenna.lyrdb")
    done = run(draw(tmp_path / "small.gds", SMALL), folder, "--top", "dorbias")
    assert done.returncode != 0
    assert "antenna_violations" not in done.stdout and "0 antenna reports" in done.stderr


def test_no_gds(tmp_path):
    done = run(tmp_path / "none.gds", tmp_path / "run")
    assert done.returncode != 0 and "no GDS" in done.stderr
    assert "antenna_violations" not in done.stdout


def test_netlist_without_the_top(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    done = run(draw(tmp_path / "small.gds", SMALL), tmp_path / "run", "--top", "case", "--netlist", str(netlist))
    assert done.returncode != 0 and "no subcircuit case" in done.stderr
