"""Figures of the regulate bench, read from its raw file.

python/regulate.py, the bench's command, prints them in sign-off runs. Run alone, this script reads
regulate.raw in SIGNOFF_DIR, such as a run folder of the bench, with SIGNOFF_FCLK set.

A figure that can't be measured is named on stderr and left out, so that signoff fails its row alone; a missing
or unreadable raw file, a missing trace or a missing setting fails the whole run.

A run that sets stop_at before the load step is a wake alone: it prints the rise and the peak from the enable to
its end, and nothing that needs the step. Its raw file must reach stop_at.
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
STEP_AT = 2.4e-6
WAKE_FIGURES = ("rise_us", "peak_v")


def measures(time, traces, fclk, wake_only=False):
    """Each figure's name and the function that measures it; the rise and the peak alone for a wake."""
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
        "peak_v": lambda: peak(time, vout, enabled(), time[-1] if wake_only else stepped()),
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
    if wake_only:
        return {name: figures[name] for name in WAKE_FIGURES}
    return figures


def wake_stop(text, time):
    """The stop time of a wake-only run from SIGNOFF_STOP_AT, or None for a run through the load step."""
    if text is None:
        return None
    try:
        stop = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_STOP_AT is not a number: {text!r}") from None
    if not (np.isfinite(stop) and stop > 0):
        raise MeasureError(f"SIGNOFF_STOP_AT must be a positive time, not {stop}")
    if stop > STEP_AT:
        return None
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.4g} us, before its stop_at of {stop * 1e6:.4g} us")
    return stop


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

    try:
        wake_only = wake_stop(os.environ.get("SIGNOFF_STOP_AT"), time) is not None
    except MeasureError as error:
        sys.exit(f"regulate_post: {path}: {error}")
    if wake_only:
        print(f"regulate_post: a wake alone to {time[-1] * 1e6:.4g} us: only {', '.join(WAKE_FIGURES)}", file=sys.stderr)

    printed = 0
    for name, measure in measures(time, traces, fclk, wake_only).items():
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
