"""Start-up settling, peaks, release times and power-down leakage of dorbias from the start-up bench."""


from measure import (OUTPUTS, MeasureError, check_final, crossing_time, data_folder, peak_ratio, read_row, read_table,
                     release_time, run_post, settle_pct, slowest_settle, value_at)

# Limits
SUPPLY_LEVEL = 2.97      # V, lowest operating supply
SETTLE_DELAY = 20e-6     # s after the supply passes SUPPLY_LEVEL
FINAL_TOL_PCT = 1.0      # late transient current against the DC point
SETTLE_BAND_PCT = 1.0    # about the DC point, where an output counts as settled
LOOP_MIN = 0.5e-6        # A, each loop current at the DC point
PD_LEAK_MAX = 0.01e-6    # A, each output and loop current at pd = 1
PD_IDD_MAX = 1e-6        # A, supply current at pd = 1
RELEASE_FRACTION = 0.1   # of the injector's peak, where it counts as released

EVENTS = ("ramp10u", "ramp1m", "pdrelease")
LOOPS = ("ptat", "ctat")


def main():
    folder = data_folder()
    outputs = [f"i_{output}" for output in OUTPUTS]
    loops = [f"i_{loop}" for loop in LOOPS]

    # DC point
    dc = read_row(folder / "startup_dc.txt", outputs + loops)
    for name in loops:
        if not dc[name] > LOOP_MIN:
            raise MeasureError(f"startup_dc.txt: {name} is {dc[name]:.3g} A, so the DC point is not the started state")

    # Settling, peak and release after each event, from the start of the ramp or the pd edge
    injectors = [f"i_inj_{loop[0]}" for loop in LOOPS]
    lines = []
    for event in EVENTS:
        wave = read_table(folder / f"startup_{event}.txt", ["time"] + outputs + injectors)
        param = read_row(folder / f"startup_{event}_param.txt", ["t_start", "t_ramp", "vdd_final", "t_late"])
        t_cross = crossing_time(param["t_start"], param["t_ramp"], param["vdd_final"], SUPPLY_LEVEL)
        lines.append(f"{event}: supply passes {SUPPLY_LEVEL} V at {t_cross:.6g} s, outputs {' '.join(OUTPUTS)}")
        for output, name in zip(OUTPUTS, outputs):
            check_final(value_at(wave["time"], wave[name], param["t_late"]), dc[name], FINAL_TOL_PCT, f"{event} {output}")
            settle = settle_pct(wave["time"], wave[name], t_cross, dc[name], SETTLE_DELAY)
            lines.append(f"settle_pct = {settle:.4g}")
        currents = {output: wave[name] for output, name in zip(OUTPUTS, outputs)}
        finals = {output: dc[name] for output, name in zip(OUTPUTS, outputs)}
        settle, slowest = slowest_settle(wave["time"], currents, t_cross, finals, SETTLE_BAND_PCT)
        if settle > 0:
            lines.append(f"{event}: {slowest} settles last")
        else:
            lines.append(f"{event}: every output is already within {SETTLE_BAND_PCT:g} %")
        lines.append(f"settle_time_us = {settle * 1e6:.4g}")
        for output, name in zip(OUTPUTS, outputs):
            peak = peak_ratio(wave["time"], wave[name], param["t_start"], dc[name])
            lines.append(f"startup_peak = {peak:.4g}")
        for loop, name in zip(LOOPS, injectors):
            release = release_time(wave["time"], wave[name], param["t_start"], RELEASE_FRACTION)
            lines.append(f"release_us = {release * 1e6:.4g}")

    # Power-down leakage
    pd = read_row(folder / "startup_pd.txt", outputs + loops + ["idd"])
    worst = max(outputs + loops, key=lambda name: abs(pd[name]))
    if abs(pd[worst]) > PD_LEAK_MAX:
        raise MeasureError(f"startup_pd.txt: {worst} is {pd[worst]:.3g} A at pd = 1")
    if abs(pd["idd"]) > PD_IDD_MAX:
        raise MeasureError(f"startup_pd.txt: idd is {pd['idd']:.3g} A at pd = 1")
    lines += [f"pd_leak_ua = {abs(pd[worst]) * 1e6:.4g}", f"pd_idd_ua = {abs(pd['idd']) * 1e6:.4g}"]

    print("\n".join(lines))


if __name__ == "__main__":
    run_post(main, "startup_post")
