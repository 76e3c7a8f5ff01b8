"""Short tests of the supply-rejection measurement and its post script."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_table
from psrr_post import HIGH, TOP, peak_change

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "psrr_good"

# The case's outputs are band-passes a j u / (1 + j u)^2 with u = f / f0, whose magnitude peaks at f0 with a / 2,
# sized for these peaks (% per 100 mV) on 20 points a decade from 1 Hz to 1 GHz. isrc1 also carries a resonance
# of 0.7 % at 10^8.5 Hz (resonance below), which is its peak above 100 MHz.
PEAKS = {"isnk0": (2.0, 1e6), "isnk1": (0.3, 1e4), "isnk2": (0.05, 100.0), "isnk3": (0.8, 1e6),
         "isrc0": (1.0, 1e7), "isrc1": (0.4, 1e3)}
ABOVE = {"isrc1": (0.7, 10 ** 8.5)}
SWEEP = 10 ** (np.arange(161) / 20)
WIDE = 10 ** (np.arange(181) / 20)


def band(frequency, peak_pct, f0, dc=10e-6):
    u = frequency / f0
    return 2 * peak_pct * dc / 10 * 1j * u / (1 + 1j * u) ** 2


def resonance(frequency, peak_pct, f0, dc=10e-6, q=2.0):
    """A second-order band-pass whose magnitude peaks at f0 with peak_pct, and falls faster the higher q is."""
    u = frequency / f0
    return peak_pct * dc / 10 * (1j * u / q) / (1 - u**2 + 1j * u / q)


def above_band(name):
    """Peak of a case output from 100 MHz to 1 GHz and its frequency."""
    if name in ABOVE:
        return ABOVE[name]
    peak_pct, f0 = PEAKS[name]
    u = HIGH / f0
    return 2 * peak_pct * u / (1 + u**2), HIGH


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "psrr_post.py")], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def post_fails(folder, text):
    done = run_post(folder)
    assert done.returncode != 0
    assert text in done.stderr


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def copy_case(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "psrr_good"))


# Peak of one output

def test_peak_known():
    percent, frequency = peak_change(SWEEP, band(SWEEP, 2.0, 1e6), 10e-6)
    assert percent == pytest.approx(2.0, rel=1e-9)
    assert frequency == pytest.approx(1e6)


def test_peak_scales_with_dc():
    percent, _ = peak_change(SWEEP, band(SWEEP, 2.0, 1e6), 20e-6)
    assert percent == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("low, high", [((1.0, 1e2), (0.6, 1e7)), ((0.6, 1e2), (1.0, 1e7))])
def test_peak_of_two_humps_either_order(low, high):
    change = band(SWEEP, *low) + band(SWEEP, *high)
    percent, frequency = peak_change(SWEEP, change, 10e-6)
    worst = max(low, high)
    assert percent == pytest.approx(worst[0], rel=1e-3)
    assert frequency == pytest.approx(worst[1])


def test_peak_at_the_band_edge():
    percent, frequency = peak_change(SWEEP, 1e-8 * SWEEP / 1e8, 10e-6)
    assert percent == pytest.approx(0.01)
    assert frequency == pytest.approx(1e8)


@pytest.mark.parametrize("dc", [0.0, -10e-6, 1e-9, float("nan")])
def test_peak_needs_a_running_output(dc):
    with pytest.raises(MeasureError):
        peak_change(SWEEP, band(SWEEP, 2.0, 1e6), dc)


@pytest.mark.parametrize("sweep", [SWEEP[1:], SWEEP[:-1]])
def test_peak_needs_the_whole_band(sweep):
    with pytest.raises(MeasureError):
        peak_change(sweep, band(sweep, 2.0, 1e6), 10e-6)


# Peak above the band

def test_peak_above_band_known():
    change = band(WIDE, 2.0, 1e4) + resonance(WIDE, 0.6, 10 ** 8.5)
    percent, frequency = peak_change(WIDE, change, 10e-6, HIGH, TOP)
    assert percent == pytest.approx(0.6, rel=1e-6)
    assert frequency == pytest.approx(10 ** 8.5)
    percent, frequency = peak_change(WIDE, change, 10e-6)
    assert percent == pytest.approx(2.0, rel=1e-6)
    assert frequency == pytest.approx(1e4)


def test_peak_above_band_rising_to_the_end():
    percent, frequency = peak_change(WIDE, 1e-8 * WIDE / 1e8, 10e-6, HIGH, TOP)
    assert percent == pytest.approx(0.1)
    assert frequency == pytest.approx(1e9)


# A sharp resonance one point from 100 MHz on either side: each band sees only its shoulder at 100 MHz.
@pytest.mark.parametrize("f0, inside, outside", [(10 ** 7.95, (1.0, HIGH), (HIGH, TOP)),
                                                 (10 ** 8.05, (HIGH, TOP), (1.0, HIGH))])
def test_band_split_at_100_mhz(f0, inside, outside):
    change = resonance(WIDE, 1.5, f0, q=20)
    shoulder = 1.5 * abs(resonance(HIGH, 1.0, f0, dc=10, q=20))
    assert shoulder < 0.75

    percent, frequency = peak_change(WIDE, change, 10e-6, *inside)
    assert percent == pytest.approx(1.5, rel=1e-6)
    assert frequency == pytest.approx(f0)
    percent, frequency = peak_change(WIDE, change, 10e-6, *outside)
    assert percent == pytest.approx(shoulder, rel=1e-9)
    assert frequency == pytest.approx(HIGH)


@pytest.mark.parametrize("sweep", [WIDE[:-1], WIDE[:170], SWEEP])
def test_peak_above_band_needs_1_ghz(sweep):
    with pytest.raises(MeasureError, match="not 1e\\+08 to 1e\\+09 Hz"):
        peak_change(sweep, band(sweep, 2.0, 1e6), 10e-6, HIGH, TOP)


def test_peak_rejects_nan():
    change = band(SWEEP, 2.0, 1e6)
    change[50] = np.nan
    with pytest.raises(MeasureError):
        peak_change(SWEEP, change, 10e-6)


# Post script

def test_post():
    done = run_post(CASE)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["psrr_pct"] == pytest.approx([peak for peak, _ in PEAKS.values()], rel=1e-6)
    assert found["psrr_hz"] == pytest.approx([f0 for _, f0 in PEAKS.values()], rel=1e-6)
    assert found["psrr_hf_pct"] == pytest.approx([above_band(name)[0] for name in PEAKS], rel=1e-6)
    assert found["psrr_hf_hz"] == pytest.approx([above_band(name)[1] for name in PEAKS], rel=1e-6)


def test_post_sweep_short_of_1_ghz(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "psrr.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    post_fails(folder, "not 1 to 1e+09 Hz")


def test_post_outputs_swapped(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "psrr.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    swapped = [name.replace("isnk0", "@").replace("isrc0", "isnk0").replace("@", "isrc0") for name in names]
    path.write_text(" ".join(swapped) + "\n" + "\n".join(lines[1:]) + "\n")
    dc = folder / "psrr_dc.txt"
    dc.write_text(dc.read_text().replace("isnk0", "@").replace("isrc0", "isnk0").replace("@", "isrc0"))
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["psrr_pct"][0] == pytest.approx(1.0, rel=1e-6)
    assert found["psrr_pct"][4] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("name", ["psrr.txt", "psrr_dc.txt"])
def test_post_missing(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    post_fails(folder, name)


def test_post_garbled(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "psrr.txt"
    lines = path.read_text().splitlines()
    lines[60] = lines[60].replace("e-", "e_", 1)
    path.write_text("\n".join(lines) + "\n")
    post_fails(folder, "not a number")


def test_post_missing_column(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "psrr.txt"
    table = read_table(path)
    names = [name for name in table if name != "isrc1_imag"]
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows))
    post_fails(folder, "isrc1_imag")


def test_post_dead_output(tmp_path):
    folder = copy_case(tmp_path)
    dc = folder / "psrr_dc.txt"
    dc.write_text(dc.read_text().replace("9.8000000000e-06", "0.0000000000e+00"))
    post_fails(folder, "not a running output")
