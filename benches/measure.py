"""Figures of the dorbias benches that need more than ngspice's own measures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CODES = 32
OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# wrdata rounds to nine significant digits, so a singular value below this fraction of the largest is lost in
# the rounding.
SINGULAR = 1e-8

# relative spread of |T| that counts as the same peak
TIE = 1e-6


class MeasureError(Exception):
    """Data from which a figure cannot be computed."""


def run_post(main, name):
    """Run a post script's main, and end it with a message and status 1 on data it cannot measure."""
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{name}: {error}")


# Output currents as the benches load them: a sink's load current runs into the pin, a source's out of it
OUTPUT_VECTORS = "\n".join(f"let i_{name} = {'-' if name.startswith('isnk') else ''}i(vl_{name})" for name in OUTPUTS)


def logic_levels(levels, supply, pins="pins"):
    """Each pin voltage as high or low, or MeasureError where one is near neither rail."""
    levels = np.asarray(levels, dtype=float)
    high = levels > 0.9 * supply
    low = levels < 0.1 * supply
    if not np.all(high | low):
        raise MeasureError(f"{pins} at {levels.tolist()} V are not logic levels of a {supply:g} V supply")
    return high


def code_of(levels, supply):
    """Trim code from the pin voltages trim4 .. trim0."""
    high = logic_levels(levels, supply, "trim pins")
    return int(sum(1 << (4 - bit) for bit in range(5) if high[bit]))


def read_outputs(path, state, minimum=1e-6):
    """The six output currents of a one-row table by name, each checked to carry at least minimum."""
    names = [f"i_{output}" for output in OUTPUTS]
    row = read_row(path, names)
    for name in names:
        if not row[name] > minimum:
            raise MeasureError(f"{Path(path).name}: {name} is {row[name]:.3g} A {state}")
    return row


# Runs of the project's own decks

FAILED = re.compile(r"\berror\b|simulation\(s\) aborted", re.IGNORECASE)

# ngspice only warns of a .model parameter that the device lacks, and runs on with its default
UNKNOWN_PARAMETER = re.compile(r"model issue|unrecognized parameter", re.IGNORECASE)


def run_ngspice(deck, timeout=1200):
    """Run a deck in batch mode in its own folder, with its log beside it, and return the log's text.
    Raise on a non-zero status, an error or an unknown model parameter in the log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout).returncode
    text = log.read_text()
    if status != 0 or FAILED.search(text) or UNKNOWN_PARAMETER.search(text):
        raise MeasureError(f"ngspice failed on {deck} (status {status}); see {log}")
    return text


# Tables written by wrdata

def data_folder():
    """The run's folder, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, columns=()):
    """Columns of a wrdata table by name, checked to be complete and finite."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")
    (_, names), rows = rows[0], rows[1:]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of names (set wr_vecnames)")
    if not rows:
        raise MeasureError(f"{path}: header without rows")

    values = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields under {len(names)} names")
        for column, field in enumerate(fields):
            try:
                values[row, column] = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {field!r} is not a number") from None
            if not math.isfinite(values[row, column]):
                raise MeasureError(f"{path} line {number}: {names[column]} is {field}")
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path} line {number}: {field!r} is not a number")

    # A plot without a scale of its own takes its first vector as the scale, so wrdata writes that vector
    # twice. Any other repeated name is the real and imaginary part of a complex vector.
    table = {}
    for column, name in enumerate(names):
        if name in table and not (name == names[0] and np.array_equal(table[name], values[:, column])):
            raise MeasureError(f"{path}: {name} appears twice (a complex vector must be written as real numbers)")
        table[name] = values[:, column]

    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def read_row(path, columns=()):
    """The single row of a wrdata table, as floats by name."""
    table = read_table(path, columns)
    rows = len(next(iter(table.values())))
    if rows != 1:
        raise MeasureError(f"{path}: {rows} rows where one is expected")
    return {name: float(values[0]) for name, values in table.items()}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _finite(name, *values):
    values = [float(value) for value in values]
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{name} needs finite values, not {', '.join(f'{value:g}' for value in values)}")
    return values


def _waveform(scale, values, name, axis):
    """A scale and its values, checked to be one finite, increasing curve of two points or more."""
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.shape != values.shape or len(scale) < 2:
        raise MeasureError(f"{name} has {scale.shape} points of {axis} and {values.shape} values")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name} {axis} does not increase")
    return scale, values


# Loop stability

def _complex_finite(name, *values):
    values = np.broadcast_arrays(*(np.asarray(value, dtype=complex) for value in values))
    if not all(np.all(np.isfinite(value)) for value in values):
        raise MeasureError(f"{name} needs finite values")
    return values


def closed_loop_ratio(z_nn, z_np, z_pn, z_pp):
    """Current fed back into n per current injected at n, from the transimpedances, at each frequency."""
    z_nn, z_np, z_pn, z_pp = _complex_finite("closed_loop_ratio", z_nn, z_np, z_pn, z_pp)
    z = np.stack([np.stack([z_nn, z_np], -1), np.stack([z_pn, z_pp], -1)], -2)
    spread = np.linalg.svd(z, compute_uv=False)
    singular = spread[..., -1] <= SINGULAR * spread[..., 0]
    if np.any(singular):
        raise MeasureError(f"transimpedance matrix {z[singular][0].tolist()} is singular")
    y = np.linalg.inv(z)
    ratio = y[..., 0, 1] * y[..., 1, 0] / np.linalg.det(y)
    return ratio if ratio.ndim else complex(ratio)


def closed_to_return_ratio(x):
    """Return ratio T from the closed-loop ratio x = T / (1 - T), at each frequency."""
    (x,) = _complex_finite("closed_to_return_ratio", x)
    with np.errstate(divide="ignore", invalid="ignore"):
        t = x / (1 + x)

    # Where |T| reaches 1 the loop may not hold its operating point, and a small-signal sweep about that point
    # shows nothing either way, so the bench fails here rather than print a figure.
    big = ~(np.abs(t) < 1)
    if np.any(big):
        raise MeasureError(f"closed-loop ratio {complex(x[big][0]):.6g} gives a return ratio of 1 or more")
    return t if t.ndim else complex(t)


def return_ratio(z_nn, z_np, z_pn, z_pp):
    """Return ratio T of a two-node loop from its transimpedances, at each frequency."""
    return closed_to_return_ratio(closed_loop_ratio(z_nn, z_np, z_pn, z_pp))


def check_span(frequency, low, high):
    """Fails unless a frequency sweep spans low to high."""
    # ngspice steps a decade sweep in floating point, so its ends may sit a few ulp inside the range.
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"sweep runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not {low:g} to {high:g} Hz")


def peak_return_ratio(frequency, t, low=1.0, high=1e9):
    """Largest |T| of a sweep that spans low to high, and the lowest frequency where it is reached."""
    frequency, t = _waveform(frequency, np.asarray(t, dtype=complex), "sweep", "frequency")
    check_span(frequency, low, high)

    # Below the first pole |T| is flat to the last digits of the data, so the frequency given is the lowest
    # one within TIE of the peak rather than the place of a rounding ripple.
    magnitude = np.abs(t)
    peak = magnitude.max()
    first = int(np.argmax(magnitude >= peak * (1 - TIE)))
    return float(peak), float(frequency[first])


# Start-up

def crossing_time(t_start, t_ramp, vdd_final, level=2.97):
    """Time at which a linear supply ramp from 0 V passes level."""
    t_start, t_ramp, vdd_final, level = _finite("crossing_time", t_start, t_ramp, vdd_final, level)
    if t_ramp < 0 or level <= 0:
        raise MeasureError(f"crossing_time needs a ramp time of 0 s or more and a level above 0 V, "
                           f"not {t_ramp:g} s and {level:g} V")
    if vdd_final < level:
        raise MeasureError(f"supply ramps to {vdd_final:g} V and never reaches {level:g} V")
    return t_start + t_ramp * level / vdd_final


def value_at(t, values, time):
    """A waveform's value at one time, linearly interpolated."""
    t, values = _waveform(t, np.asarray(values, dtype=float), "waveform", "time")
    (time,) = _finite("value_at", time)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:.6g} s lies outside the waveform, which runs from {t[0]:.6g} to {t[-1]:.6g} s")
    return float(np.interp(time, t, values))


def settle_pct(t, i, t_cross, i_final, delay=20e-6):
    """Distance of i from i_final in %, delay after t_cross."""
    (i_final,) = _finite("settle_pct", i_final)
    if i_final == 0:
        raise MeasureError("final current is zero")
    return 100 * abs(value_at(t, i, t_cross + delay) - i_final) / abs(i_final)


def settle_time(t, i, t_ref, i_final, tol_pct=1.0):
    """Time from t_ref to the last entry of i into the band of tol_pct about i_final, after which it stays there.
    A waveform already inside the band from t_ref on gives 0."""
    t, i = _waveform(t, np.asarray(i, dtype=float), "waveform", "time")
    t_ref, i_final, tol_pct = _finite("settle_time", t_ref, i_final, tol_pct)
    if i_final == 0 or not tol_pct > 0:
        raise MeasureError(f"settle_time needs a final current other than zero and a band above 0 %, "
                           f"not {i_final:g} A and {tol_pct:g} %")
    if not t[0] <= t_ref < t[-1]:
        raise MeasureError(f"{t_ref:.6g} s lies outside the waveform, which runs from {t[0]:.6g} to {t[-1]:.6g} s")

    later = t > t_ref
    off = np.r_[np.interp(t_ref, t, i), i[later]] - i_final
    t = np.r_[t_ref, t[later]]
    band = tol_pct / 100 * abs(i_final)
    outside = np.flatnonzero(np.abs(off) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"still {100 * abs(off[-1] / i_final):.3g} % from the final value at the waveform's end, "
                           f"{t[-1]:.6g} s, so it never settles within {tol_pct:g} %")

    # linear between the last point outside the band and the next one, to the edge that it left by
    edge = np.copysign(band, off[last])
    share = (off[last] - edge) / (off[last] - off[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - t_ref)


def slowest_settle(t, currents, t_ref, finals, tol_pct=1.0):
    """The latest settle_time of several outputs and the output's name, from waveforms and final values by name."""
    if not currents:
        raise MeasureError("no output to settle")
    missing = [name for name in currents if name not in finals]
    if missing:
        raise MeasureError(f"no final value of {', '.join(missing)}")
    times = {}
    for name, i in currents.items():
        try:
            times[name] = settle_time(t, i, t_ref, finals[name], tol_pct)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    name = max(times, key=times.get)
    return times[name], name


def check_final(i_late, i_dc, tol_pct=1.0, name="output"):
    """Raise unless the late transient current is within tol_pct of the DC value."""
    i_late, i_dc = _finite(f"check_final of {name}", i_late, i_dc)
    if i_dc == 0:
        raise MeasureError(f"{name}: DC current is zero")
    off = 100 * abs(i_late - i_dc) / abs(i_dc)
    if off > tol_pct:
        raise MeasureError(f"{name}: late current {i_late:.4g} A is {off:.3g} % from the DC value {i_dc:.4g} A, "
                           "so the loop did not start or restarted slowly")
    return off


def peak_ratio(t, i, t_start, i_final):
    """Largest value of i from t_start on, over i_final."""
    t, i = _waveform(t, np.asarray(i, dtype=float), "waveform", "time")
    t_start, i_final = _finite("peak_ratio", t_start, i_final)
    if not i_final > 0:
        raise MeasureError(f"final current is {i_final:g} A, not above zero")
    after = t >= t_start
    if not t[0] <= t_start < t[-1] or after.sum() < 2:
        raise MeasureError(f"{t_start:.6g} s leaves too little of the waveform, which runs from {t[0]:.6g} to {t[-1]:.6g} s")
    return float(i[after].max() / i_final)


def release_time(t, i, t_start, fraction=0.1):
    """Time from t_start to the last fall of i through fraction of its rise above its final value."""
    t, i = _waveform(t, np.asarray(i, dtype=float), "injector current", "time")
    t_start, fraction = _finite("release_time", t_start, fraction)
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction:g} is not between 0 and 1")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"{t_start:.6g} s lies outside the waveform, which runs from {t[0]:.6g} to {t[-1]:.6g} s")
    after = np.flatnonzero(t >= t_start)
    t, i = t[after], i[after]

    # Junction leakage at 125 C leaves a fraction of a nA on the lines once settled, so the level is taken
    # above the final value rather than above zero.
    final = i[-1]
    peak = i.max()
    if not peak > final:
        raise MeasureError(f"the injector never carries more than its final {final:.3g} A, so it never released")
    level = final + fraction * (peak - final)
    last = np.flatnonzero(i >= level)[-1]
    # linear between the last point above the level and the next one
    share = (i[last] - level) / (i[last] - i[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - t_start)


# Trim

def _trim_table(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] != CODES or currents.shape[1] == 0:
        raise MeasureError(f"trim table has shape {currents.shape}, not ({CODES}, outputs)")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("trim table holds a value that is not finite")
    return currents


def pick_trim_code(currents, target=10e-6, mid=16):
    """Best code for all outputs, with the output errors there and at mid, in %."""
    currents = _trim_table(currents)
    code = int(np.argmin(np.max(np.abs(currents - target), axis=1)))
    error_pct = 100 * (currents[code] - target) / target
    untrimmed_pct = 100 * np.abs(currents[mid] - target) / target
    return code, error_pct, untrimmed_pct


def check_trim_steps(currents, base_units=52, step_tol=0.25):
    """Raise unless every output rises by the expected step at every code."""
    currents = _trim_table(currents)
    if np.any(currents <= 0):
        raise MeasureError("trim table holds a current that is not positive")

    # At code n the summing diode is base_units + 31 - n units wide and the output goes as its inverse.
    low = np.arange(CODES - 1)
    expected = (1 / (base_units + 30 - low))[:, None]
    change = currents[1:] / currents[:-1] - 1

    falls = np.argwhere(change <= 0)
    if len(falls):
        code, output = falls[0]
        raise MeasureError(f"output {output} falls from code {code} to {code + 1}")
    wrong = np.argwhere(np.abs(change - expected) > step_tol * expected)
    if len(wrong):
        code, output = wrong[0]
        raise MeasureError(f"output {output} changes by {100 * change[code, output]:.3g} % from code {code} to {code + 1}, "
                           f"not {100 * expected[code, 0]:.3g} %")
