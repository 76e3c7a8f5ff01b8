"""Short tests of the datasheet plot script's readers and measures."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")


def write_table(path, names, rows):
    """Write a table in the layout of wrdata."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def decade_sweep(start=10, stop=1e7, per_decade=20):
    decades = round(math.log10(stop / start))
    return start * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


# Integrated noise

def test_flat_density_integrates_to_density_times_root_bandwidth():
    frequency = decade_sweep()
    rms = plots.integrated_rms(frequency, np.full(len(frequency), 2e-12))
    assert rms == pytest.approx(2e-12 * math.sqrt(1e7 - 10), rel=1e-9)


def test_flicker_density_integrates_to_log_of_the_span():
    frequency = decade_sweep()
    rms = plots.integrated_rms(frequency, np.sqrt(1e-22 / frequency))
    assert rms == pytest.approx(math.sqrt(1e-22 * math.log(1e6)), rel=1e-9)


def test_falling_density_integrates_exactly():
    frequency = decade_sweep(1e3, 1e6, 10)
    rms = plots.integrated_rms(frequency, 1e-9 / frequency)
    assert rms == pytest.approx(math.sqrt(1e-18 * (1 / 1e3 - 1 / 1e6)), rel=1e-9)


def test_steps_of_a_kinked_density_add():
    frequency = np.array([10.0, 100.0, 1000.0])
    density = np.array([3e-12, 3e-12, 3e-11])
    # flat from 10 to 100 Hz, then power rising as f^2 from 100 Hz
    expected = 9e-24 * 90 + 9e-24 * 100 * (10 ** 3 - 1) / 3
    assert plots.integrated_rms(frequency, density) == pytest.approx(math.sqrt(expected), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([10, 100, 100], [1e-12, 1e-12, 1e-12]),
    ([100, 10, 1000], [1e-12, 1e-12, 1e-12]),
    ([0, 10, 100], [1e-12, 1e-12, 1e-12]),
    ([10, 100, 1000], [1e-12, -1e-12, 1e-12]),
    ([10, 100, 1000], [1e-12, float("nan"), 1e-12]),
    ([10, 100, 1000], [1e-12, 1e-12]),
    ([10], [1e-12]),
])
def test_garbled_noise_sweep_fails(frequency, density):
    with pytest.raises(MeasureError):
        plots.integrated_rms(frequency, density)


def test_density_is_read_at_the_point_of_its_frequency():
    frequency = decade_sweep()
    density = 1e-12 * (1 + np.arange(len(frequency)))
    assert plots.value_at_frequency(frequency, density, 1e3) == pytest.approx(41e-12)
    assert plots.value_at_frequency(frequency, density, 1e5) == pytest.approx(81e-12)


def test_density_at_a_missing_frequency_fails():
    with pytest.raises(MeasureError):
        plots.value_at_frequency(decade_sweep(10, 1e7, 7), np.ones(43), 1e5 * 1.01)


# Model runs against the model bench

def test_equal_model_currents_agree():
    assert plots.check_agreement([1e-5, 2e-5], [1e-5, 2e-5], "same") == 0


@pytest.mark.parametrize("ours, theirs", [([1e-5, 2e-5], [1e-5, 4e-5]), ([1e-5, 4e-5], [1e-5, 2e-5]),
                                          ([1e-5], [-1e-5])])
def test_model_currents_that_differ_fail(ours, theirs):
    with pytest.raises(MeasureError):
        plots.check_agreement(ours, theirs, "differ")


def test_model_currents_of_another_shape_fail():
    with pytest.raises(MeasureError):
        plots.check_agreement([1e-5, 1e-5], [1e-5], "shape")


# Run folders

def run_tree(tmp_path, bench, names):
    for name in names:
        (tmp_path / "spec" / bench / name).mkdir(parents=True)
    return tmp_path


def test_point_folder_picks_the_corner_and_conditions(tmp_path):
    run = run_tree(tmp_path, "compliance", ["ss_cold_temp_-40_vdd_2.97", "tt_temp_-40_vdd_2.97",
                                            "tt_temp_125_vdd_2.97", "tt_temp_125_vdd_2.97_sample_3"])
    assert plots.point_folder(run, "compliance", "tt", temp=125).name == "tt_temp_125_vdd_2.97"
    assert plots.point_folder(run, "compliance", "tt", temp=-40, vdd=2.97).name == "tt_temp_-40_vdd_2.97"
    assert plots.point_folder(run, "compliance", "ss_cold", temp=-40).name == "ss_cold_temp_-40_vdd_2.97"
    assert plots.temperatures(run, "compliance", "tt") == [-40, 125]


def test_point_folder_of_the_corner_alone(tmp_path):
    run = run_tree(tmp_path, "noise", ["ff_hot", "tt"])
    assert plots.point_folder(run, "noise", "tt").name == "tt"
    assert plots.point_folder(run, "noise", "ff_hot").name == "ff_hot"


@pytest.mark.parametrize("names, conditions", [
    (["tt_temp_-40"], {"temp": 125}),
    (["ss_cold"], {}),
    (["tt_temp_-40", "tt_temp_125"], {}),
])
def test_point_folder_missing_or_ambiguous_fails(tmp_path, names, conditions):
    run = run_tree(tmp_path, "startup", names)
    with pytest.raises(MeasureError):
        plots.point_folder(run, "startup", "tt", **conditions)


def test_missing_bench_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasureError, match="noise"):
        plots.noise_data(tmp_path)


# Tables of the benches

def noise_run(tmp_path, density):
    frequency = decade_sweep()
    for out in ("isnk0", "isrc0"):
        write_table(tmp_path / "spec" / "noise" / "tt" / f"noise_{out}.txt", ["frequency", "density"],
                    zip(frequency, density(frequency)))
    return tmp_path


def test_noise_figures(tmp_path):
    run = noise_run(tmp_path, lambda f: np.sqrt(4e-24 + 4e-20 / f))
    figures = plots.noise_data(run)["isnk0"][2]
    assert figures["1 kHz"] == pytest.approx(math.sqrt(4e-24 + 4e-23), rel=1e-8)
    assert figures["100 kHz"] == pytest.approx(math.sqrt(4e-24 + 4e-25), rel=1e-8)
    expected = math.sqrt(4e-24 * (1e7 - 10) + 4e-20 * math.log(1e6))
    assert figures["rms"] == pytest.approx(expected, rel=1e-3)


def test_noise_sweep_that_stops_short_fails(tmp_path):
    run = noise_run(tmp_path, lambda f: np.full(len(f), 1e-12))
    path = run / "spec" / "noise" / "tt" / "noise_isrc0.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(MeasureError, match="10 MHz"):
        plots.noise_data(run)


def test_garbled_noise_table_fails(tmp_path):
    run = noise_run(tmp_path, lambda f: np.full(len(f), 1e-12))
    path = run / "spec" / "noise" / "tt" / "noise_isnk0.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-12", "e-1x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        plots.noise_data(run)


def model_tables(folder, current=lambda temp: 1e-5 + 1e-9 * temp, rows=166):
    temps = np.arange(-40, -40 + rows)
    for kind in ("transistor", "model"):
        for k in range(len(plots.check_points())):
            write_table(folder / f"{kind}_{k}.txt", ["temp-sweep"] + [f"i_{out}" for out in OUTPUTS],
                        [[temp] + [current(temp)] * len(OUTPUTS) for temp in temps])


def test_temperature_curves_of_each_corner(tmp_path):
    for k, corner in enumerate(plots.CORNERS):
        model_tables(tmp_path / "spec" / "model" / corner, lambda temp, k=k: (10 + k) * 1e-6 + 1e-9 * temp)
    curves = plots.temperature_data(tmp_path)
    assert list(curves) == list(plots.CORNERS)
    transistor, model = curves["ff_hot"]
    assert transistor[0] == pytest.approx(12e-6 - 40e-9)
    assert model[-1] == pytest.approx(12e-6 + 125e-9)


def test_temperature_table_with_a_row_missing_fails(tmp_path):
    for corner in plots.CORNERS:
        model_tables(tmp_path / "spec" / "model" / corner, rows=166 if corner != "sf_cold" else 165)
    with pytest.raises(MeasureError, match="sf_cold"):
        plots.temperature_data(tmp_path)


def test_temperature_data_of_a_missing_corner_fails(tmp_path):
    for corner in plots.CORNERS[:-1]:
        model_tables(tmp_path / "spec" / "model" / corner)
    with pytest.raises(MeasureError, match="fs_hot"):
        plots.temperature_data(tmp_path)


def compliance_run(tmp_path, stop=1.97):
    voltage = np.linspace(1.0, stop, 98)
    for temp in (-40, 125):
        for out, sign in (("isnk0", -1), ("isrc0", 1)):
            write_table(tmp_path / "spec" / "compliance" / f"tt_temp_{temp}_vdd_2.97" / f"compliance_{out}.txt",
                        ["v-sweep", "iout"], [(v, sign * (1e-5 + 1e-9 * v)) for v in voltage])
    return tmp_path


def test_compliance_curves_are_magnitudes(tmp_path):
    data = plots.compliance_data(compliance_run(tmp_path))
    assert list(data) == [-40, 125]
    voltage, current = data[125]["isnk0"]
    assert current[-1] == pytest.approx(1e-5 + 1.97e-9)
    assert data[-40]["isrc0"][1][0] == pytest.approx(1e-5 + 1e-9)


def test_compliance_sweep_that_stops_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="1.97"):
        plots.compliance_data(compliance_run(tmp_path, stop=1.5))


def test_startup_without_its_stimulus_fails(tmp_path):
    folder = tmp_path / "spec" / "startup" / "tt_temp_27"
    time = np.linspace(0, 1e-4, 200)
    write_table(folder / "startup_ramp10u.txt", ["time"] + [f"i_{out}" for out in OUTPUTS],
                [[t] + [1e-5] * len(OUTPUTS) for t in time])
    with pytest.raises(MeasureError, match="param"):
        plots.startup_data(tmp_path)


# The script

def assert_script_fails(folder, message):
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(folder), "--out", str(folder)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not list(folder.glob("*.png"))


def test_script_fails_on_a_folder_that_is_not_a_run(tmp_path):
    assert_script_fails(tmp_path, "not a run folder")


def test_script_fails_on_a_run_without_the_model_bench(tmp_path):
    compliance_run(tmp_path)
    noise_run(tmp_path, lambda f: np.full(len(f), 1e-12))
    assert_script_fails(tmp_path, "model")


def test_compliance_curve_of_the_wrong_sign_fails(tmp_path):
    run = compliance_run(tmp_path)
    path = run / "spec" / "compliance" / "tt_temp_125_vdd_2.97" / "compliance_isrc0.txt"
    write_table(path, ["v-sweep", "iout"], [(v, -1e-5) for v in np.linspace(1.0, 1.97, 98)])
    with pytest.raises(MeasureError, match="sign"):
        plots.compliance_data(run)


def test_change_of_a_compliance_curve():
    assert plots.change_pct([9.9e-6, 10e-6, 10.1e-6]) == pytest.approx(2.0)
    assert plots.change_pct([10.1e-6, 10e-6, 9.9e-6]) == pytest.approx(2.0)


@pytest.mark.parametrize("current", [[1e-5], [1e-5, float("nan")], [-1e-5, -1.1e-5]])
def test_change_of_a_garbled_curve_fails(current):
    with pytest.raises(MeasureError):
        plots.change_pct(current)


PSRR_CASE = ROOT / "tests" / "cases" / "psrr_good"


def psrr_run(tmp_path, scales):
    """A run whose psrr sweep at each corner is the good case with its DC currents divided by a scale, so the
    corner's change in % grows by that scale."""
    for corner, scale in scales.items():
        folder = tmp_path / "spec" / "psrr" / corner
        folder.mkdir(parents=True)
        (folder / "psrr.txt").write_text((PSRR_CASE / "psrr.txt").read_text())
        names, values = (PSRR_CASE / "psrr_dc.txt").read_text().splitlines()[:2]
        write_table(folder / "psrr_dc.txt", names.split(), [[float(value) / scale for value in values.split()]])
    return tmp_path


@pytest.mark.parametrize("order", [(1.0, 3.0, 1.5), (1.5, 1.0, 3.0)], ids=["ff_hot_worst", "sf_cold_worst"])
def test_psrr_curves_at_tt_and_the_worst_corner(tmp_path, order):
    scales = dict(zip(plots.CORNERS, (1.0, 1.2) + order))
    worst = max(plots.CORNERS, key=scales.get)
    data = plots.psrr_data(psrr_run(tmp_path, scales))
    assert list(data) == ["tt", worst]

    # the case's isnk0 peaks at 2 % per 100 mV near 1 MHz on 10 uA
    frequency, curves = data[worst]
    percent, at = plots.peak(frequency, curves["isnk0"])
    assert percent == pytest.approx(2.0 * scales[worst], rel=0.01)
    assert at == pytest.approx(1e6, rel=0.13)


def test_psrr_data_of_a_missing_corner_fails(tmp_path):
    run = psrr_run(tmp_path, {corner: 1.0 for corner in plots.CORNERS[:-1]})
    with pytest.raises(MeasureError, match="fs_hot"):
        plots.psrr_data(run)
