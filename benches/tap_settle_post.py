"""Settling of the untapped outputs after each tap event of benches/tap_settle.sp."""

from measure import OUTPUTS, MeasureError, data_folder, read_outputs, read_table, run_post, slowest_settle

# each event: its time, the end of its window, and the outputs that stay on their own pins
EVENTS = (
    ("isnk0 set", 5e-6, 35e-6, ("isnk1", "isnk2", "isnk3", "isrc0", "isrc1")),
    ("isnk0 cleared", 35e-6, 65e-6, ("isnk1", "isnk2", "isnk3", "isrc0", "isrc1")),
    ("four sinks set", 65e-6, 95e-6, ("isrc0", "isrc1")),
)
OUTPUT_MIN = 1e-6       # A, each output with every bit clear
EDGE = 10e-9            # s, the bits' edges, which start each event


def tap_settle(t, currents, finals):
    """The slowest settle time in us of each event's untapped outputs, within 1 % of their values with every bit
    clear, each judged on its own window."""
    if t[-1] < EVENTS[-1][2] - 1e-9:
        raise MeasureError(f"the transient ends at {t[-1]:.6g} s, before the last window closes")
    times = []
    for event, start, end, outputs in EVENTS:
        window = t < end - EDGE
        try:
            time, _ = slowest_settle(t[window], {name: currents[name][window] for name in outputs}, start,
                                     {name: finals[name] for name in outputs})
        except MeasureError as error:
            raise MeasureError(f"{event}: {error}") from None
        times.append(1e6 * time)
    return times


def main():
    folder = data_folder()
    names = [f"i_{output}" for output in OUTPUTS]
    dc = read_outputs(folder / "tap_settle_dc.txt", "with every bit clear", OUTPUT_MIN)
    wave = read_table(folder / "tap_settle.txt", ["time"] + names)
    currents = {output: wave[f"i_{output}"] for output in OUTPUTS}
    finals = {output: dc[f"i_{output}"] for output in OUTPUTS}
    for time in tap_settle(wave["time"], currents, finals):
        print(f"tap_settle_us = {time:.4g}")


if __name__ == "__main__":
    run_post(main, "tap_settle_post")
