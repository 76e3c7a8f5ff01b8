"""Sweeps of the fitted model over temperature, supply and trim code at each corner, written to doc/sweeps.md."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import CODES, OUTPUT_VECTORS, OUTPUTS, MeasureError, code_of, read_table, run_ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TEMPS = np.arange(-40, 126, 1)
SUPPLIES = np.round(np.linspace(2.97, 3.63, 67), 4)
TREF = 27.0
VREF = 3.3

# the specification's rows 1 and 2, in percent
DRIFT_LIMIT = 4.0
LINE_LIMIT = 1.0

OSDI = ROOT / "build" / "model" / "dorbias.osdi"
CARD_NAME = "model.spice"
CARD_HEAD = ".model dorbias_fit dorbias"

COLUMNS = ["temp-sweep", "supply", "trim4", "trim3", "trim2", "trim1", "trim0"] + [f"i_{out}" for out in OUTPUTS]

# a deck's run covers 32 codes and every supply; the model alone takes seconds, so this only stops a hang
TIMEOUT = 3600


# Measures

def _index(scale, value, name):
    scale = np.asarray(scale, dtype=float)
    match = np.flatnonzero(np.abs(scale - value) < 1e-9)
    if len(match) != 1:
        raise MeasureError(f"the {name} scale holds {value:g} {len(match)} times, not once")
    return int(match[0])


def _grid(currents, temps, supplies):
    """Currents as (supply, temperature, output), checked against their scales."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 3 or currents.shape[:2] != (len(supplies), len(temps)):
        raise MeasureError(f"currents of shape {currents.shape} do not fit {len(supplies)} supplies "
                           f"and {len(temps)} temperatures")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("currents hold a value that is not finite")
    return currents


def _positive(reference, what):
    if np.any(reference <= 0):
        raise MeasureError(f"an output is {float(reference.min()):.6g} A at {what}, so it delivers no current "
                           "or is read with the wrong sign")


def drift_pct(currents, temps, supplies):
    """100 (I / I(27 C, 3.3 V) - 1) at every point, each output against its own reference."""
    currents = _grid(currents, temps, supplies)
    reference = currents[_index(supplies, VREF, "supply"), _index(temps, TREF, "temperature")]
    _positive(reference, f"{TREF:g} C and {VREF:g} V")
    return 100 * (currents / reference - 1)


def line_pct(currents, temps, supplies):
    """100 (largest - smallest over supply) / I(3.3 V), at each temperature and for each output."""
    currents = _grid(currents, temps, supplies)
    if len(supplies) < 2:
        raise MeasureError("a line change needs two supplies or more")
    reference = currents[_index(supplies, VREF, "supply")]
    _positive(reference, f"{VREF:g} V")
    return 100 * (currents.max(axis=0) - currents.min(axis=0)) / reference


def worst(values):
    """Index and value of the entry of largest magnitude (the first of equals)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst needs finite values")
    index = np.unravel_index(int(np.argmax(np.abs(values))), values.shape)
    return tuple(int(k) for k in index), float(values[index])


def summarise(currents, temps=TEMPS, supplies=SUPPLIES):
    """Figures of one code: reference outputs, the worst drift and the worst line change, with their places."""
    drift = drift_pct(currents, temps, supplies)
    line = line_pct(currents, temps, supplies)
    (dv, dt, do), drift_worst = worst(drift)
    (lt, lo), line_worst = worst(line)
    ends = [0, len(temps) - 1]
    (et, eo), ends_worst = worst(line[ends])
    reference = currents[_index(supplies, VREF, "supply"), _index(temps, TREF, "temperature")]
    return {
        "reference": np.asarray(reference, dtype=float),
        "drift": drift_worst, "drift_at": (OUTPUTS[do], float(temps[dt]), float(supplies[dv])),
        "line": line_worst, "line_at": (OUTPUTS[lo], float(temps[lt])),
        "line_ends": ends_worst, "line_ends_at": (OUTPUTS[eo], float(temps[ends[et]])),
        "drift_holds": abs(drift_worst) <= DRIFT_LIMIT,
        "line_holds": line_worst <= LINE_LIMIT,
    }


# Decks

def card_for(cards, corner):
    path = Path(cards) / corner / CARD_NAME
    try:
        text = path.read_text()
    except OSError:
        raise MeasureError(f"no fitted card {path}") from None
    if not text.lstrip().lower().startswith(CARD_HEAD):
        raise MeasureError(f"{path} does not begin with '{CARD_HEAD}'")
    return path


def deck(corner, card):
    lines = [f"* sweeps: the fitted model at {corner} over temperature, supply and code",
             ".param vdd=3.3",
             f".include {ROOT / 'benches' / 'pins.spice'}",
             f".include {ROOT / 'benches' / 'taps.spice'}",
             f".include {ROOT / 'benches' / 'loads.spice'}",
             f".include {card.resolve()}",
             "",
             "vsup vdd_src 0 {vdd}",
             "rsup vdd_src vdd 2",
             "vgnd vss 0 0",
             "ndut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap",
             "+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias_fit",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    for code in range(CODES):
        lines += [f"alterparam code = {code}", "reset"]
        for k, supply in enumerate(SUPPLIES):
            lines += [f"alter vsup dc = {supply:.4f}",
                      f"dc temp {TEMPS[0]} {TEMPS[-1]} 1",
                      "let supply = v(vdd_src)"]
            lines += OUTPUT_VECTORS.splitlines()
            lines += [f"wrdata code{code}_{k}.txt {' '.join(COLUMNS[1:])}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, card, out):
    """Run one corner's deck in its own folder, and fail on any ngspice error."""
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("code*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    (folder / "sweeps.sp").write_text(deck(corner, card))
    text = run_ngspice(folder / "sweeps.sp", timeout=TIMEOUT)

    # the model alone is expected to run without a single warning
    if re.search(r"warning", text, re.IGNORECASE):
        raise MeasureError(f"ngspice warned at {corner}; see {folder / 'sweeps.log'}")
    return folder


def read_corner(folder):
    """Currents as (code, supply, temperature, output) from one corner's tables."""
    currents = np.empty((CODES, len(SUPPLIES), len(TEMPS), len(OUTPUTS)))
    for code in range(CODES):
        for k, supply in enumerate(SUPPLIES):
            path = Path(folder) / f"code{code}_{k}.txt"
            table = read_table(path, COLUMNS)
            if len(table["temp-sweep"]) != len(TEMPS) or not np.allclose(table["temp-sweep"], TEMPS):
                raise MeasureError(f"{path} does not run from {TEMPS[0]} to {TEMPS[-1]} C in 1 C steps")
            if not np.allclose(table["supply"], supply, rtol=0, atol=1e-6):
                raise MeasureError(f"{path} is at {table['supply'][0]:g} V, not {supply:g} V")
            read = code_of([table[f"trim{bit}"][0] for bit in range(4, -1, -1)], supply)
            if read != code:
                raise MeasureError(f"{path} has the trim pins at code {read}, not {code}")
            currents[code, k] = np.column_stack([table[f"i_{out}"] for out in OUTPUTS])
    return currents


# Summary

def _relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def _where_drift(at):
    output, temp, supply = at
    return f"{output}, {temp:g} C, {supply:.3f} V"


def _verdict(holds):
    return "holds" if holds else "misses"


def misses(results):
    """One line for each limit that a code misses, in corner and code order."""
    lines = []
    for corner, rows in results.items():
        for code, row in enumerate(rows):
            if not row["drift_holds"]:
                lines.append(f"{corner} code {code}: drift {row['drift']:+.3f} % at {_where_drift(row['drift_at'])} "
                             f"misses the limit of {DRIFT_LIMIT:g} %")
            if not row["line_holds"]:
                output, temp = row["line_at"]
                lines.append(f"{corner} code {code}: line change {row['line']:.3f} % at {output}, {temp:g} C "
                             f"misses the limit of {LINE_LIMIT:g} %")
    return lines


def document(results, cards):
    folder = _relative(cards)
    text = [f"<!-- Generated by model/sweeps.py from the Verilog-A model, with the fitted cards "
            f"{folder}/CORNER/{CARD_NAME}. Do not edit. -->",
            "",
            "# Model sweeps",
            "",
            "These figures come from the Verilog-A model (model/dorbias.va) in ngspice, with the card that the model "
            f"bench fitted at each corner ({folder}/CORNER/{CARD_NAME}). They are not transistor or extracted "
            "figures. Every corner runs all 32 trim codes, the supply from 2.97 to 3.63 V in "
            f"{1000 * (SUPPLIES[1] - SUPPLIES[0]):.0f} mV steps ({len(SUPPLIES)} points) and the temperature from "
            "-40 to 125 C in 1 C steps. The outputs drive the loads of the testbenches (10 kOhm to 1.65 V), and "
            "the load nodes stay at 1.65 V as the supply moves, as in the line testbench. The pins are driven from "
            "the supply.",
            "",
            f"Drift is 100 (I / I(27 C, 3.3 V) - 1) of each output against its own value at 27 C and 3.3 V, "
            "and the worst is taken over every temperature and every supply of the sweep. The specification's row 1 "
            f"(within {DRIFT_LIMIT:g} %) names mid-code at the corner's supply, so applying it to every code and "
            "supply is stricter than the row. The line change at a temperature is the largest minus the smallest "
            f"output over the supply sweep, over its value at 3.3 V. Row 2 (at most {LINE_LIMIT:g} %) names both "
            "temperature ends, and the tables give the worst over the whole range as well as the worst at -40 and "
            "125 C. A missed limit is marked misses and is kept in the tables.",
            "",
            "In the model the trim scales the magnitude alone, so drift and line change differ between codes only "
            "in the last digits. The code named for a corner's worst is the one that leads by that rounding.",
            "",
            "## Worst per corner",
            "",
            "| corner | outputs at 27 C, 3.3 V (uA) | worst drift (%) | code, where | worst line (%) | code, where "
            "| line at -40 and 125 C (%) | misses |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        low = min(float(row["reference"].min()) for row in rows)
        high = max(float(row["reference"].max()) for row in rows)
        drift_code, _ = worst([row["drift"] for row in rows])
        line_code, _ = worst([row["line"] for row in rows])
        ends_code, _ = worst([row["line_ends"] for row in rows])
        d, l, e = rows[drift_code[0]], rows[line_code[0]], rows[ends_code[0]]
        count = sum((not row["drift_holds"]) + (not row["line_holds"]) for row in rows)
        text.append(f"| {corner} | {1e6 * low:.3f} to {1e6 * high:.3f} | {d['drift']:+.3f} "
                    f"| {drift_code[0]}, {_where_drift(d['drift_at'])} | {l['line']:.3f} "
                    f"| {line_code[0]}, {l['line_at'][0]}, {l['line_at'][1]:g} C | {e['line_ends']:.3f} | {count} |")

    found = misses(results)
    text += ["", "Every limit holds at every corner and code." if not found else
             "Missed limits:", ""]
    if found:
        text += [f"- {line}" for line in found] + [""]

    for corner, rows in results.items():
        text += [f"## {corner}", "",
                 "| code | outputs at 27 C, 3.3 V (uA) | drift (%) | where | line (%) | where | line at ends (%) "
                 f"| drift {DRIFT_LIMIT:g} % | line {LINE_LIMIT:g} % |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for code, row in enumerate(rows):
            reference = 1e6 * row["reference"]
            output, temp = row["line_at"]
            text.append(f"| {code} | {reference.min():.3f} to {reference.max():.3f} | {row['drift']:+.3f} "
                        f"| {_where_drift(row['drift_at'])} | {row['line']:.3f} | {output}, {temp:g} C "
                        f"| {row['line_ends']:.3f} | {_verdict(row['drift_holds'])} | {_verdict(row['line_holds'])} |")
        text.append("")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cards", help="folder of fitted cards, CORNER/model.spice")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweeps"), help="folder for decks and tables")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "sweeps.md"), help="summary to write")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="corners simulated at once")
    args = parser.parse_args(argv)

    corners = [name for name in args.corners.split(",") if name]
    if not corners:
        raise MeasureError("no corner given")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing (make osdi)")
    cards = {corner: card_for(args.cards, corner) for corner in corners}

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        folders = dict(zip(corners, pool.map(lambda corner: simulate(corner, cards[corner], args.out), corners)))

    results = {}
    for corner in corners:
        currents = read_corner(folders[corner])
        results[corner] = [summarise(currents[code]) for code in range(CODES)]

    for line in misses(results):
        print(f"sweeps: {line}")
    Path(args.doc).write_text(document(results, args.cards))
    print(f"sweeps: {len(corners)} corners in {time.monotonic() - start:.0f} s, summary in {_relative(args.doc)}",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"sweeps: {error}")
