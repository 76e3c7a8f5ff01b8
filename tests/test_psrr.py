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
from psrr_post import peak_change

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "psrr_good"

# The case's outputs are band-passes a j u / (1 + j u)^2 with u = f / f0, whose magnitude peaks at f0 with a / 2,
# sized for these peaks (% per 100 mV) on 20 points a decade from 1 Hz to 100 MHz.
PEAKS = {"isnk0": (2.0, 1e6), "isnk1": (0.3, 1e4), "isnk2": (0.05, 100.0), "isnk3": (0.8, 1e6),
         "isrc0": (1.0, 1e7), "isrc1": (0.4, 1e3)}
SWEEP = 10 ** (np.arange(161) / 20)


def band(frequency, peak_pct, f0, dc=10e-6):
    u = frequency / f0
    return 2 * peak_pct * dc / 10 * 1j * u / (1 + 1j * u) ** 2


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
