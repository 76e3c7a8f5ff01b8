"""Nearest trim code from the trim bench's 32-code table."""


import numpy as np

from measure import OUTPUTS, MeasureError, check_trim_steps, data_folder, pick_trim_code, read_table, run_post

TARGET = 10e-6


def main():
    table = read_table(data_folder() / "trim.txt", ["code"] + [f"i_{name}" for name in OUTPUTS])
    if not np.array_equal(table["code"], np.arange(32)):
        raise MeasureError("trim.txt does not hold codes 0 to 31 in order")
    currents = np.column_stack([table[f"i_{name}"] for name in OUTPUTS])

    # a reversed or scrambled code fails here, before any pick
    check_trim_steps(currents)

    code, error_pct, untrimmed_pct = pick_trim_code(currents, TARGET)
    lines = [f"trim_code = {code}"]
    lines += [f"untrimmed_pct = {value:.6g}" for value in untrimmed_pct]
    lines += [f"error_pct = {abs(value):.6g}" for value in error_pct]
    print("\n".join(lines))


if __name__ == "__main__":
    run_post(main, "trim_post")
