"""Figures of the wake bench, read from its raw file."""

import os
import sys
from pathlib import Path

from measure import MeasureError, guard_figures, read_raw, switch_drive, wake_figures

TRACES = ["en", "pg", "vout", "vdd", "ivdd", "vbst", "isub"]
GUARD_TRACES = ["p1", "fb13", "fb2"]
SWITCH_TRACES = ["n1", "n2", "g1", "g2", "g3"]

# gate, IN, OUT and boosted phase of each switch
SWITCHES = {"s1": ("g1", "vdd", "n1", "fb13"), "s2": ("g2", "n1", "n2", "fb2"), "s3": ("g3", "n2", "vout", "fb13")}


def main():
    folder, fclk = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_FCLK")
    if not folder or not fclk:
        sys.exit("wake_post: SIGNOFF_DIR and SIGNOFF_FCLK must be set")
    try:
        fclk = float(fclk)
    except ValueError:
        sys.exit(f"wake_post: SIGNOFF_FCLK is not a number: {fclk!r}")
    try:
        time, traces = read_raw(Path(folder, "wake.raw"), TRACES + GUARD_TRACES + SWITCH_TRACES)
        figures = wake_figures(time, *(traces[name] for name in TRACES), fclk)
        figures |= guard_figures(time, *(traces[name] for name in GUARD_TRACES), traces["vbst"], traces["vdd"], fclk)
        for switch, (gate, source, drain, phase) in SWITCHES.items():
            figures[f"drive_{switch}_v"] = switch_drive(time, traces[gate], traces[source], traces[drain], traces[phase],
                                                        traces["vbst"], fclk, name=switch.upper())
    except MeasureError as error:
        sys.exit(f"wake_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
