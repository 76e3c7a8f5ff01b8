#!/usr/bin/env python3
"""Antenna check: the kit's antenna deck on a GDS, with its violations counted from the report it writes."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

RUNNER = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")


class AntennaError(Exception):
    pass


def category_names(element, prefix=""):
    """Every rule name of a report's category tree; a nested category is parent.child."""
    names = set()
    for category in element.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise AntennaError("a category has no name")
        names.add(prefix + name)
        inner = category.find("categories")
        if inner is not None:
            names |= category_names(inner, f"{prefix}{name}.")
    return names


def read_report(path, top):
    """Violations of a KLayout report database as {rule: count}, and each one's place by rule."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no report at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"{path} cannot be read: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is no KLayout report database")
    if (root.findtext("top-cell") or "").strip() != top:
        raise AntennaError(f"{path} reports on top cell {root.findtext('top-cell')!r}, not {top}")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path} has no {'categories' if categories is None else 'items'}")
    rules = category_names(categories)

    counts, places = {}, {}
    for number, item in enumerate(items.findall("item"), 1):
        # KLayout quotes a rule name that has a dot in it
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise AntennaError(f"{path}: item {number} has the rule {rule!r}, which the report does not define")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not re.fullmatch(r"[1-9]\d*", multiplicity):
            raise AntennaError(f"{path}: item {number} has the multiplicity {multiplicity!r}")
        counts[rule] = counts.get(rule, 0) + int(multiplicity)
        places.setdefault(rule, []).append(" ".join((value.text or "").strip() for value in item.iter("value")))
    return counts, places


def check_netlist(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AntennaError(f"cannot read netlist {path}: {error}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\s", text):
        raise AntennaError(f"netlist {path} has no subcircuit {top}")


def run_deck(gds, top, folder, log):
    """Run the kit's antenna deck alone into an emptied folder and return its exit status and report."""
    runner = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / RUNNER
    if not runner.is_file():
        raise AntennaError(f"the kit's DRC runner is missing: {runner}")
    if not Path(gds).is_file():
        raise AntennaError(f"no GDS at {gds}")

    # a report left from an earlier run must never be read as this one's
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The runner imports klayout.db, which the kit's Python (PYTHON_EXE) has
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(runner), f"--path={Path(gds).resolve()}", f"--topcell={top}", "--antenna_only", "--mp=1",
               f"--run_dir={folder.resolve()}"]
    log(" ".join(command))
    with (folder / "run.log").open("w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=600).returncode
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"the deck ended with status {status} and wrote {len(reports)} antenna reports in "
                           f"{folder}; see {folder / 'run.log'}")
    return status, reports[0]


def main(argv):
    parser = argparse.ArgumentParser(description="the kit's antenna rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the GDS file's name)")
    parser.add_argument("--netlist", help="netlist that must hold the top cell as a subcircuit")
    parser.add_argument("--run-dir", help="folder for the deck's run (default: antenna in SIGNOFF_DIR)")
    args = parser.parse_args(argv[1:])
    top = args.top or Path(args.gds).stem

    lines = []

    def log(text):
        lines.append(text)
        print(text, file=sys.stderr)

    base = args.run_dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not base:
            raise AntennaError("give --run-dir, or set SIGNOFF_DIR")
        folder = Path(args.run_dir) if args.run_dir else Path(base) / "antenna"
        if args.netlist:
            check_netlist(args.netlist, top)
        status, report = run_deck(args.gds, top, folder, log)
        counts, places = read_report(report, top)
        total = sum(counts.values())

        # the runner ends with 1 exactly when its report holds a violation
        if (status != 0) != (total > 0):
            raise AntennaError(f"the deck ended with status {status} and its report {report} holds {total} "
                               "violations; see its run.log")
        log(f"{report}: {total} violations")
        for rule in sorted(counts):
            log(f"{rule}: {counts[rule]}")
            for place in places[rule]:
                log(f"  {place}")
    except AntennaError as error:
        log(f"antenna.py: {error}")
        return 1
    finally:
        if base:
            Path(base).mkdir(parents=True, exist_ok=True)
            Path(base, "antenna.log").write_text("\n".join(lines) + "\n")

    print(f"antenna_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
