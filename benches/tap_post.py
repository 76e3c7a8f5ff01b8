"""Tap against pin, isolation and the per-output disable, from the operating points of benches/tap.sp."""

from measure import OUTPUTS, MeasureError, data_folder, read_row, run_post

COLUMNS = [f"i_{output}" for output in OUTPUTS] + ["i_tap", "v_tap"]
SINKS = 15              # tap bits of the four sinks
SOURCES = 48            # tap bits of the two sources
OPEN = 100              # added to a state's bits where the tester leaves the tap pin open
OUTPUT_MIN = 1e-6       # A, each output with every bit clear


def bit(output):
    return 1 << OUTPUTS.index(output)


def tapped(state, output):
    return bool(state % OPEN & bit(output))


def read_states(folder):
    states = [0] + [bit(output) for output in OUTPUTS] + [OPEN + SINKS, OPEN + SOURCES]
    return {state: read_row(folder / f"tap_{state}.txt", COLUMNS) for state in states}


def tap_figures(points):
    """Figures by name, each a list in the order of OUTPUTS. A sink's tap current runs into the pin and a source's
    out of it, so a tap read with the wrong sign is far off its pin."""
    clear = points[0]
    for output in OUTPUTS:
        if not clear[f"i_{output}"] > OUTPUT_MIN:
            raise MeasureError(f"{output} carries {clear[f'i_{output}']:.3g} A with every bit clear")

    ratio, pin, others = [], [], []
    for output in OUTPUTS:
        point = points[bit(output)]
        sign = 1 if output.startswith("isnk") else -1
        ratio.append(100 * abs(sign * point["i_tap"] / clear[f"i_{output}"] - 1))
        pin.append(1e6 * abs(point[f"i_{output}"]))
        others.append(max(100 * abs(points[bit(tap)][f"i_{output}"] / clear[f"i_{output}"] - 1)
                          for tap in OUTPUTS if tap != output))

    disabled, moved = [], []
    for output in OUTPUTS:
        for state in (OPEN + SINKS, OPEN + SOURCES):
            current = points[state][f"i_{output}"]
            if tapped(state, output):
                disabled.append(1e6 * abs(current))
            else:
                moved.append(100 * abs(current / clear[f"i_{output}"] - 1))

    return {"ratio_pct": ratio, "idle_ua": [1e6 * abs(clear["i_tap"])], "pin_ua": pin, "others_pct": others,
            "disabled_ua": disabled, "disabled_move_pct": moved}


def main():
    for name, values in tap_figures(read_states(data_folder())).items():
        for value in values:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run_post(main, "tap_post")
