"""Figures of the wake bench, read from its raw file."""

import os
import sys
from pathlib import Path

from measure import MeasureError, guard_figures, read_raw, wake_figures

TRACES = ["en", "pg", "vout", "vdd", "ivdd", "vbst", "isub"]
GUARD_TRACES = ["p1", "fb13", "fb2"]


def main():
    folder, fclk = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_FCLK")
    if not folder or not fclk:
        sys.exit("wake_post: SIGNOFF_DIR and SIGNOFF_FCLK must be set")
    try:
        fclk = float(fclk)
    except ValueError:
        sys.exit(f"wake_post: SIGNOFF_FCLK is not a number: {fclk!r}")
    try:
        time, traces = read_raw(Path(folder, "wake.raw"), TRACES + GUARD_TRACES)
        figures = wake_figures(time, *(traces[name] for name in TRACES), fclk)
        figures |= guard_figures(time, *(traces[name] for name in GUARD_TRACES), traces["vbst"], traces["vdd"], fclk)
    except MeasureError as error:
        sys.exit(f"wake_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
