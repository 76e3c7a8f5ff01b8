"""Loop gain of the PTAT and CTAT loops from the stability bench's transimpedances."""

import sys

from measure import MeasureError, closed_loop_ratio, closed_to_return_ratio, data_folder, read_row

LOOPS = ("ptat", "ctat")
TERMS = ("z_nn", "z_np", "z_pn", "z_pp")


def main():
    row = read_row(data_folder() / "stability.txt", [f"{term}_{loop}" for loop in LOOPS for term in TERMS])
    lines = []
    for loop in LOOPS:
        ratio = closed_loop_ratio(*(row[f"{term}_{loop}"] for term in TERMS))
        lines += [f"closed_loop_ratio_{loop} = {ratio:.6g}", f"loop_gain = {closed_to_return_ratio(ratio):.6g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stability_post: {error}")
