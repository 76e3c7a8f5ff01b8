"""Settling of each output of the whole macro after a pd release."""

from measure import OUTPUTS, check_final, data_folder, read_outputs, read_table, run_post, settle_pct, value_at

T_RELEASE = 5e-6        # s, the pd edge in benches/macro.sp
T_LATE = 105e-6         # s, end of the transient
SETTLE_DELAY = 20e-6    # s after the pd edge
FINAL_TOL_PCT = 1.0     # late transient current against the DC point
OUTPUT_MIN = 1e-6       # A, each output at the DC point


def main():
    folder = data_folder()
    outputs = [f"i_{output}" for output in OUTPUTS]
    dc = read_outputs(folder / "macro_dc.txt", "at pd = 0, so the macro is not running", OUTPUT_MIN)

    wave = read_table(folder / "macro_pdrelease.txt", ["time"] + outputs)
    lines = []
    for output, name in zip(OUTPUTS, outputs):
        check_final(value_at(wave["time"], wave[name], T_LATE), dc[name], FINAL_TOL_PCT, f"pd release {output}")
        settle = settle_pct(wave["time"], wave[name], T_RELEASE, dc[name], SETTLE_DELAY)
        lines.append(f"settle_pct = {settle:.4g}")
    print("\n".join(lines))


if __name__ == "__main__":
    run_post(main, "macro_post")
