"""Tests of the production trim's decisions and its bench, on known currents."""

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

import production_trim as trim
from measure import MeasureError
from test_measure import CASES, OUTPUTS, figures, write_table

UA = 1e-6
GOOD = CASES / "production_trim_good"


def ideal(exact):
    """Tap readings of an ideal part whose code law lands exactly on 10 uA at the fractional code exact."""
    mid = 10 * UA * (83 - exact) / 67
    return lambda code: 4 * mid * 67 / (83 - code)


class Part:
    """read(code) from a table of readings, recording the codes asked for."""

    def __init__(self, readings):
        self.readings = readings
        self.asked = []

    def __call__(self, code):
        assert 0 <= code <= 31, f"code {code} read"
        self.asked.append(code)
        return self.readings(code) if callable(self.readings) else self.readings[code]


# Step 1 and 2: the code from the first reading

@pytest.mark.parametrize("exact, code", [(20.3, 20), (20.7, 21), (9.45, 9), (9.55, 10)])
def test_between_codes(exact, code):
    part = Part(ideal(exact))
    assert trim.first_code(part(16)) == code
    assert trim.trim(part) == (code, part(code))


def test_first_code_from_each_sink():
    # 40 uA from four sinks is 10 uA each; read as one output it would be out of reach
    assert trim.first_code(4 * 10 * UA) == 16
    assert trim.first_code(4 * 10 * UA * 60 / 67) == 23


# Step 3: one step towards 10 uA where it lands nearer

def test_step_up():
    part = Part({16: 4 * 10 * UA * 63 / 67, 20: 4 * 9.90 * UA, 21: 4 * 10.06 * UA})
    assert trim.trim(part) == (21, 4 * 10.06 * UA)
    assert part.asked == [16, 20, 21]


def test_step_down():
    part = Part({16: 4 * 10 * UA * 63 / 67, 20: 4 * 10.10 * UA, 19: 4 * 9.95 * UA})
    assert trim.trim(part) == (19, 4 * 9.95 * UA)
    assert part.asked == [16, 20, 19]


@pytest.mark.parametrize("neighbour, other", [(21, 10.15), (19, 9.85)])
def test_step_only_when_nearer(neighbour, other):
    near = 9.95 if neighbour == 21 else 10.05
    part = Part({16: 4 * 10 * UA * 63 / 67, 20: 4 * near * UA, neighbour: 4 * other * UA})
    assert trim.trim(part) == (20, 4 * near * UA)


# Code ends

@pytest.mark.parametrize("exact, code", [(0.2, 0), (30.8, 31)])
def test_code_ends(exact, code):
    assert trim.trim(Part(ideal(exact)))[0] == code


def test_code_zero_reads_high():
    part = Part({16: 4 * 12.35 * UA, 0: 4 * 10.05 * UA})
    assert trim.trim(part) == (0, 4 * 10.05 * UA)
    assert part.asked == [16, 0]


def test_code_top_reads_low():
    part = Part({16: 4 * 7.79 * UA, 31: 4 * 9.95 * UA})
    assert trim.trim(part) == (31, 4 * 9.95 * UA)
    assert part.asked == [16, 31]


# Parts that the procedure must fail

@pytest.mark.parametrize("i_tap", [0.0, 25 * UA, 55 * UA, -40 * UA, 4 * 7.70 * UA, 4 * 12.45 * UA])
def test_first_reading_out_of_reach(i_tap):
    part = Part({16: i_tap})
    with pytest.raises(trim.PartRejected, match="reach"):
        trim.trim(part)
    assert part.asked == [16]


@pytest.mark.parametrize("mid, code", [(7.80, 31), (12.35, 0)])
def test_first_reading_inside_reach(mid, code):
    assert trim.first_code(4 * mid * UA) == code


def test_reach():
    low, high = trim.reach()
    assert low == pytest.approx(7.7612 * UA, rel=1e-4)
    assert high == pytest.approx(12.3881 * UA, rel=1e-4)


def test_last_reading_too_far():
    # the neighbour is nearer, but still 2.5 % off
    part = Part({16: 4 * 10 * UA * 63 / 67, 20: 4 * 10.30 * UA, 19: 4 * 10.25 * UA})
    with pytest.raises(trim.PartRejected, match="code 19"):
        trim.trim(part)


@pytest.mark.parametrize("code, limit", [(31, 1 / 102 + 0.002), (0, 1 / 164 + 0.002), (16, 1 / 132 + 0.002)])
def test_last_reading_limit(code, limit):
    assert trim.allowed(code) == pytest.approx(limit, rel=1e-12)
    for sign in (1, -1):
        trim.check_last(code, 4 * 10 * UA * (1 + sign * 0.999 * limit))
        with pytest.raises(trim.PartRejected):
            trim.check_last(code, 4 * 10 * UA * (1 + sign * 1.001 * limit))


@pytest.mark.parametrize("volts", [1.0, 1.65, 2.3])
def test_tap_volts_inside_compliance(volts):
    trim.check_tap_volts(volts)


@pytest.mark.parametrize("volts", [0.46, 0.99, 2.31, 3.3, -1.65])
def test_tap_volts_outside_compliance(volts):
    with pytest.raises(trim.PartRejected, match="compliance"):
        trim.check_tap_volts(volts)


def test_tap_volts_not_finite():
    with pytest.raises(MeasureError):
        trim.check_tap_volts(float("nan"))


def test_reading_not_finite():
    with pytest.raises(MeasureError):
        trim.first_code(float("nan"))


# Figures

def test_output_errors_and_share():
    errors = trim.output_errors(np.array([10.1, 9.9, 10.0, 10.14, 9.86, 10.2]) * UA)
    assert errors == pytest.approx([1.0, -1.0, 0.0, 1.4, -1.4, 2.0], abs=1e-9)
    assert trim.within_pct(errors) == pytest.approx(100 * 5 / 6)
    assert trim.within_pct([1.6, -1.6, 0, 0, 0, 0]) == pytest.approx(100 * 4 / 6)


def test_samples_take_the_outputs_in_turn():
    picked = [trim.sample_output(seed) for seed in range(1, 31)]
    assert all(picked.count(name) == 5 for name in OUTPUTS)
    assert picked[:2] == ["isnk1", "isnk2"]


@pytest.mark.parametrize("mask", [0b000001, 0b100000, 0b001111])
def test_tap_bits(mask):
    levels = [3.3 * (mask >> bit & 1) for bit in range(6)]
    assert trim.tap_bits(levels, 3.3) == mask


def test_tap_bits_not_a_level():
    with pytest.raises(MeasureError):
        trim.tap_bits([3.3, 1.6, 0, 0, 0, 0], 3.3)


# Tables of one operating point (from a schematic run at tt)

def test_read_point():
    row = trim.read_point(GOOD / "tap_16.txt", 16, trim.SINK_TAPS)
    assert row["i_tap"] == pytest.approx(39.797265227 * UA, rel=1e-10)
    pins = trim.read_point(GOOD / "pins_16.txt", 16, 0)
    assert pins["i_isnk0"] == pytest.approx(9.9491060725 * UA, rel=1e-10)
    assert pins["i_tap"] < 1e-12


@pytest.mark.parametrize("code, bits", [(17, trim.SINK_TAPS), (16, 0), (16, 0b011111)])
def test_read_point_wrong_setting(code, bits):
    with pytest.raises(MeasureError, match="pins give"):
        trim.read_point(GOOD / "tap_16.txt", code, bits)


def test_read_point_missing(tmp_path):
    with pytest.raises(MeasureError):
        trim.read_point(tmp_path / "tap_16.txt", 16, trim.SINK_TAPS)


def test_read_point_garbled(tmp_path):
    path = tmp_path / "tap_16.txt"
    text = (GOOD / path.name).read_text()
    assert "3.9797265227e-05" in text
    path.write_text(text.replace("3.9797265227e-05", "3.97972652.7e-05"))
    with pytest.raises(MeasureError, match="not a number"):
        trim.read_point(path, 16, trim.SINK_TAPS)


def test_read_point_dead_loop(tmp_path):
    path = tmp_path / "tap_16.txt"
    text = (GOOD / path.name).read_text()
    assert "2.4555508243e-06" in text
    path.write_text(text.replace("2.4555508243e-06", "2.4555508243e-09"))
    with pytest.raises(MeasureError, match="PTAT"):
        trim.read_point(path, 16, trim.SINK_TAPS)


# The bench, with ngspice replaced by a part of known currents

class Simulator:
    """Stands in for run_ngspice: writes each wrdata table of a deck from known output currents.
    Each output is gain * 10 uA at exact and follows the code law; the tap carries the tapped outputs, scaled by
    low_tap with the tap below 1 V."""

    def __init__(self, gains, exact=20.3, low_tap=1.0, garble=None, drift=0.0):
        self.gains, self.exact, self.low_tap = np.asarray(gains), exact, low_tap
        self.garble, self.drift, self.seen = garble, drift, set()
        self.decks = []

    def currents(self, code):
        return 10 * UA * self.gains * (83 - self.exact) / (83 - code)

    def __call__(self, deck):
        self.decks.append(deck.name)
        settings = {}
        for line in deck.read_text().splitlines():
            if match := re.fullmatch(r"alterparam (\w+) = (\S+)", line):
                settings[match[1]] = float(match[2])
            elif match := re.fullmatch(r"wrdata (\S+) (.*)", line):
                self.write(deck.parent / match[1], match[2].split(), settings)
        return ""

    def write(self, path, columns, settings):
        code, bits, volts = int(settings["code"]), int(settings["tapbits"]), settings["vtap"]
        tapped = np.array([bits >> bit & 1 for bit in range(6)], dtype=bool)
        outputs = self.currents(code)
        i_tap = outputs[tapped].sum() * (self.low_tap if volts < 1.0 else 1.0)
        if (code, bits, volts) in self.seen:
            i_tap *= 1 + self.drift
        self.seen.add((code, bits, volts))
        values = {"i_tap": i_tap, "v(tap)": volts - 1e3 * i_tap, "i_ptat": 2.4 * UA, "i_ctat": 2.3 * UA}
        values |= {f"i_{name}": 0.0 if on else current for name, on, current in zip(OUTPUTS, tapped, outputs)}
        values |= {f"v(trim{bit})": 3.3 * (code >> bit & 1) for bit in range(5)}
        values |= {f"v(tap_{name})": 3.3 * on for name, on in zip(OUTPUTS, tapped)}
        write_table(path, ["pd_src", *columns], [[0.0, *(values[column] for column in columns)]])
        if self.garble and path.name == self.garble:
            text = path.read_text()
            path.write_text(text.replace("e-05", "e-0S", 1))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder with its header, netlist and .spiceinit, as signoff gives them."""

    def setup(simulator, seed=""):
        folder = tmp_path / "run"
        folder.mkdir()
        statistical = "_mismatch" if seed else ""
        (folder / "header.spice").write_text(f".lib /kit/cornerMOShv.lib mos_tt{statistical}\n.option seed={seed or 1}\n")
        (folder / "cells.spice").write_text(".subckt dorbias vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 "
                                            "isnk2 isnk3 isrc0 isrc1 tap\n+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 "
                                            "tap_isrc0 tap_isrc1\n.ends\n")
        init = tmp_path / "spice"
        init.mkdir()
        (init / ".spiceinit").write_text("set num_threads=1\n")
        for name, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.spice",
                            "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_SEED": seed,
                            "SPICE_USERINIT_DIR": init}.items():
            monkeypatch.setenv(name, str(value))
        monkeypatch.setattr(trim, "run_ngspice", simulator)
        return folder

    return setup


GAINS = [1.0, 1.002, 0.998, 1.001, 1.012, 1.014]


def test_bench_nominal(bench, capsys):
    simulator = Simulator(GAINS, low_tap=0.5)
    bench(simulator)
    trim.main()
    found = figures(capsys.readouterr().out)
    assert found["code"] == [20] and found["sweep_code"] == [20]
    expected = 100 * (np.array(GAINS) * 62.7 / 63 - 1)
    assert found["error_pct"] == pytest.approx(np.abs(expected), rel=1e-5)
    assert found["within_pct"] == [100]
    assert found["low_tap_accepted"] == [0]
    assert found["low_tap_ua"] == pytest.approx([np.mean(GAINS[:4]) * 10 * 62.7 / 67 / 2], rel=1e-5)
    assert "sample_error_pct" not in found
    assert "sweep.sp" in simulator.decks


def test_bench_rejects_a_low_tap_that_reads_right(bench, capsys):
    # the tap at 0.5 V reads as at 1.65 V, and the part still fails on the tap's voltage
    bench(Simulator(GAINS, low_tap=1.0))
    trim.main()
    found = figures(capsys.readouterr().out)
    assert found["low_tap_accepted"] == [0] and "low_tap_code" not in found
    assert found["low_tap_ua"] == pytest.approx([np.mean(GAINS[:4]) * 10 * 62.7 / 67], rel=1e-5)


def test_bench_sample(bench, capsys):
    gains = [1.0, 1.002, 0.998, 1.001, 1.02, 0.985]
    simulator = Simulator(gains, exact=20.7)
    bench(simulator, seed="10")
    trim.main()
    found = figures(capsys.readouterr().out)
    assert found["code"] == [21]
    errors = 100 * (np.array(gains) * 62.3 / 62 - 1)
    # seed 10 reports isrc0, the fifth output
    assert found["sample_error_pct"] == pytest.approx([errors[4]], rel=1e-5)
    assert found["within_pct"] == pytest.approx([100 * 5 / 6])
    assert "sweep_code" not in found and "low_tap_accepted" not in found
    assert not any(deck.startswith(("sweep", "low")) for deck in simulator.decks)


def test_bench_rejected_part(bench, capsys):
    bench(Simulator([0.5] * 6))
    trim.main()
    out, err = capsys.readouterr()
    found = figures(out)
    assert found["rejected"] == [1] and "code" not in found and "error_pct" not in found
    assert "reach" in err


def test_bench_garbled_reading(bench):
    bench(Simulator(GAINS, garble="tap_16.txt"))
    with pytest.raises(SystemExit) as stop:
        trim.run()
    assert "not a number" in str(stop.value.code)


def test_bench_another_part_in_the_last_run(bench):
    bench(Simulator(GAINS, drift=1e-6), seed="3")
    with pytest.raises(SystemExit) as stop:
        trim.run()
    assert "same part" in str(stop.value.code)


def test_bench_statistical_models_without_seed(bench):
    folder = bench(Simulator(GAINS))
    (folder / "header.spice").write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n")
    with pytest.raises(SystemExit) as stop:
        trim.run()
    assert "mismatch" in str(stop.value.code)


def test_bench_top_without_taps(bench):
    folder = bench(Simulator(GAINS))
    (folder / "cells.spice").write_text(".subckt dorbias vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 "
                                        "isnk3 isrc0 isrc1\n.ends\n")
    with pytest.raises(SystemExit) as stop:
        trim.run()
    assert "tap" in str(stop.value.code)


def test_bench_missing_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        trim.run()
    assert "SIGNOFF_DIR" in str(stop.value.code)


# The kit's mismatch draw, which the bench relies on: fixed by the seed, and kept across alterparam and reset

MISMATCH = """* mismatch draw
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.option seed={seed}
.param level=1.0
vd d 0 1.5
vg g 0 {{level}}
xm1 d g 0 0 sg13_hv_nmos w=1u l=1u
.control
set numdgt=10
{steps}
.endc
.end
"""


PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def drain_currents(folder, name, seed, levels):
    models = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/models")
    steps = "\n".join(f"alterparam level = {level}\nreset\nop\nprint i(vd)" for level in levels)
    deck = folder / f"{name}.sp"
    deck.write_text(MISMATCH.format(models=models, seed=seed, steps=steps))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK_ROOT": PDK_ROOT, "PDK": "ihp-sg13g2"})
    currents = re.findall(r"^i\(vd\) = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(currents) == len(levels), done.stdout + done.stderr
    return currents


def test_mismatch_draw_is_kept(tmp_path):
    init = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(init, tmp_path / ".spiceinit")
    one = drain_currents(tmp_path, "one", 3, [1.0, 1.2, 1.0])
    two = drain_currents(tmp_path, "two", 3, [1.2, 1.0])
    other = drain_currents(tmp_path, "other", 4, [1.0])
    assert one[0] == one[2] == two[1]
    assert one[1] == two[0]
    assert other[0] != one[0]
