"""Production trim bench: the tester's trim procedure on the whole macro at 27 C and 3.3 V, read at the tap."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import OUTPUT_VECTORS, OUTPUTS, MeasureError, check_trim_steps, code_of, logic_levels, pick_trim_code, \
    read_row, run_ngspice

ROOT = Path(__file__).resolve().parent.parent

# code law: at code n the reference holds BASE_UNITS + (31 - n) units and every output OUTPUT_UNITS
CODES = 32
TOP_CODE = CODES - 1
MID_CODE = 16
BASE_UNITS = 52
OUTPUT_UNITS = 67
TARGET = 10e-6

# the procedure
SINK_TAPS = 0b001111
SINKS = 4
GUARD = 0.002
TAP_VOLTS = 1.65
LOW_TAP_VOLTS = 0.5
COMPLIANCE = 1.0        # V from either rail, the tap's compliance
LIMIT_PCT = 1.5

# the tester's conditions, whatever the corner
TESTER_VDD = 3.3
TESTER_TEMP = 27

LOOP_MIN = 0.5e-6
TAP_PINS = [f"tap_{name}" for name in OUTPUTS]
TRIM_COLUMNS = [f"v(trim{bit})" for bit in range(4, -1, -1)]
TAP_COLUMNS = [f"v({pin})" for pin in TAP_PINS]
COLUMNS = ["i_tap", "v(tap)", *(f"i_{name}" for name in OUTPUTS), "i_ptat", "i_ctat", *TRIM_COLUMNS, *TAP_COLUMNS]

DUT = ("xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap\n"
       f"+ {' '.join(TAP_PINS)} dorbias")


class PartRejected(Exception):
    """The procedure fails the part, and no code is written."""


# Decisions

def reach():
    """Lowest and highest mid-code output current that some code brings to the target."""
    return BASE_UNITS / OUTPUT_UNITS * TARGET, (BASE_UNITS + TOP_CODE) / OUTPUT_UNITS * TARGET


def per_output(i_tap):
    if not math.isfinite(i_tap):
        raise MeasureError(f"tap reading {i_tap!r} is not a finite number")
    return i_tap / SINKS


def first_code(i_tap):
    """Code from the mid-code reading of the four sinks' tap, or PartRejected outside the trim's reach."""
    mid = per_output(i_tap)
    low, high = reach()
    if not low <= mid <= high:
        raise PartRejected(f"first reading {1e6 * i_tap:.4g} uA gives {1e6 * mid:.4g} uA an output, outside the "
                           f"trim's reach of {1e6 * low:.4g} to {1e6 * high:.4g} uA")
    exact = BASE_UNITS + TOP_CODE - OUTPUT_UNITS * mid / TARGET
    return min(max(math.floor(exact + 0.5), 0), TOP_CODE)


def next_code(code, i_tap):
    """The neighbouring code that could bring the reading nearer the target, or None."""
    mid = per_output(i_tap)
    if mid < TARGET and code < TOP_CODE:
        return code + 1
    if mid > TARGET and code > 0:
        return code - 1
    return None


def check_tap_volts(volts, supply=TESTER_VDD):
    """The tester reads back the voltage on the tap pin with each current. A tap outside its compliance reads only
    a little low while it is still near 0.5 V, so no current check can catch it, and the part fails on the voltage."""
    if not math.isfinite(volts):
        raise MeasureError(f"tap voltage {volts!r} is not a finite number")
    low, high = COMPLIANCE, supply - COMPLIANCE
    if not low <= volts <= high:
        raise PartRejected(f"the tap pin sits at {volts:.3g} V, outside its compliance of {low:g} to {high:g} V")


def distance(i_tap):
    return abs(per_output(i_tap) - TARGET) / TARGET


def allowed(code):
    """Largest relative distance of the last reading from the target: half a step at the code, and the guard."""
    return 1 / (2 * (BASE_UNITS + TOP_CODE - 1 - code)) + GUARD


def check_last(code, i_tap):
    off = distance(i_tap)
    if off > allowed(code):
        raise PartRejected(f"last reading {1e6 * i_tap:.4g} uA at code {code} is {100 * off:.3g} % from "
                           f"{SINKS} x {1e6 * TARGET:g} uA, more than the {100 * allowed(code):.3g} % allowed")


def trim(read):
    """Steps 1 to 3 of the procedure, with read(code) giving I_tap with the four sink bits set.
    Returns the code and its reading, or raises PartRejected."""
    code = first_code(read(MID_CODE))
    reading = read(code)

    # one step at most, and only where it lands nearer
    other = next_code(code, reading)
    if other is not None:
        other_reading = read(other)
        if distance(other_reading) < distance(reading):
            code, reading = other, other_reading

    check_last(code, reading)
    return code, reading


def output_errors(currents):
    """Signed error of each output from the target, in %."""
    return 100 * (np.asarray(currents, dtype=float) - TARGET) / TARGET


def within_pct(errors):
    """Share of the outputs within LIMIT_PCT of the target, in %."""
    errors = np.asarray(errors, dtype=float)
    return 100 * float(np.mean(np.abs(errors) <= LIMIT_PCT))


def sample_output(seed):
    """The output whose trimmed error a mismatch sample reports. Samples take the outputs in turn, so that a
    row's one value a sample covers every output."""
    return OUTPUTS[seed % len(OUTPUTS)]


def tap_bits(levels, supply):
    """Tap-bit mask from the pin voltages, isnk0 in bit 0."""
    high = logic_levels(levels, supply, "tap-bit pins")
    return int(sum(1 << bit for bit in range(len(high)) if high[bit]))


def read_point(path, code, bits):
    """One operating point's table, checked to be at the code and tap bits asked for, with both loops running."""
    row = read_row(path, COLUMNS)
    found = code_of([row[column] for column in TRIM_COLUMNS], TESTER_VDD)
    if found != code:
        raise MeasureError(f"{path}: the trim pins give code {found}, not {code}")
    found = tap_bits([row[column] for column in TAP_COLUMNS], TESTER_VDD)
    if found != bits:
        raise MeasureError(f"{path}: the tap-bit pins give {found:06b}, not {bits:06b}")
    for loop in ("ptat", "ctat"):
        if row[f"i_{loop}"] < LOOP_MIN:
            raise MeasureError(f"{path}: the {loop.upper()} loop carries {row[f'i_{loop}']:.3g} A")
    return row


# Bench

class Tester:
    """Writes and runs the bench's decks in the run folder. Every deck holds the same circuit, and each point
    is set by alterparam and reset, so that a mismatch sample keeps its draw in every run."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            seed = os.environ["SIGNOFF_SEED"]
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        self.seed = int(seed) if seed else None
        self._check_mismatch()
        self._check_top()
        self._spiceinit()
        self.runs = 0

    def _check_mismatch(self):
        # signoff gives a seed only to a mismatch sample, and loads the kit's mismatch sections only then
        statistical = bool(re.search(r"(?m)^\.lib .*_mismatch\s*$", self.header.read_text()))
        if statistical != (self.seed is not None):
            raise MeasureError(f"{self.header}: seed {self.seed} with{'' if statistical else 'out'} mismatch models")

    def _check_top(self):
        ports = re.search(r"(?im)^\.subckt dorbias\s+(.*(?:\n\+.*)*)", self.netlist.read_text())
        if not ports:
            raise MeasureError(f"{self.netlist} holds no dorbias")
        ports = ports[1].replace("\n+", " ").lower().split()
        missing = [pin for pin in ["tap", *TAP_PINS] if pin not in ports]
        if missing:
            raise MeasureError(f"the dorbias of {self.netlist} has no pin {', '.join(missing)}")

    def _spiceinit(self):
        """The run's .spiceinit beside the decks, so that they can be run again by hand."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        init = Path(folder) / ".spiceinit" if folder else None
        if init is None or not init.is_file():
            raise MeasureError("SPICE_USERINIT_DIR holds no .spiceinit")
        if init.parent != self.folder:
            shutil.copy(init, self.folder / ".spiceinit")

    def circuit(self, name):
        includes = [self.header, self.netlist] + [ROOT / "benches" / f"{part}.spice" for part in ("pins", "taps", "loads", "sense")]
        return "\n".join([f"* production trim: {name}", *(f".include {path}" for path in includes[:2]),
                          "", "* the tester's conditions", f".temp {TESTER_TEMP}", f".param vdd={TESTER_VDD}", "",
                          *(f".include {path}" for path in includes[2:]), "",
                          "vsup vdd_src 0 {vdd}", "rsup vdd_src vdd 2", "vgnd vss 0 0", "", DUT, ""])

    def run(self, name, points):
        """Operating points (file, code, tap bits, tap volts) in one ngspice run; their tables by file."""
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for file, code, bits, volts in points:
            control += [f"alterparam code = {code}", f"alterparam tapbits = {bits}", f"alterparam vtap = {volts}",
                        "reset", "op", "let i_tap = -i(vtap)", OUTPUT_VECTORS,
                        "let i_ptat = 5 * i(vsense_p)", "let i_ctat = 5 * i(vsense_c)",
                        f"wrdata {file}.txt {' '.join(COLUMNS)}"]
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.circuit(name) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
        for file, *_ in points:
            (self.folder / f"{file}.txt").unlink(missing_ok=True)
        run_ngspice(deck)
        self.runs += 1
        return {file: read_point(self.folder / f"{file}.txt", code, bits) for file, code, bits, _ in points}

    def reader(self, label, volts):
        """read(code) for the procedure: one run a reading, the four sink bits set and the tap held at volts, which
        fails the part when the tap pin lies outside its compliance.
        A code read before is not simulated again, since the same part gives the same reading."""
        readings = {}

        def read(code):
            if code not in readings:
                name = f"{label}_{code}"
                row = self.run(name, [(name, code, SINK_TAPS, volts)])[name]
                readings[code] = row["i_tap"]
                check_tap_volts(row["v(tap)"])
            return readings[code]

        return read, readings

    def pins(self, code, reading):
        """Step 4: the last reading again, then every bit clear and each output at its own pin at the code and
        its neighbours. Raises unless the reading repeats to the last digit."""
        codes = [other for other in (code - 1, code, code + 1) if 0 <= other <= TOP_CODE]
        points = [("last", code, SINK_TAPS, TAP_VOLTS)] + [(f"pins_{other}", other, 0, TAP_VOLTS) for other in codes]
        tables = self.run("pins", points)
        if tables["last"]["i_tap"] != reading:
            raise MeasureError(f"the tap reads {tables['last']['i_tap']!r} A at code {code} in the last run and "
                               f"{reading!r} A in an earlier one, so the runs do not simulate the same part")
        return {other: np.array([tables[f"pins_{other}"][f"i_{name}"] for name in OUTPUTS]) for other in codes}

    def sweep(self):
        """Every output at every code with every bit clear, as the trim bench reads them."""
        tables = self.run("sweep", [(f"sweep_{code}", code, 0, TAP_VOLTS) for code in range(CODES)])
        return np.array([[tables[f"sweep_{code}"][f"i_{name}"] for name in OUTPUTS] for code in range(CODES)])


def nearest_code(currents):
    """The code whose worst output lies nearest the target, as the trim bench judges it."""
    check_trim_steps(currents)
    return pick_trim_code(currents, TARGET)[0]


def attempt(read, case=""):
    """The procedure's code and last reading, or None where it fails the part."""
    try:
        return trim(read)
    except PartRejected as error:
        print(f"production_trim: {case}part rejected: {error}", file=sys.stderr)
        return None


def main():
    tester = Tester()
    lines = []

    read, readings = tester.reader("tap", TAP_VOLTS)
    picked = attempt(read)
    if picked is None:
        lines.append("rejected = 1")
    else:
        code, reading = picked
        errors = output_errors(tester.pins(code, reading)[code])
        lines += ["rejected = 0", f"code = {code}", f"first_ua = {1e6 * per_output(readings[MID_CODE]):.6g}"]
        lines += [f"error_pct = {abs(value):.6g}" for value in errors]
        lines.append(f"within_pct = {within_pct(errors):.6g}")
        if tester.seed is not None:
            lines.append(f"sample_error_pct = {errors[OUTPUTS.index(sample_output(tester.seed))]:.6g}")

    # nominal only: the whole sweep and the tap held outside its compliance
    if tester.seed is None:
        lines.append(f"sweep_code = {nearest_code(tester.sweep())}")
        low_read, low_readings = tester.reader("low", LOW_TAP_VOLTS)
        low = attempt(low_read, f"tap at {LOW_TAP_VOLTS} V: ")
        lines += ["low_tap_accepted = 0"] if low is None else ["low_tap_accepted = 1", f"low_tap_code = {low[0]}"]
        lines.append(f"low_tap_ua = {1e6 * per_output(low_readings[MID_CODE]):.6g}")

    print(f"production_trim: {tester.runs} ngspice runs", file=sys.stderr)
    print("\n".join(lines))


def run():
    try:
        main()
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"production_trim: {error}")


if __name__ == "__main__":
    run()
