"""Figures of the regulate bench, read from its raw file.

A figure that can't be measured is named on stderr and left out, so that signoff fails its row alone; a missing
or unreadable raw file, a missing trace or a missing setting fails the whole run.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import (SETTLED_CYCLES, MeasureError, crossing, dip_pct, final_level, mean, peak, pg_falls, read_raw,
                     ringing_pct, rise_time, settled_level, switch_drive)
from wake_post import SWITCHES

TRACES = ["en", "pg", "vout", "vdd", "ivdd", "vdrv", "idrv", "step", "vbst", "n1", "n2", "g1", "g2", "g3", "fb13",
          "fb2"]
STEP_LEVEL = 0.5


def measures(time, traces, fclk):
    """Each figure's name and the function that measures it."""
    period = 1 / fclk
    vout, vdd = traces["vout"], traces["vdd"]

    def enabled():
        return crossing(time, traces["en"], vdd / 2, name="EN")

    def stepped():
        return crossing(time, traces["step"], STEP_LEVEL, name="the load step")

    def before(values):
        step = stepped()
        return mean(time, values, step - SETTLED_CYCLES * period, step)

    def ripple():
        step = stepped()
        window = (step - SETTLED_CYCLES * period, step)
        return peak(time, vout, *window) + peak(time, -vout, *window)

    figures = {
        "rise_us": lambda: rise_time(time, traces["en"], traces["pg"], vdd) * 1e6,
        "peak_v": lambda: peak(time, vout, enabled(), stepped()),
        "vout_v": lambda: settled_level(time, vout, stepped(), period),
        "dip_pct": lambda: dip_pct(time, vout, stepped(), period),
        "ringing_pct": lambda: ringing_pct(time, vout, stepped(), period),
        "pg_falls": lambda: pg_falls(time, traces["pg"], vdd, enabled(), time[-1]),
        "vout_after_v": lambda: final_level(time, vout, stepped(), period),
        "supply_power_mw": lambda: before(vdd * traces["ivdd"]) * 1e3,
        "ripple_mv": lambda: ripple() * 1e3,
        "vdrv_v": lambda: before(traces["vdrv"]),
        "idrv_ua": lambda: before(traces["idrv"]) * 1e6,
    }
    for switch, (gate, source, drain, phase) in SWITCHES.items():
        figures[f"drive_{switch}_v"] = lambda gate=gate, source=source, drain=drain, phase=phase, switch=switch: (
            switch_drive(time, traces[gate], traces[source], traces[drain], traces[phase], traces["vbst"], fclk,
                         name=switch.upper(), settled_at=stepped()))
    return figures


def main():
    folder, fclk = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_FCLK")
    if not folder or not fclk:
        sys.exit("regulate_post: SIGNOFF_DIR and SIGNOFF_FCLK must be set")
    try:
        fclk = float(fclk)
    except ValueError:
        sys.exit(f"regulate_post: SIGNOFF_FCLK is not a number: {fclk!r}")
    if not (np.isfinite(fclk) and fclk > 0):
        sys.exit(f"regulate_post: SIGNOFF_FCLK must be a positive frequency, not {fclk}")
    path = Path(folder, "regulate.raw")
    try:
        time, traces = read_raw(path, TRACES)
    except MeasureError as error:
        sys.exit(f"regulate_post: {error}")
    broken = [name for name, values in {"time": time, **traces}.items() if not np.all(np.isfinite(values))]
    if broken:
        sys.exit(f"regulate_post: {path}: {', '.join(broken)} holds values that are not finite")

    printed = 0
    for name, measure in measures(time, traces, fclk).items():
        try:
            value = measure()
        except MeasureError as error:
            print(f"regulate_post: no {name}: {error}", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")
        printed += 1
    if not printed:
        sys.exit(f"regulate_post: {path}: no figure could be measured")


if __name__ == "__main__":
    main()
