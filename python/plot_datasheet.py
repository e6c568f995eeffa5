"""Datasheet plots: transistor wake at each corner, and the model's supply sweep and load step."""

import argparse
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasureError, read_raw
from model_records import RecordError, read_supply, read_trace

CORNERS = ("tt", "ss_cold", "ff_hot")
WAKE_SUPPLY = "1.08"
WIDTH_INCHES = 7.0
DPI = 100


class PlotError(Exception):
    pass


def caption(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 125), fontsize=6.5, color="dimgrey", va="bottom")


def save(figure, png, bottom):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


# Transistor wake

def wake_run(folder, corner):
    """The corner's wake run at 1.08 V, which the wake bench runs at every corner for the rise-time row."""
    raw = Path(folder) / corner / "spec" / "wake" / f"{corner}_vdd_{WAKE_SUPPLY}" / "wake.raw"
    if not raw.is_file():
        raise PlotError(f"{raw} is missing")
    try:
        time, traces = read_raw(raw, ["vout", "pg", "en", "vdd"])
    except MeasureError as error:
        raise PlotError(str(error)) from None
    supply = float(np.median(traces["vdd"]))
    if abs(supply - float(WAKE_SUPPLY)) > 0.01:
        raise PlotError(f"{raw}: VDD is {supply:.3g} V, not {WAKE_SUPPLY} V")
    return raw, time, traces


def plot_wake(folder, corners, png):
    runs = {corner: wake_run(folder, corner) for corner in corners}
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 3.4), dpi=DPI)
    for (corner, (_, time, traces)), color in zip(runs.items(), plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        axis.plot(time * 1e6, traces["vout"], color=color, label=f"VOUT {corner}")
        axis.plot(time * 1e6, traces["pg"], color=color, linestyle="--", linewidth=0.9, label=f"PG {corner}")
    first = next(iter(runs.values()))
    axis.plot(first[1] * 1e6, first[2]["en"], color="grey", linewidth=0.7, label="EN")
    axis.axhline(2.5, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 1.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Transistor wake at VDD {WAKE_SUPPLY} V and 2 uA, extracted pump core", fontsize=10)
    axis.legend(loc="lower right", fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    caption(figure, "signoff sim wake runs: " + ", ".join(str(raw.parent) for raw, _, _ in runs.values()))
    save(figure, png, 0.07)


# Model

def model_source(folder):
    """What the records folder of one corner says about the parameters it ran from."""
    path = Path(folder) / "source.json"
    if not path.is_file():
        raise PlotError(f"{path} is missing, so model_records.py did not run at this corner")
    try:
        source = json.loads(path.read_text())
        return source["parameter_file"], float(source["vdd"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path} is garbled ({error})") from None


def model_caption(records, corners):
    files = [model_source(Path(records) / corner)[0] for corner in corners]
    return (f"Icarus runs of the real-number model in {records}/{{{','.join(corners)}}}, "
            f"parameters fitted by signoff sim model runs: {', '.join(files)}")


def plot_supply(records, corners, png):
    sweeps = {}
    for corner in corners:
        model_source(Path(records) / corner)
        try:
            sweeps[corner] = read_supply(Path(records) / corner / "supply.csv")
        except RecordError as error:
            raise PlotError(str(error)) from None

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_INCHES, 4.6), dpi=DPI, sharex=True)
    for corner, rows in sweeps.items():
        vdd = [row["vdd"] for row in rows]
        upper.plot(vdd, [row["vout"] for row in rows], marker="o", markersize=3, label=corner)
        lower.plot(vdd, [row["over"] for row in rows], marker="o", markersize=3, label=corner)
    lower.axhline(1.6, color="grey", linewidth=0.8, linestyle=":", label="1.6 V limit")
    upper.set_ylabel("VOUT (V)")
    lower.set_ylabel("VOUT - VDD (V)")
    lower.set_xlabel("VDD (V)")
    upper.set_title("Model: settled VOUT against VDD at 2 uA, each corner's fitted parameters", fontsize=10)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    caption(figure, model_caption(records, corners))
    save(figure, png, 0.08)


def plot_load_step(records, corners, png):
    traces = {}
    for corner in corners:
        model_source(Path(records) / corner)
        try:
            traces[corner] = read_trace(Path(records) / corner / "load_step.csv")
        except RecordError as error:
            raise PlotError(str(error)) from None

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_INCHES, 4.4), dpi=DPI, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for corner, trace in traces.items():
        time = np.asarray(trace["time_ns"]) * 1e-3
        upper.plot(time, trace["vout_v"], label=f"{corner}, VDD {model_source(Path(records) / corner)[1]:.3g} V")
        lower.plot(time, trace["i_load_ua"], linewidth=0.9, label=corner)
    # The wake itself leaves the axis, so that the droop under load shows.
    upper.set_ylim(2.2, max(max(trace["vout_v"]) for trace in traces.values()) + 0.2)
    upper.axhline(2.5, color="grey", linewidth=0.6, linestyle=":")
    upper.set_ylabel("VOUT (V)")
    lower.set_ylabel("load (uA)")
    lower.set_xlabel("time (us)")
    upper.set_title("Model: VOUT through a 20 uA load step, each corner's fitted parameters", fontsize=10)
    upper.legend(fontsize=7, loc="lower right")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    caption(figure, model_caption(records, corners))
    save(figure, png, 0.08)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", required=True, type=Path, help="folder of the wake runs, one signoff sim out folder a corner")
    parser.add_argument("--records", required=True, type=Path, help="folder of model_records.py's runs, one a corner")
    parser.add_argument("--to", required=True, type=Path, help="folder for the PNGs")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="a corner to draw; all three unless given")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)

    plots = [("wake_corners.png", lambda png: plot_wake(args.wake, corners, png)),
             ("model_supply.png", lambda png: plot_supply(args.records, corners, png)),
             ("model_load_step.png", lambda png: plot_load_step(args.records, corners, png))]
    failed = 0
    for name, draw in plots:
        png = args.to / name
        try:
            draw(png)
        except PlotError as error:
            print(f"plot_datasheet: {png} not drawn: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {png}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
