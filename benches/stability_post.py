"""Peak return ratio of the PTAT and CTAT loops over the stability bench's sweep."""


from measure import data_folder, peak_return_ratio, read_table, return_ratio, run_post

LOOPS = ("ptat", "ctat")
TERMS = ("z_nn", "z_np", "z_pn", "z_pp")
LOW, HIGH = 1.0, 1e9


def main():
    columns = [f"{term}_{loop}_{part}" for loop in LOOPS for term in TERMS for part in ("real", "imag")]
    table = read_table(data_folder() / "stability.txt", ["frequency_hz"] + columns)
    lines = []
    for loop in LOOPS:
        z = [table[f"{term}_{loop}_real"] + 1j * table[f"{term}_{loop}_imag"] for term in TERMS]
        peak, frequency = peak_return_ratio(table["frequency_hz"], return_ratio(*z), LOW, HIGH)
        lines += [f"{loop} loop", f"loop_gain = {peak:.6g}", f"loop_gain_hz = {frequency:.6g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    run_post(main, "stability_post")
