"""Peak change of the current in each output load's 10 kOhm per 100 mV on the supply, in the psrr bench's band and
above it."""

import numpy as np

from measure import OUTPUTS, MeasureError, _waveform, check_span, data_folder, read_row, read_table, run_post

LOW, HIGH = 1.0, 100e6
TOP = 1e9
STEP = 0.1

# An output below this carries no bias, so its ratio would mean nothing.
LEAST_DC = 1e-6


def percent_change(frequency, change, dc, low=LOW, high=TOP, step=STEP):
    """|change| of an output for a supply step of step volts, in % of its DC current, at each frequency of a
    sweep of 1 V of supply signal that spans low to high."""
    frequency, change = _waveform(frequency, np.asarray(change, dtype=complex), "sweep", "frequency")
    check_span(frequency, low, high)
    if not dc >= LEAST_DC:
        raise MeasureError(f"DC current {dc:.6g} A is not a running output")
    return frequency, 100 * step * np.abs(change) / dc


def peak(frequency, percent, low=0.0, high=np.inf):
    """The largest value of a curve from low to high, both included, and the frequency where it is reached."""
    frequency, percent = np.asarray(frequency, dtype=float), np.asarray(percent, dtype=float)

    # The decade sweep's points drift by a few ulp, so the shared edge point must not fall out of either band.
    inside = np.flatnonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))
    if len(inside) == 0:
        raise MeasureError(f"no point of the sweep lies from {low:g} to {high:g} Hz")
    index = inside[int(np.argmax(percent[inside]))]
    return float(percent[index]), float(frequency[index])


def peak_change(frequency, change, dc, low=LOW, high=HIGH, step=STEP):
    """Largest percent_change from low to high and the frequency where it is reached."""
    return peak(*percent_change(frequency, change, dc, low, high, step), low, high)


def read_sweep(folder):
    """Each output's change per 100 mV over the sweep in a run folder of the psrr bench, as (frequency, {output: %})."""
    dc = read_row(folder / "psrr_dc.txt", [f"{name}_dc" for name in OUTPUTS])
    columns = [f"{name}_{part}" for name in OUTPUTS for part in ("real", "imag")]
    table = read_table(folder / "psrr.txt", ["frequency_hz"] + columns)
    curves = {}
    for name in OUTPUTS:
        change = table[f"{name}_real"] + 1j * table[f"{name}_imag"]
        frequency, curves[name] = percent_change(table["frequency_hz"], change, dc[f"{name}_dc"])
    return frequency, curves


def main():
    frequency, curves = read_sweep(data_folder())
    lines = []
    for name, percent in curves.items():
        band, at = peak(frequency, percent, LOW, HIGH)
        above, above_at = peak(frequency, percent, HIGH, TOP)
        lines += [name, f"psrr_pct = {band:.6g}", f"psrr_hz = {at:.6g}",
                  f"psrr_hf_pct = {above:.6g}", f"psrr_hf_hz = {above_at:.6g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    run_post(main, "psrr_post")
