"""Short tests of the bench measurements and post scripts."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import (MeasureError, check_final, check_trim_steps, closed_loop_ratio, closed_to_return_ratio,
                     crossing_time, peak_ratio, peak_return_ratio, pick_trim_code, read_row, read_table, release_time,
                     return_ratio, settle_pct, settle_time, slowest_settle, value_at)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")
DC = (10.0e-6, 10.05e-6, 9.98e-6, 10.02e-6, 9.95e-6, 10.1e-6)


def write_table(path, names, rows):
    """Write a table in the layout of wrdata."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def loop_impedances(y11, y22, y12, y21):
    """z_nn, z_np, z_pn, z_pp of a two-node loop given by its admittances, at one or more frequencies."""
    y11, y22, y12, y21 = np.broadcast_arrays(*(np.asarray(y, dtype=complex) for y in (y11, y22, y12, y21)))
    z = np.linalg.inv(np.stack([np.stack([y11, y12], -1), np.stack([y21, y22], -1)], -2))
    return z[..., 0, 0], z[..., 0, 1], z[..., 1, 0], z[..., 1, 1]


# Sweeps of the stability case: 10 points a decade from 1 Hz to 1 GHz
SWEEP = np.logspace(0, 9, 91)


def single_pole(frequency, pole=1e5):
    """A loop with T = 0.5 / (1 + j f / pole)."""
    return loop_impedances(2e-5 * (1 + 1j * frequency / pole), 5e-5, -1e-5, -5e-5)


def resonant(frequency, peak=1e6, q=2.0):
    """A loop with T = 0.3 / (1 - u^2 + j u / q), whose |T| peaks at peak, 0.3 q / sqrt(1 - 1 / (4 q^2))."""
    u = frequency * np.sqrt(1 - 1 / (2 * q**2)) / peak
    return loop_impedances(4e-5 * (1 - u**2 + 1j * u / q), 2.5e-5, 1e-5, 3e-5)


RESONANT_PEAK = 0.6 / math.sqrt(1 - 1 / 16)


def trim_table(gains, hit=21, base_units=52):
    """Ideal output currents by code, gain 1 hitting 10 uA at code hit."""
    codes = np.arange(32)[:, None]
    return 10e-6 * np.asarray(gains)[None, :] * (base_units + 31 - hit) / (base_units + 31 - codes)


def swap_bits(table, first, second):
    """The table as seen through a code with two bits swapped."""
    order = []
    for code in range(32):
        one, two = code >> first & 1, code >> second & 1
        order.append(code & ~(1 << first | 1 << second) | one << second | two << first)
    return table[order]


def run_post(script, folder):
    """Run a post script as signoff does and return the finished process."""
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figures(text):
    """Figures printed as 'name = number', by name in order."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match or "=" not in line, line
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def copy_case(name, tmp_path):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def run_garbled(script, case, name, good, bad, tmp_path):
    """Run a post script on a copy of a case with one number of one file garbled."""
    path = copy_case(case, tmp_path) / name
    text = path.read_text()
    assert good in text
    path.write_text(text.replace(good, bad, 1))
    return run_post(script, path.parent)


# Tables

def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, ["time", "i_a", "i_b"], [[0, 1e-6, -2e-6], [1e-6, 3e-6, 4e-6]])
    table = read_table(path, ["i_a"])
    assert list(table) == ["time", "i_a", "i_b"]
    assert table["i_b"].tolist() == [-2e-6, 4e-6]


def test_read_table_scale_repeated(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, ["t_start", "t_start", "t_ramp"], [[1e-5, 1e-5, 0]])
    assert read_row(path) == {"t_start": 1e-5, "t_ramp": 0}


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time i_a\n",
    " 0.0 1e-6\n 1e-6 2e-6\n",
    " time i_a\n 0 1e-6\n 1e-6 2e-6x\n",
    " time i_a\n 0 1_000e-6\n",
    " time i_a\n 0 nan\n",
    " time i_a\n 0 -inf\n",
    " time i_a\n 0 1e-6\n 1e-6\n",
    " time i_a\n 0 1e-6 0\n",
    " frequency z z\n 1 2e5 -3e2\n",
])
def test_read_table_rejects(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "table.txt"
    write_table(path, ["time", "i_a"], [[0, 1e-6]])
    with pytest.raises(MeasureError, match="no column i_b"):
        read_table(path, ["i_a", "i_b"])


def test_read_row_needs_one_row(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, ["time", "i_a"], [[0, 1e-6], [1, 2e-6]])
    with pytest.raises(MeasureError, match="2 rows"):
        read_row(path)


# Loop stability

def test_return_ratio_half():
    z = loop_impedances(2e-5, 5e-5, -1e-5, -5e-5)
    assert closed_loop_ratio(*z) == pytest.approx(1.0)
    assert return_ratio(*z) == pytest.approx(0.5)


def test_return_ratio_fifth():
    z = loop_impedances(4e-5, 2.5e-5, 1e-5, 2e-5)
    assert return_ratio(*z) == pytest.approx(0.2)


def test_return_ratio_either_node():
    z_nn, z_np, z_pn, z_pp = loop_impedances(3e-5, 7e-5, -2e-5, -4e-5)
    assert return_ratio(z_pp, z_pn, z_np, z_nn) == pytest.approx(return_ratio(z_nn, z_np, z_pn, z_pp))


def test_closed_to_return_ratio():
    assert closed_to_return_ratio(1.0) == pytest.approx(0.5)
    assert closed_to_return_ratio(0.25) == pytest.approx(0.2)
    assert closed_to_return_ratio(1j) == pytest.approx(0.5 + 0.5j)
    for x in (-1.0, -3.0, -0.75, 2j - 1, math.nan, math.inf):
        with pytest.raises(MeasureError):
            closed_to_return_ratio(x)


@pytest.mark.parametrize("z", [
    (0, 0, 0, 0),
    (2e5, 1e5, 4e5, 2e5),
    (2e5, math.nan, 1e5, 1e5),
    (2e5, 1e5, math.inf, 1e5),
    loop_impedances(1e-5, 1e-5, -2e-5, -2e-5),
])
def test_return_ratio_rejects(z):
    with pytest.raises(MeasureError):
        return_ratio(*z)


def test_peak_single_pole():
    t = return_ratio(*single_pole(SWEEP))
    assert t[0] == pytest.approx(0.5 / (1 + 1j * 1e-5), rel=1e-9)
    assert t[50] == pytest.approx(0.5 / (1 + 1j), rel=1e-9)
    peak, frequency = peak_return_ratio(SWEEP, t)
    assert peak == pytest.approx(0.5 / abs(1 + 1j * 1e-5), rel=1e-9)
    assert frequency == 1.0


def test_peak_middle():
    peak, frequency = peak_return_ratio(SWEEP, return_ratio(*resonant(SWEEP)))
    assert peak == pytest.approx(RESONANT_PEAK, rel=1e-6)
    assert frequency == pytest.approx(1e6)
    assert return_ratio(*resonant(SWEEP))[0] == pytest.approx(0.3, rel=1e-6)


def test_peak_either_order():
    frequency = np.array([1.0, 1e3, 1e6, 1e9])
    for t, expected in (([0.2, 0.5, 0.3, 0.4], (0.5, 1e3)), ([0.4, 0.3, 0.5, 0.2], (0.5, 1e6)),
                        ([0.1, 0.2, 0.3, 0.7j], (0.7, 1e9)), ([-0.7, 0.3, 0.2, 0.1], (0.7, 1.0))):
        assert peak_return_ratio(frequency, t) == pytest.approx(expected)


def test_peak_flat_below_pole():
    # a rounding ripple on the flat part keeps the lowest frequency, a real rise does not
    frequency = np.array([1.0, 10.0, 100.0, 1e9])
    assert peak_return_ratio(frequency, [0.6, 0.6 + 1e-8, 0.59, 0.1]) == pytest.approx((0.6 + 1e-8, 1.0))
    assert peak_return_ratio(frequency, [0.6, 0.6 + 1e-4, 0.59, 0.1]) == pytest.approx((0.6 + 1e-4, 10.0))


def test_peak_catches_closed_loop_slip(monkeypatch):
    # Reporting x = T / (1 - T) in place of T reads 1.0 for this loop, against 0.5.
    monkeypatch.setattr(measure, "closed_to_return_ratio", lambda x: x)
    peak, _ = peak_return_ratio(SWEEP, measure.return_ratio(*single_pole(SWEEP)))
    assert peak == pytest.approx(1.0, rel=1e-4)
    assert peak != pytest.approx(0.5, rel=0.05)


@pytest.mark.parametrize("frequency, t", [
    (SWEEP[:-10], np.full(81, 0.5)),
    (SWEEP[10:], np.full(81, 0.5)),
    (SWEEP[::-1], np.full(91, 0.5)),
    (SWEEP, np.full(90, 0.5)),
    (SWEEP[:1], [0.5]),
    (SWEEP, np.r_[np.full(90, 0.5), math.nan]),
    (np.r_[SWEEP[:45], SWEEP[44:-1]], np.full(91, 0.5)),
])
def test_peak_rejects(frequency, t):
    with pytest.raises(MeasureError):
        peak_return_ratio(frequency, t)


# Start-up

def test_crossing_time():
    assert crossing_time(10e-6, 10e-6, 3.3) == pytest.approx(19e-6)
    assert crossing_time(10e-6, 1e-3, 2.97) == 10e-6 + 1e-3
    assert crossing_time(50e-6, 0, 3.3) == 50e-6


def test_crossing_time_rejects():
    with pytest.raises(MeasureError, match="never reaches"):
        crossing_time(10e-6, 10e-6, 2.9)
    for args in ((10e-6, -1e-6, 3.3), (math.nan, 1e-6, 3.3)):
        with pytest.raises(MeasureError):
            crossing_time(*args)


def test_settle_first_order():
    t_cross, tau, final = 19e-6, 5e-6, 10e-6
    t = np.linspace(0, 100e-6, 20001)
    i = np.where(t < t_cross, 0, final * (1 - np.exp(-(t - t_cross) / tau)))
    assert settle_pct(t, i, t_cross, final) == pytest.approx(100 * math.exp(-4), rel=1e-3)
    assert settle_pct(t, i, t_cross, final, delay=10e-6) == pytest.approx(100 * math.exp(-2), rel=1e-3)


def test_settle_rejects():
    t = np.linspace(0, 30e-6, 31)
    i = np.full_like(t, 10e-6)
    with pytest.raises(MeasureError, match="outside"):
        settle_pct(t, i, 19e-6, 10e-6)
    with pytest.raises(MeasureError, match="outside"):
        settle_pct(t + 50e-6, i, 19e-6, 10e-6)
    for final in (0, math.nan):
        with pytest.raises(MeasureError):
            settle_pct(t, i, 5e-6, final)
    with pytest.raises(MeasureError):
        settle_pct(t, i[:-1], 5e-6, 10e-6)
    with pytest.raises(MeasureError, match="does not increase"):
        settle_pct(np.r_[t[:10], t[9:-1]], i, 5e-6, 10e-6)
    assert value_at(t, i, 30e-6) == 10e-6


# Settling time

def exponential(t, t_start, tau, final=10e-6):
    return np.where(t < t_start, 0, final * (1 - np.exp(-(t - t_start) / tau)))


def test_settle_time_exponential():
    # a first-order rise from 10 us enters 1 % after tau ln 100, counted here from 19 us
    t = np.linspace(0, 100e-6, 20001)
    i = exponential(t, 10e-6, 5e-6)
    assert settle_time(t, i, 19e-6, 10e-6) == pytest.approx(10e-6 + 5e-6 * math.log(100) - 19e-6, rel=1e-4)
    assert settle_time(t, i, 10e-6, 10e-6, tol_pct=2.0) == pytest.approx(5e-6 * math.log(50), rel=1e-4)
    assert settle_time(t, -i, 10e-6, -10e-6) == pytest.approx(5e-6 * math.log(100), rel=1e-4)


@pytest.mark.parametrize("bump", [0.5e-6, -0.5e-6])
def test_settle_time_last_entry(bump):
    # inside the band from 19.9 us, out again by a bump of 5 % from 41 us, back in at 49 us
    t = np.linspace(0, 60e-6, 601)
    i = np.interp(t, [0, 10e-6, 20e-6, 40e-6, 45e-6, 50e-6, 60e-6],
                  [0, 0, 10e-6, 10e-6, 10e-6 + bump, 10e-6, 10e-6])
    assert settle_time(t, i, 0, 10e-6) == pytest.approx(49e-6, rel=1e-6)
    assert settle_time(t, i, 42e-6, 10e-6) == pytest.approx(7e-6, rel=1e-6)
    assert settle_time(t, i, 50e-6, 10e-6) == 0


def test_settle_time_interpolates_across_the_band():
    # from 3 % above to 0.5 % below in one step: the entry is where the line passes the upper edge
    t = np.array([0, 10e-6, 20e-6, 30e-6])
    i = np.array([10.3e-6, 10.3e-6, 9.95e-6, 9.95e-6])
    assert settle_time(t, i, 0, 10e-6) == pytest.approx(10e-6 + 10e-6 * 0.2 / 0.35, rel=1e-9)


def test_settle_time_never_settles():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, exponential(t, 10e-6, 30e-6), 19e-6, 10e-6)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, np.where(t < 100e-6, 10e-6, 10.2e-6), 19e-6, 10e-6)


def test_settle_time_rejects():
    t = np.linspace(0, 100e-6, 1001)
    i = exponential(t, 10e-6, 5e-6)
    for t_ref in (-1e-6, 100e-6, math.nan):
        with pytest.raises(MeasureError):
            settle_time(t, i, t_ref, 10e-6)
    for final in (0, math.nan):
        with pytest.raises(MeasureError):
            settle_time(t, i, 10e-6, final)
    with pytest.raises(MeasureError):
        settle_time(t, i, 10e-6, 10e-6, tol_pct=0)
    with pytest.raises(MeasureError):
        settle_time(t, i[:-1], 10e-6, 10e-6)
    with pytest.raises(MeasureError, match="not finite"):
        settle_time(t, np.where(t > 50e-6, math.nan, i), 10e-6, 10e-6)
    with pytest.raises(MeasureError, match="does not increase"):
        settle_time(np.r_[t[:10], t[9:-1]], i, 10e-6, 10e-6)


@pytest.mark.parametrize("names", [("isnk0", "isrc0"), ("isrc0", "isnk0")])
def test_slowest_settle_either_order(names):
    t = np.linspace(0, 100e-6, 20001)
    waves = {"isnk0": exponential(t, 10e-6, 2e-6, 9.9e-6), "isrc0": exponential(t, 10e-6, 5e-6, 10.1e-6)}
    finals = {"isnk0": 9.9e-6, "isrc0": 10.1e-6}
    time, name = slowest_settle(t, {name: waves[name] for name in names}, 10e-6, finals)
    assert name == "isrc0"
    assert time == pytest.approx(5e-6 * math.log(100), rel=1e-4)


def test_slowest_settle_rejects():
    t = np.linspace(0, 100e-6, 1001)
    i = exponential(t, 10e-6, 5e-6)
    with pytest.raises(MeasureError, match="no output"):
        slowest_settle(t, {}, 10e-6, {})
    with pytest.raises(MeasureError, match="isrc1"):
        slowest_settle(t, {"isnk0": i, "isrc1": i}, 10e-6, {"isnk0": 10e-6})
    with pytest.raises(MeasureError, match="isrc1"):
        slowest_settle(t, {"isnk0": i, "isrc1": 0.9 * i}, 10e-6, {"isnk0": 10e-6, "isrc1": 10e-6})


def test_check_final():
    assert check_final(10.05e-6, 10e-6) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="isrc1"):
        check_final(9.5e-6, 10e-6, name="isrc1")
    for late, dc in ((math.nan, 10e-6), (10e-6, 0)):
        with pytest.raises(MeasureError):
            check_final(late, dc)



# Start-up peak and release

def test_peak_ratio_overshoot():
    # a second-order step to 10 uA with 30 % overshoot
    t = np.linspace(0, 50e-6, 5001)
    zeta = 0.358
    wn = 2 * math.pi * 200e3
    wd = wn * math.sqrt(1 - zeta ** 2)
    i = 10e-6 * (1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t)))
    overshoot = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert peak_ratio(t, i, 0, 10e-6) == pytest.approx(1 + overshoot, rel=1e-4)
    assert peak_ratio(t, i, 0, 5e-6) == pytest.approx(2 * (1 + overshoot), rel=1e-4)


@pytest.mark.parametrize("first, second", [(25e-6, 14e-6), (14e-6, 25e-6)])
def test_peak_ratio_larger_bump(first, second):
    t = np.linspace(0, 40e-6, 401)
    i = np.full_like(t, 10e-6)
    i[100], i[250] = first, second
    assert peak_ratio(t, i, 0, 10e-6) == pytest.approx(2.5)


def test_peak_ratio_from_start():
    # what happens before the event does not count
    t = np.linspace(0, 40e-6, 401)
    i = np.full_like(t, 10e-6)
    i[50] = 30e-6
    assert peak_ratio(t, i, 10e-6, 10e-6) == pytest.approx(1.0)
    assert peak_ratio(t, i, 0, 10e-6) == pytest.approx(3.0)


def test_peak_ratio_rejects():
    t = np.linspace(0, 40e-6, 401)
    i = np.full_like(t, 10e-6)
    for final in (0, -10e-6, math.nan):
        with pytest.raises(MeasureError):
            peak_ratio(t, i, 0, final)
    with pytest.raises(MeasureError):
        peak_ratio(t, i, 40e-6, 10e-6)
    with pytest.raises(MeasureError):
        peak_ratio(t, i[:-1], 0, 10e-6)
    with pytest.raises(MeasureError):
        peak_ratio(t, np.where(t > 20e-6, math.nan, i), 0, 10e-6)


def test_release_time_linear_fall():
    # 1 uA from the event until 5 us, then falling to zero at 15 us: 10 % of the peak at 14 us
    t = np.linspace(0, 30e-6, 301)
    i = np.interp(t, [0, 2e-6, 5e-6, 15e-6, 30e-6], [0, 0, 1e-6, 0, 0])
    assert release_time(t, i, 2e-6) == pytest.approx(12e-6, rel=1e-6)
    assert release_time(t, i, 2e-6, fraction=0.5) == pytest.approx(8e-6, rel=1e-6)

    # a leakage floor that stays once settled moves nothing
    assert release_time(t, i + 0.2e-9, 2e-6) == pytest.approx(12e-6, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1e-6, 0.3e-6), (0.3e-6, 1e-6)])
def test_release_time_last_fall(first, second):
    # two pulses: the release is the fall of the later one through 10 % of the larger peak
    t = np.linspace(0, 30e-6, 3001)
    i = np.where((t >= 2e-6) & (t < 5e-6), first, 0) + np.where((t >= 10e-6) & (t < 20e-6), second, 0)
    assert release_time(t, i, 0) == pytest.approx(20e-6, abs=0.02e-6)


def test_release_time_rejects():
    t = np.linspace(0, 30e-6, 301)
    with pytest.raises(MeasureError):
        release_time(t, np.zeros_like(t), 0)
    with pytest.raises(MeasureError):
        release_time(t, np.full_like(t, 1e-6), 0)
    with pytest.raises(MeasureError):
        release_time(t, np.minimum(t * 1e-1, 1e-6), 0)
    with pytest.raises(MeasureError):
        release_time(t, np.exp(-t / 1e-6), 31e-6)
    with pytest.raises(MeasureError):
        release_time(t, np.exp(-t / 1e-6), 0, fraction=1.5)
    with pytest.raises(MeasureError):
        release_time(t[::-1], np.exp(-t / 1e-6), 0)


# Trim

def test_trim_ideal():
    table = trim_table([0.995, 1.0, 1.005])
    check_trim_steps(table)
    code, error, untrimmed = pick_trim_code(table)
    assert code == 21
    assert error == pytest.approx([-0.5, 0.0, 0.5], abs=1e-9)
    expected = [100 * abs(gain * (52 + 31 - 21) / (52 + 31 - 16) - 1) for gain in (0.995, 1.0, 1.005)]
    assert untrimmed == pytest.approx(expected)


def test_trim_pick_worst_output():
    table = np.full((32, 2), 11e-6)
    table[7] = [10.2e-6, 9.8e-6]
    table[9] = [10.01e-6, 9.75e-6]
    for order in ([0, 1], [1, 0]):
        code, error, _ = pick_trim_code(table[:, order])
        assert code == 7
        assert error == pytest.approx(np.array([2.0, -2.0])[order])


def test_trim_steps_reject():
    table = trim_table([0.98, 1.0, 1.01, 1.02])
    check_trim_steps(table)
    for bad in (table[::-1], swap_bits(table, 0, 1), swap_bits(table, 2, 4), table[:31]):
        with pytest.raises(MeasureError):
            check_trim_steps(bad)
    with pytest.raises(MeasureError, match="changes by"):
        check_trim_steps(trim_table([0.98, 1.0, 1.01, 1.02], base_units=26))
    holed = table.copy()
    holed[12, 3] = math.nan
    for bad in (table[:31], holed):
        with pytest.raises(MeasureError):
            pick_trim_code(bad)
        with pytest.raises(MeasureError):
            check_trim_steps(bad)


# Stability post script

def stability_case(tmp_path, change=None):
    """The stability case in tmp_path, with its table changed in place by change."""
    path = copy_case("stability_good", tmp_path) / "stability.txt"
    if change:
        table = read_table(path)
        change(table)
        names = ["frequency_hz"] + list(table)
        write_table(path, names, np.column_stack([table[name] for name in names]))
    return path.parent


def test_stability_post():
    done = run_post("stability_post.py", CASES / "stability_good")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["loop_gain"] == pytest.approx([0.5, RESONANT_PEAK], rel=1e-5)
    assert found["loop_gain_hz"] == pytest.approx([1.0, 1e6])


def test_stability_post_loops_swapped(tmp_path):
    def swap(table):
        for name in [name for name in table if "_ptat_" in name]:
            other = name.replace("_ptat_", "_ctat_")
            table[name], table[other] = table[other], table[name]

    done = run_post("stability_post.py", stability_case(tmp_path, swap))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["loop_gain"] == pytest.approx([RESONANT_PEAK, 0.5], rel=1e-5)
    assert found["loop_gain_hz"] == pytest.approx([1e6, 1.0])


def test_stability_post_missing(tmp_path):
    done = run_post("stability_post.py", tmp_path)
    assert done.returncode != 0
    assert "stability.txt" in done.stderr


def test_stability_post_garbled(tmp_path):
    path = copy_case("stability_good", tmp_path) / "stability.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e+0", "e+O", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_post("stability_post.py", path.parent)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_stability_post_no_imaginary_part(tmp_path):
    done = run_post("stability_post.py", stability_case(tmp_path, lambda table: table.pop("z_pn_ctat_imag")))
    assert done.returncode != 0
    assert "z_pn_ctat_imag" in done.stderr


def test_stability_post_short_sweep(tmp_path):
    path = copy_case("stability_good", tmp_path) / "stability.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    done = run_post("stability_post.py", path.parent)
    assert done.returncode != 0
    assert "sweep runs" in done.stderr


def test_stability_post_dead_loop(tmp_path):
    # An off loop raises nothing here, so its loop gain near zero is left to the limit in signoff.
    def dead(table):
        for term, value in (("z_nn", 1e12), ("z_np", 1e3), ("z_pn", 1e3), ("z_pp", 1e12)):
            table[f"{term}_ptat_real"] = np.full_like(table[f"{term}_ptat_real"], value)
            table[f"{term}_ptat_imag"] = np.zeros_like(table[f"{term}_ptat_imag"])

    done = run_post("stability_post.py", stability_case(tmp_path, dead))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["loop_gain"] == pytest.approx([1e-18, RESONANT_PEAK], rel=1e-5)


# Start-up post script

def test_startup_post():
    done = run_post("startup_post.py", CASES / "startup_good")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    # Each case waveform sits k steps off the DC value of output k at the settling time.
    steps = {"ramp10u": 1e-8, "ramp1m": 2e-8, "pdrelease": 3e-8}
    expected = [100 * k * step / dc for step in steps.values() for k, dc in enumerate(DC, 1)]
    assert found["settle_pct"] == pytest.approx(expected, rel=1e-3)

    # One output of each event overshoots; in the 1 ms ramp every output sits above its DC value at 930 us.
    ramp1m = np.array([12.0, 10.09, 10.04, 10.10, 10.05, 10.22]) * 1e-6 / DC
    peaks = [1, 1, 14e-6 / DC[2], 1, 1, 1] + list(ramp1m) + [1, 1, 1, 1, 30e-6 / DC[4], 1]
    assert found["startup_peak"] == pytest.approx(peaks, rel=1e-3)
    assert found["release_us"] == pytest.approx([25, 83.9, 916, 930, 24, 86], rel=1e-3)

    # Last to settle within 1 %: isrc1 rising from 5 to 10.04 uA over 19 to 39 us on the 10 us ramp; isnk0 out
    # again at 930 us and back in at 997.5 us on the 1 ms ramp, 910 us after the start; isrc1 rising from 9.74 uA
    # at 60 us to its DC value at 80 us after the pd release at 50 us.
    ramp10u = 20 * (0.99 * DC[5] - 5e-6) / (10.04e-6 - 5e-6)
    pdrelease = 10 + 20 * (1 - 0.01 * DC[5] / (DC[5] - 9.74e-6))
    assert found["settle_time_us"] == pytest.approx([ramp10u, 87.5, pdrelease], rel=1e-3)
    assert re.findall(r"(\w+) settles last", done.stdout) == ["isrc1", "isnk0", "isrc1"]
    assert found["pd_leak_ua"] == pytest.approx([4.5e-6])
    assert found["pd_idd_ua"] == pytest.approx([1.5e-4])


def test_startup_post_settled_before_the_supply_passes(tmp_path):
    # a ramp starting at 100 us passes 2.97 V at 1 ms, when every output of the case has its DC value
    path = copy_case("startup_good", tmp_path) / "startup_ramp1m_param.txt"
    row = read_row(path) | {"t_start": 100e-6}
    write_table(path, list(row), [list(row.values())])
    done = run_post("startup_post.py", path.parent)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_time_us"][1] == 0
    assert "ramp1m: every output is already within 1 %" in done.stdout


def test_startup_post_missing(tmp_path):
    folder = copy_case("startup_good", tmp_path)
    (folder / "startup_ramp1m_param.txt").unlink()
    done = run_post("startup_post.py", folder)
    assert done.returncode != 0
    assert "startup_ramp1m_param.txt" in done.stderr


# an output current, an injector current and a final value, each garbled in one place
@pytest.mark.parametrize("name, good, bad", [("startup_ramp10u.txt", "9.95000000e-06", "9.95000000e-O6"),
                                             ("startup_ramp1m.txt", "2.00000000e-07", "2.00000000e-0.7"),
                                             ("startup_dc.txt", "1.01000000e-05", "1.01000000e+-05")])
def test_startup_post_garbled(tmp_path, name, good, bad):
    done = run_garbled("startup_post.py", "startup_good", name, good, bad, tmp_path)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_startup_post_no_injector(tmp_path):
    path = copy_case("startup_good", tmp_path) / "startup_pdrelease.txt"
    table = read_table(path)
    del table["i_inj_c"]
    write_table(path, list(table), np.column_stack(list(table.values())))
    done = run_post("startup_post.py", path.parent)
    assert done.returncode != 0
    assert "i_inj_c" in done.stderr


def test_startup_post_dead_loop(tmp_path):
    path = copy_case("startup_good", tmp_path) / "startup_ramp1m.txt"
    table = read_table(path)
    rows = np.column_stack([table["time"]] + [1e-4 * table[f"i_{output}"] for output in OUTPUTS] + [table["i_inj_p"], table["i_inj_c"]])
    write_table(path, list(table), rows)
    done = run_post("startup_post.py", path.parent)
    assert done.returncode != 0
    assert "ramp1m isnk0" in done.stderr


@pytest.mark.parametrize("name, value, file", [
    ("i_ptat", 1e-10, "startup_dc.txt"),
    ("i_isrc1", 2e-8, "startup_pd.txt"),
    ("idd", 2e-6, "startup_pd.txt"),
])
def test_startup_post_limits(tmp_path, name, value, file):
    path = copy_case("startup_good", tmp_path) / file
    row = read_row(path) | {name: value}
    write_table(path, list(row), [list(row.values())])
    done = run_post("startup_post.py", path.parent)
    assert done.returncode != 0
    assert name in done.stderr


# Trim post script

def write_trim(folder, table):
    folder.mkdir(exist_ok=True)
    rows = [[code * 1e-9, code, *table[code]] for code in range(32)]
    write_table(folder / "trim.txt", ["v-sweep", "code", *(f"i_{name}" for name in OUTPUTS)], rows)
    return folder


def test_trim_post(tmp_path):
    gains = [1.0, 1.002, 0.998, 1.001, 0.999, 1.003]
    done = run_post("trim_post.py", write_trim(tmp_path / "good", trim_table(gains, hit=21)))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["trim_code"] == [21]
    assert len(found["error_pct"]) == 6 and max(found["error_pct"]) < 0.31
    # mid-code is five codes below the hit: 62 / 67 of 10 uA, 7.5 % low
    assert all(7.0 < value < 8.0 for value in found["untrimmed_pct"])


def test_trim_post_rejects(tmp_path):
    table = trim_table([1.0] * 6)
    reversed_code = run_post("trim_post.py", write_trim(tmp_path / "reversed", table[::-1]))
    assert reversed_code.returncode != 0 and "falls" in reversed_code.stderr

    swapped = run_post("trim_post.py", write_trim(tmp_path / "swapped", swap_bits(table, 3, 4)))
    assert swapped.returncode != 0

    missing = tmp_path / "missing"
    missing.mkdir()
    assert run_post("trim_post.py", missing).returncode != 0

    garbled = write_trim(tmp_path / "garbled", table)
    text = (garbled / "trim.txt").read_text().splitlines()
    text[5] = text[5].replace("e-06", "e-0x", 1)
    (garbled / "trim.txt").write_text("\n".join(text) + "\n")
    assert run_post("trim_post.py", garbled).returncode != 0


# ngspice runs

DIODE = "* run_ngspice case\nv1 a 0 1\nr1 a b 1k\nd1 b 0 dmod\n.model dmod d is=1e-14{extra}\n{body}.control\nop\nprint v(b)\n.endc\n.end\n"


def test_run_ngspice_returns_the_log(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text(DIODE.format(extra="", body=""))
    text = measure.run_ngspice(deck)
    assert "v(b) = " in text
    assert (tmp_path / "good.log").read_text() == text


@pytest.mark.parametrize("extra, body, name", [
    ("", "x1 a 0 nosuch\n", "unknown subcircuit"),
    (" bogus=1", "", "unknown model parameter"),
])
def test_run_ngspice_fails(tmp_path, extra, body, name):
    deck = tmp_path / "bad.sp"
    deck.write_text(DIODE.format(extra=extra, body=body))
    with pytest.raises(MeasureError, match="ngspice failed"):
        measure.run_ngspice(deck)
