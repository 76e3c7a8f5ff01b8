"""Peak change of each output per 100 mV on the supply, over the psrr bench's sweep."""

import numpy as np

from measure import OUTPUTS, MeasureError, _waveform, check_span, data_folder, read_row, read_table, run_post

LOW, HIGH = 1.0, 100e6
STEP = 0.1

# An output below this carries no bias, so its ratio would mean nothing.
LEAST_DC = 1e-6


def percent_change(frequency, change, dc, low=LOW, high=HIGH, step=STEP):
    """|change| of an output for a supply step of step volts, in % of its DC current, at each frequency of a
    sweep of 1 V of supply signal that spans low to high."""
    frequency, change = _waveform(frequency, np.asarray(change, dtype=complex), "sweep", "frequency")
    check_span(frequency, low, high)
    if not dc >= LEAST_DC:
        raise MeasureError(f"DC current {dc:.6g} A is not a running output")
    return frequency, 100 * step * np.abs(change) / dc


def peak(frequency, percent):
    """The largest value of a curve and the frequency where it is reached."""
    index = int(np.argmax(percent))
    return float(percent[index]), float(frequency[index])


def peak_change(frequency, change, dc, low=LOW, high=HIGH, step=STEP):
    """Largest percent_change and the frequency where it is reached."""
    return peak(*percent_change(frequency, change, dc, low, high, step))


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
        percent, at = peak(frequency, percent)
        lines += [name, f"psrr_pct = {percent:.6g}", f"psrr_hz = {at:.6g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    run_post(main, "psrr_post")
