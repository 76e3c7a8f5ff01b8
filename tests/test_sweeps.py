"""Short tests of the model sweeps' measures and table reading."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import sweeps  # noqa: E402

TEMPS = sweeps.TEMPS
SUPPLIES = sweeps.SUPPLIES
T27 = int(np.flatnonzero(TEMPS == 27)[0])
V33 = int(np.flatnonzero(np.isclose(SUPPLIES, 3.3))[0])


def flat(value=10e-6):
    return np.full((len(SUPPLIES), len(TEMPS), 6), value)


def ptat(slope=2e-4, line=0.0):
    """Outputs of 10 uA (1 + slope (T - 27)) (1 + line (V - 3.3)), the same on all six."""
    dt = (TEMPS - 27.0)[None, :, None]
    dv = (SUPPLIES - 3.3)[:, None, None]
    return 10e-6 * (1 + slope * dt) * (1 + line * dv) * np.ones((1, 1, 6))


# drift

def test_drift_of_a_linear_slope():
    # 200 ppm/K from 27 C reaches +1.96 % at 125 C and -1.34 % at -40 C
    drift = sweeps.drift_pct(ptat(), TEMPS, SUPPLIES)
    _, value = sweeps.worst(drift)
    assert value == pytest.approx(1.96, abs=1e-9)
    assert drift[V33, 0, 0] == pytest.approx(-1.34, abs=1e-9)


def test_drift_sign_follows_the_output():
    _, value = sweeps.worst(sweeps.drift_pct(ptat(slope=-2e-4), TEMPS, SUPPLIES))
    assert value == pytest.approx(-1.96, abs=1e-9)


def test_drift_against_the_own_reference_of_each_output():
    currents = flat()
    currents[..., 4] = 20e-6
    currents[V33, 0, 4] = 21e-6
    drift = sweeps.drift_pct(currents, TEMPS, SUPPLIES)
    (supply, temp, output), value = sweeps.worst(drift)
    assert value == pytest.approx(5.0)
    assert (supply, temp, output) == (V33, 0, 4)


def test_drift_counts_every_supply():
    # 2 % low at 2.97 V and 27 C is drift, although 27 C is the reference temperature
    currents = flat()
    currents[0, T27, 2] = 9.8e-6
    index, value = sweeps.worst(sweeps.drift_pct(currents, TEMPS, SUPPLIES))
    assert value == pytest.approx(-2.0)
    assert index == (0, T27, 2)


def test_drift_fails_on_a_negative_output():
    with pytest.raises(MeasureError, match="wrong sign"):
        sweeps.drift_pct(-ptat(), TEMPS, SUPPLIES)


# line

def test_line_of_a_linear_supply_term():
    # 1 %/V over 0.66 V is 0.66 % of the 3.3 V value
    line = sweeps.line_pct(ptat(slope=0, line=0.01), TEMPS, SUPPLIES)
    assert line.shape == (len(TEMPS), 6)
    assert np.allclose(line, 0.66)


def test_line_is_the_same_for_a_falling_supply_term():
    assert np.allclose(sweeps.line_pct(ptat(slope=0, line=-0.01), TEMPS, SUPPLIES), 0.66)


def test_line_is_over_the_value_at_3v3_of_that_temperature():
    # outputs of 5 uA at -40 C that move by 50 nA give 1 %, not the 0.5 % of 10 uA
    currents = flat()
    currents[:, 0, :] = 5e-6
    currents[-1, 0, 1] = 5.05e-6
    (temp, output), value = sweeps.worst(sweeps.line_pct(currents, TEMPS, SUPPLIES))
    assert value == pytest.approx(1.0)
    assert (temp, output) == (0, 1)


def test_line_fails_on_a_negative_output():
    with pytest.raises(MeasureError, match="wrong sign"):
        sweeps.line_pct(-ptat(), TEMPS, SUPPLIES)


def test_measures_need_the_reference_points():
    with pytest.raises(MeasureError, match="supply"):
        sweeps.drift_pct(flat()[1:], TEMPS, SUPPLIES[1:] + 0.001)
    with pytest.raises(MeasureError, match="temperature"):
        sweeps.drift_pct(flat(), TEMPS + 0.5, SUPPLIES)
    with pytest.raises(MeasureError, match="shape"):
        sweeps.line_pct(flat()[:, :10], TEMPS, SUPPLIES)


# worst

@pytest.mark.parametrize("values, index, value", [
    ([1.0, 3.0], (1,), 3.0),
    ([3.0, 1.0], (0,), 3.0),
    ([-3.0, 2.0], (0,), -3.0),
    ([2.0, -3.0], (1,), -3.0),
])
def test_worst_in_both_orders(values, index, value):
    assert sweeps.worst(values) == (index, value)


def test_summary_picks_the_larger_of_two_misses_in_both_orders():
    for first, second in ((4.5e-6, 5.5e-6), (5.5e-6, 4.5e-6)):
        currents = flat()
        currents[V33, 0, 0] = 10e-6 + first
        currents[V33, -1, 5] = 10e-6 + second
        row = sweeps.summarise(currents)
        big = (0, -40.0) if first > second else (5, 125.0)
        assert row["drift"] == pytest.approx(55.0)
        assert (row["drift_at"][0], row["drift_at"][1]) == (sweeps.OUTPUTS[big[0]], big[1])
        assert not row["drift_holds"]


def test_summary_limits():
    row = sweeps.summarise(ptat(line=0.01))
    assert row["drift_holds"] and row["line_holds"]
    assert row["line"] == pytest.approx(0.66, rel=1e-6)
    row = sweeps.summarise(ptat(line=0.02))
    assert row["line"] == pytest.approx(1.32, rel=1e-6)
    assert not row["line_holds"]
    assert sweeps.misses({"tt": [row]}) == [
        f"tt code 0: line change {row['line']:.3f} % at isnk0, {row['line_at'][1]:g} C misses the limit of 1 %"]


# trim pins

@pytest.mark.parametrize("levels, code", [([3.3, 0, 0, 0, 0], 16), ([0, 0, 0, 0, 3.3], 1), ([0, 3.3, 0, 3.3, 3.3], 11)])
def test_code_of_the_pins(levels, code):
    assert sweeps.code_of(levels, 3.3) == code


def test_code_of_a_pin_between_levels():
    with pytest.raises(MeasureError, match="logic levels"):
        sweeps.code_of([1.6, 0, 0, 0, 0], 3.3)


# tables

def write_table(path, names, rows):
    """Write a table in the layout of wrdata."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def corner_folder(tmp_path, codes=2):
    """Tables of a corner with two codes, code 1 at 10.2 uA and 200 ppm/K with 1 %/V, code 0 flat at 8 uA."""
    folder = tmp_path / "tt"
    folder.mkdir()
    for code in range(codes):
        currents = ptat(line=0.01) * 1.02 if code == 1 else flat(8e-6)
        for k, supply in enumerate(SUPPLIES):
            pins = [supply * ((code >> bit) & 1) for bit in range(4, -1, -1)]
            rows = [[temp, supply, *pins, *currents[k, t]] for t, temp in enumerate(TEMPS)]
            write_table(folder / f"code{code}_{k}.txt", sweeps.COLUMNS, rows)
    return folder


def test_read_corner_of_a_good_case(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CODES", 2)
    currents = sweeps.read_corner(corner_folder(tmp_path))
    assert currents.shape == (2, len(SUPPLIES), len(TEMPS), 6)
    assert currents[1, V33, T27, 0] == pytest.approx(10.2e-6)
    row = sweeps.summarise(currents[1])
    # 1.96 % from temperature and 0.33 % from 3.63 V together at 125 C
    assert row["drift"] == pytest.approx(100 * (1.0196 * 1.0033 - 1), abs=1e-6)
    assert row["drift_at"] == ("isnk0", 125.0, 3.63)
    assert row["line"] == pytest.approx(0.66, abs=1e-6)


def drop_table(folder):
    (folder / "code1_3.txt").unlink()


def garble_table(folder):
    path = folder / "code0_2.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-06", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")


def shorten_sweep(folder):
    path = folder / "code0_0.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


def swap_code(folder):
    shutil.copy(folder / "code0_5.txt", folder / "code1_5.txt")


@pytest.mark.parametrize("damage, message", [
    (drop_table, "code1_3.txt"),
    (garble_table, "not a number"),
    (shorten_sweep, "1 C steps"),
    (swap_code, "code 0, not 1"),
], ids=["missing", "garbled", "short", "wrong_code"])
def test_read_corner_fails_on_a_damaged_table(tmp_path, monkeypatch, damage, message):
    monkeypatch.setattr(sweeps, "CODES", 2)
    folder = corner_folder(tmp_path)
    damage(folder)
    with pytest.raises(MeasureError, match=message):
        sweeps.read_corner(folder)


def test_read_corner_fails_on_the_wrong_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "CODES", 2)
    folder = corner_folder(tmp_path)
    shutil.copy(folder / "code1_4.txt", folder / "code1_5.txt")
    with pytest.raises(MeasureError, match=f"not {SUPPLIES[5]:g} V"):
        sweeps.read_corner(folder)


def test_missing_card_fails(tmp_path):
    with pytest.raises(MeasureError, match="no fitted card"):
        sweeps.card_for(tmp_path, "tt")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.spice").write_text("* empty\n")
    with pytest.raises(MeasureError, match="does not begin"):
        sweeps.card_for(tmp_path, "tt")
