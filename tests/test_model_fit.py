import numpy as np
import pytest

import model_fit as fit
from measure import MeasureError

TEMPS = np.arange(-35, 122, 39.0)
SUPPLIES = (2.97, 3.63)

# a resistor of +170 ppm/K with a small bow, and a CTAT voltage of -1.1 mV/K
R_P = (57e3, 1.7e-4, 4e-7)
R_C = (253e3, 1.5e-4, 3e-7)
PTAT = {"ip0": 2.45e-6, "mu1": -2.6e-3, "mu2": 8e-7, "mu3": -2e-9, "kvp": 9e-4}
CTAT = {"vc0": 0.583, "vc1": -1.05e-3, "vc2": -1.8e-6, "vc3": 4e-9, "kvc": 5.5e-3}


def grid():
    temps = np.concatenate([TEMPS for _ in SUPPLIES])
    supplies = np.concatenate([np.full(len(TEMPS), supply) for supply in SUPPLIES])
    return temps, supplies


def resistance(law, temps):
    dt = temps - fit.TREF
    return law[0] * (1 + law[1] * dt + law[2] * dt ** 2)


# known answers

def test_resistor_law_recovered():
    assert np.allclose(fit.resistor_law(TEMPS, resistance(R_P, TEMPS)), R_P, rtol=1e-9)


@pytest.mark.parametrize("model, fitter, truth, resistor", [
    (fit.ptat_current, fit.fit_ptat, PTAT, R_P),
    (fit.ctat_current, fit.fit_ctat, CTAT, R_C),
], ids=["ptat", "ctat"])
def test_loop_coefficients_recovered(model, fitter, truth, resistor):
    temps, supplies = grid()
    p = fitter(temps, supplies, model(truth, temps, supplies, resistor), resistor)
    for name, value in truth.items():
        assert p[name] == pytest.approx(value, rel=1e-6), name


def test_loop_supply_share():
    # 1.4 per unit of sum on the loop side, and out_mirror's 74 units of output on top
    i_ptat, i_ctat = np.array([2.5e-6, 2.0e-6]), np.array([2.3e-6, 2.6e-6])
    i_sum = (9 * i_ptat + 12 * i_ctat) / 5
    i_out = np.array([8e-6, 12e-6])
    i_supply = 1.4 * i_sum + 74 / 67 * i_out
    assert np.allclose(fit.loop_supply_share(i_supply, i_ptat, i_ctat, i_out), 1.4, rtol=1e-9)

    # the output side taken off with the wrong sign gives about twice the share
    wrong = 1.4 * i_sum - 74 / 67 * i_out
    assert np.all(fit.loop_supply_share(wrong, i_ptat, i_ctat, i_out) < 0.5)


@pytest.mark.parametrize("i_out", [np.array([8e-6]), np.array([0.0, 1e-5]), np.array([np.nan, 1e-5])],
                         ids=["short", "zero", "nan"])
def test_loop_supply_share_fails(i_out):
    with pytest.raises(MeasureError):
        fit.loop_supply_share(np.array([3e-5, 3e-5]), np.array([2.5e-6, 2.5e-6]), np.array([2.3e-6, 2.3e-6]), i_out)


def test_supply_slope_sign():
    temps, supplies = grid()
    falling = dict(PTAT, kvp=-PTAT["kvp"])
    current = fit.ptat_current(falling, temps, supplies, R_P)
    assert fit.fit_ptat(temps, supplies, current, R_P)["kvp"] == pytest.approx(-PTAT["kvp"], rel=1e-6)


def test_output_current_code_law():
    # mid-code puts 67 units in the diode, so each output is the summed copies exactly
    i_ptat, i_ctat = 2.5e-6, 2.3e-6
    i_sum = (9 * i_ptat + 12 * i_ctat) / 5
    assert fit.output_current(i_ptat, i_ctat, 16) == pytest.approx(i_sum)
    assert fit.output_current(i_ptat, i_ctat, 0) == pytest.approx(i_sum * 67 / 83)
    assert fit.output_current(i_ptat, i_ctat, 31) == pytest.approx(i_sum * 67 / 52)
    with pytest.raises(MeasureError):
        fit.output_current(i_ptat, i_ctat, 32)


def test_knee_and_conductance_recovered():
    supply = 3.3
    voltage = np.arange(0, supply + 1e-9, 0.01)
    vk, g = 0.12, 4e-4
    current = np.tanh(voltage / vk) * (1 + g * (voltage - supply / 2))
    knee, conductance = fit.fit_knee(voltage, current, supply)
    assert knee == pytest.approx(vk, rel=0.01)
    assert conductance == pytest.approx(g, rel=0.01)

    # a knee twice as soft is seen as twice as soft
    knee, _ = fit.fit_knee(voltage, np.tanh(voltage / (2 * vk)), supply)
    assert knee == pytest.approx(2 * vk, rel=0.01)


def test_knee_needs_a_rise():
    voltage = np.arange(0, 3.31, 0.01)
    with pytest.raises(MeasureError):
        fit.fit_knee(voltage, np.ones_like(voltage), 3.3)


# too few points, garbled data

def test_too_few_temperatures_fail():
    temps = np.concatenate([TEMPS[:3] for _ in SUPPLIES])
    supplies = np.concatenate([np.full(3, supply) for supply in SUPPLIES])
    current = fit.ptat_current(PTAT, temps, supplies, R_P)
    with pytest.raises(MeasureError, match="distinct points"):
        fit.fit_ptat(temps, supplies, current, R_P)


def test_one_supply_fails():
    temps = TEMPS
    current = fit.ctat_current(CTAT, temps, 3.3, R_C)
    with pytest.raises(MeasureError, match="two supplies"):
        fit.fit_ctat(temps, np.full(len(temps), 3.3), current, R_C)


def test_missing_point_fails():
    temps, supplies = grid()
    current = fit.ptat_current(PTAT, temps, supplies, R_P)
    with pytest.raises(MeasureError, match="points at"):
        fit.fit_ptat(temps[1:], supplies[1:], current[1:], R_P)


def test_garbled_current_fails():
    temps, supplies = grid()
    current = fit.ptat_current(PTAT, temps, supplies, R_P)
    current[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.fit_ptat(temps, supplies, current, R_P)
    with pytest.raises(MeasureError, match="equal-length"):
        fit.fit_ptat(temps, supplies, current[:-1], R_P)


def test_garbled_table_fails(tmp_path):
    from measure import read_table

    table = tmp_path / "loops0.txt"
    table.write_text(" temp-sweep i_ptat i_ctat\n-35 2.15e-06 2.55e-06\n4 2.33e-06 oops\n")
    with pytest.raises(MeasureError):
        read_table(table, ["temp-sweep", "i_ptat", "i_ctat"])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt", ["i_ptat"])


# error figures and the worst output

def test_error_pct_known_answer():
    transistor = np.array([10e-6, 10e-6, 10e-6])
    model = np.array([10.05e-6, 9.98e-6, 10e-6])
    assert fit.error_pct(transistor, model) == pytest.approx(0.5)

    # the error is relative to the transistor figure, not the model's
    assert fit.error_pct([5e-6], [10e-6]) == pytest.approx(100)
    assert fit.error_pct([10e-6], [5e-6]) == pytest.approx(50)


def test_error_pct_fails_on_bad_input():
    with pytest.raises(MeasureError):
        fit.error_pct([], [])
    with pytest.raises(MeasureError):
        fit.error_pct([0.0], [1e-6])
    with pytest.raises(MeasureError):
        fit.error_pct([1e-6, 2e-6], [1e-6])


def test_worst_output_in_both_orders():
    assert fit.worst_output({"isnk0": 0.2, "isrc1": 0.7}) == ("isrc1", 0.7)
    assert fit.worst_output({"isrc1": 0.7, "isnk0": 0.2}) == ("isrc1", 0.7)
    assert fit.worst_output({"isnk0": 0.7, "isrc1": 0.2}) == ("isnk0", 0.7)


def test_worst_output_fails_on_bad_input():
    with pytest.raises(MeasureError):
        fit.worst_output({})
    with pytest.raises(MeasureError):
        fit.worst_output({"isnk0": float("nan")})


# check points

def pins_of(code, supply, rows=3):
    return [np.full(rows, supply * ((code >> (4 - bit)) & 1)) for bit in range(5)]


def test_check_point_accepts_the_point_asked_for():
    fit.check_point(np.full(3, 3.1), pins_of(22, 3.1), 22, 3.1)


@pytest.mark.parametrize("supply_run, code_run, match", [
    (3.3, 22, "3.3 V, not 3.1 V"),
    (3.1, 11, "code 11, not 22"),
    (3.1, 13, "code 13, not 22"),
])
def test_check_point_catches_a_failed_alter(supply_run, code_run, match):
    with pytest.raises(MeasureError, match=match):
        fit.check_point(np.full(3, supply_run), pins_of(code_run, supply_run), 22, 3.1)


def test_check_point_needs_five_pins():
    with pytest.raises(MeasureError, match="five trim pins"):
        fit.check_point(np.full(3, 3.3), pins_of(16, 3.3)[:4], 16, 3.3)
