"""Idle supply current of the idle bench, read from its raw file."""

import os
import sys
from pathlib import Path

from measure import MeasureError, mean, peak, read_raw

TRACES = ["clk", "vout", "pg", "vdd", "ivdd"]

# Each mean is taken over the last microsecond of its stretch, after the supply's and the clock's
# first edges have settled.
CLOCK_WINDOW = (1.0e-6, 2.0e-6)
STOPPED_WINDOW = (3.0e-6, 4.0e-6)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("idle_post: SIGNOFF_DIR must be set")
    try:
        time, traces = read_raw(Path(folder, "idle.raw"), TRACES)
        clock_ua = mean(time, traces["ivdd"], *CLOCK_WINDOW) * 1e6
        stopped_ua = mean(time, traces["ivdd"], *STOPPED_WINDOW) * 1e6
        vout_v = peak(time, traces["vout"], CLOCK_WINDOW[0], STOPPED_WINDOW[1])
        pg_v = peak(time, traces["pg"], CLOCK_WINDOW[0], STOPPED_WINDOW[1])
    except MeasureError as error:
        sys.exit(f"idle_post: {error}")

    print(f"idle_clock_ua = {clock_ua:.6g}")
    print(f"idle_stopped_ua = {stopped_ua:.6g}")
    print(f"vout_peak_v = {vout_v:.6g}")
    print(f"pg_peak_v = {pg_v:.6g}")


if __name__ == "__main__":
    main()
