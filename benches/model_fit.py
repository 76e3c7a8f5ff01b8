"""Parameters of the Verilog-A model from block simulations, and its error against the transistors."""

import math

import numpy as np

from measure import MeasureError, code_of

TREF = 27.0
VREF = 3.3

# unit counts of the drawn core, as model/dorbias.va holds them
LOOP_UNITS = 5
PTAT_UNITS = 9
CTAT_UNITS = 12
BASE_UNITS = 52
SEGMENT_UNITS = 31
OUTPUT_UNITS = 67
MIRROR_UNITS = 74

# the compliance knee is placed where an output reaches this share of its flat current
KNEE_SHARE = 0.9


def _series(name, *arrays):
    """Equal-length finite 1-D arrays."""
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise MeasureError(f"{name} needs equal-length series, not shapes {[array.shape for array in arrays]}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"{name} holds a value that is not finite")
    return arrays


def fit_polynomial(x, y, degree, name="fit"):
    """Coefficients c0, c1, ... of y = c0 + c1 x + ..., by least squares, with one point to spare at least."""
    x, y = _series(name, x, y)
    if len(np.unique(x)) < degree + 2:
        raise MeasureError(f"{name} needs {degree + 2} distinct points for a degree-{degree} fit, "
                           f"not {len(np.unique(x))}")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def resistor_law(temps, resistance, degree=2):
    """R(T) = r0 (1 + r1 dT + r2 dT^2) about 27 C, as (r0, r1, r2)."""
    temps, resistance = _series("resistor_law", temps, resistance)
    if np.any(resistance <= 0):
        raise MeasureError("resistor_law needs positive resistances")
    c = fit_polynomial(temps - TREF, resistance, degree, "resistor_law")
    return float(c[0]), *(float(value / c[0]) for value in c[1:])


def _normalised(coefficients, dt):
    return 1 + sum(value * dt ** (power + 1) for power, value in enumerate(coefficients))


def _supply_split(temps, supplies, current, name):
    """Current at VREF against temperature, and its relative slope per volt, from two supplies."""
    temps, supplies, current = _series(name, temps, supplies, current)
    levels = np.unique(supplies)
    if len(levels) != 2:
        raise MeasureError(f"{name} needs exactly two supplies, not {len(levels)}")
    low, high = levels
    if not low < VREF < high:
        raise MeasureError(f"{name} needs supplies on both sides of {VREF} V, not {low:g} and {high:g} V")
    if np.any(current <= 0):
        raise MeasureError(f"{name} needs positive loop currents")

    grid = np.unique(temps)
    at_low, at_high = [], []
    for temp in grid:
        for level, column in ((low, at_low), (high, at_high)):
            match = current[(temps == temp) & (supplies == level)]
            if len(match) != 1:
                raise MeasureError(f"{name} has {len(match)} points at {temp:g} C and {level:g} V, not one")
            column.append(match[0])
    at_low, at_high = np.array(at_low), np.array(at_high)

    # linear in supply, so the value at VREF lies on the line between the two
    weight = (VREF - low) / (high - low)
    mid = at_low + weight * (at_high - at_low)
    slope = float(np.mean((at_high - at_low) / ((high - low) * mid)))
    return grid, mid, slope


def fit_ptat(temps, supplies, current, resistor):
    """PTAT loop: I_P = ip0 / (mu(T) R_P(T)^2) (1 + kvp (V - VREF)), with R_P(T) normalised to 27 C."""
    grid, mid, kvp = _supply_split(temps, supplies, current, "fit_ptat")
    r_p = _normalised(resistor[1:], grid - TREF)

    # 1 / (I_P R_P^2) is the mobility over ip0. A quadratic leaves 0.3 % at typical, because the mobility
    # goes as a power of T, so the polynomial is cubic.
    c = fit_polynomial(grid - TREF, 1 / (mid * r_p ** 2), 3, "fit_ptat")
    if c[0] <= 0:
        raise MeasureError("fit_ptat gives a loop current that is not positive at 27 C")
    return {"ip0": float(1 / c[0]), "mu1": float(c[1] / c[0]), "mu2": float(c[2] / c[0]),
            "mu3": float(c[3] / c[0]), "kvp": kvp}


def fit_ctat(temps, supplies, current, resistor):
    """CTAT loop: I_C = V_GS(T) / R_C(T) (1 + kvc (V - VREF)), with R_C(T) in ohms."""
    grid, mid, kvc = _supply_split(temps, supplies, current, "fit_ctat")
    r_c = resistor[0] * _normalised(resistor[1:], grid - TREF)
    c = fit_polynomial(grid - TREF, mid * r_c, 3, "fit_ctat")
    return {"vc0": float(c[0]), "vc1": float(c[1]), "vc2": float(c[2]), "vc3": float(c[3]), "kvc": kvc}


def ptat_current(p, temp, supply, resistor):
    dt = np.asarray(temp, dtype=float) - TREF
    mu = 1 + p["mu1"] * dt + p["mu2"] * dt ** 2 + p["mu3"] * dt ** 3
    return p["ip0"] / (mu * _normalised(resistor[1:], dt) ** 2) * (1 + p["kvp"] * (supply - VREF))


def ctat_current(p, temp, supply, resistor):
    dt = np.asarray(temp, dtype=float) - TREF
    v_gs = p["vc0"] + p["vc1"] * dt + p["vc2"] * dt ** 2 + p["vc3"] * dt ** 3
    return v_gs / (resistor[0] * _normalised(resistor[1:], dt)) * (1 + p["kvc"] * (supply - VREF))


def output_current(i_ptat, i_ctat, code=16):
    """Each output: the copies summed in the diode, scaled by the code law, at the ratio of 1."""
    if not 0 <= code <= 31:
        raise MeasureError(f"code {code} lies outside 0 to 31")
    i_sum = (PTAT_UNITS * np.asarray(i_ptat) + CTAT_UNITS * np.asarray(i_ctat)) / LOOP_UNITS
    return i_sum * OUTPUT_UNITS / (BASE_UNITS + SEGMENT_UNITS - code)


def loop_supply_share(i_supply, i_ptat, i_ctat, i_out):
    """kq: the supply current less out_mirror's feed and bias branches, per unit of the summed loop copies."""
    i_supply, i_ptat, i_ctat, i_out = _series("loop_supply_share", i_supply, i_ptat, i_ctat, i_out)
    i_sum = (PTAT_UNITS * i_ptat + CTAT_UNITS * i_ctat) / LOOP_UNITS
    if np.any(i_sum <= 0) or np.any(i_out <= 0):
        raise MeasureError("loop_supply_share needs positive loop and output currents")
    return (i_supply - MIRROR_UNITS / OUTPUT_UNITS * i_out) / i_sum


def fit_knee(voltage, current, supply):
    """Knee voltage and relative output conductance of a mirror output, from a sweep of its terminal voltage.

    The flat part, from 1.0 V to the supply less 1.0 V, gives the conductance about mid-supply. The knee is
    the tanh scale that passes through the point where the output reaches KNEE_SHARE of that line.
    """
    voltage, current = _series("fit_knee", voltage, current)
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("fit_knee needs an increasing voltage sweep")
    flat = (voltage >= 1.0) & (voltage <= supply - 1.0)
    c = fit_polynomial(voltage[flat], current[flat], 1, "fit_knee flat part")
    level = c[0] + c[1] * 0.5 * supply
    if level <= 0:
        raise MeasureError("fit_knee sees no output current in the flat part")
    conductance = float(c[1] / level)

    share = current / (level * (1 + conductance * (voltage - 0.5 * supply)))
    above = np.nonzero(share >= KNEE_SHARE)[0]
    if len(above) == 0 or above[0] == 0 or voltage[above[0] - 1] < 0:
        raise MeasureError(f"fit_knee finds no rise through {KNEE_SHARE:g} of the flat current from 0 V")
    k = above[0]
    v_share = float(np.interp(KNEE_SHARE, share[k - 1:k + 1], voltage[k - 1:k + 1]))
    return v_share / math.atanh(KNEE_SHARE), conductance


def check_point(supply_column, pins, code, supply, name="sweep"):
    """Raise unless a sweep ran at the supply and code asked for, read from its supply and trim4..trim0."""
    supply_column, *pins = _series(name, supply_column, *pins)
    if len(pins) != 5:
        raise MeasureError(f"{name} needs the five trim pins, not {len(pins)}")
    if not np.allclose(supply_column, supply, rtol=0, atol=1e-6):
        raise MeasureError(f"{name} runs at {supply_column[0]:g} V, not {supply:g} V")
    for row in np.transpose(pins):
        seen = code_of(row, supply)
        if seen != code:
            raise MeasureError(f"{name} runs at code {seen}, not {code}")


def error_pct(transistor, model):
    """Largest |model - transistor| / |transistor| in %, over the points of one output."""
    transistor, model = _series("error_pct", transistor, model)
    if len(transistor) == 0:
        raise MeasureError("error_pct has no points")
    if np.any(transistor == 0):
        raise MeasureError("error_pct meets a transistor current of zero")
    return float(100 * np.max(np.abs(model - transistor) / np.abs(transistor)))


def worst_output(errors):
    """Name and figure of the output with the largest error, from a mapping of name to error in %."""
    if not errors:
        raise MeasureError("worst_output has no outputs")
    for name, value in errors.items():
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"worst_output: {name} has error {value!r}")
    name = max(errors, key=errors.get)
    return name, errors[name]
