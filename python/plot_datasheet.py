"""Datasheet plots: transistor wake and regulated load step, and the model's supply sweeps and load step."""

import argparse
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasureError, period_average, read_raw
from model_records import RecordError, read_supply, read_trace

CORNERS = ("tt", "ss_cold", "ff_hot")
WAKE_SUPPLY = "1.08"
REG_STEP_SUPPLY = "1.2"
REG_BAND = (2.771, 2.943)
FCLK = 25e6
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
    """The corner's wake run at 1.08 V, which the wake bench runs at every corner for the rise-time row.

    folder holds one signoff sim out folder a corner, or is the folder of a whole signoff run.
    """
    run = Path(folder) if (Path(folder) / "report.json").is_file() else Path(folder) / corner
    raw = run / "spec" / "wake" / f"{corner}_vdd_{WAKE_SUPPLY}" / "wake.raw"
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
    caption(figure, "wake bench runs: " + ", ".join(str(raw.parent) for raw, _, _ in runs.values()))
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
            f"parameters fitted by the model bench: {', '.join(files)}")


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


def plot_reg_supply(records, corners, png):
    sweeps = {}
    for corner in corners:
        model_source(Path(records) / corner)
        try:
            sweeps[corner] = (read_supply(Path(records) / corner / "supply.csv"),
                              read_supply(Path(records) / corner / "regulated" / "supply.csv", regulated=True))
        except RecordError as error:
            raise PlotError(str(error)) from None

    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 3.6), dpi=DPI)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for (corner, (free, held)), color in zip(sweeps.items(), colors):
        axis.plot([row["vdd"] for row in free], [row["vout"] for row in free], color=color, marker="o",
                  markersize=3, label=f"{corner}, REG low")
        axis.plot([row["vdd"] for row in held], [row["vout"] for row in held], color=color, marker="s",
                  markersize=3, linestyle="--", label=f"{corner}, REG high")
    axis.axhspan(*REG_BAND, color="grey", alpha=0.15, label="reg_level band")
    axis.axhline(3.0, color="grey", linewidth=0.8, linestyle=":", label="3.0 V oxide limit")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("settled VOUT (V)")
    axis.set_title("Model: settled VOUT against VDD at 2 uA, REG low and high", fontsize=10)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    axis.grid(alpha=0.3)
    caption(figure, model_caption(records, corners))
    save(figure, png, 0.08)


# Transistor load step with REG high

def regulate_run(folder, corner="tt"):
    """The regulate run at the corner and 1.2 V, the point of the reg_supply_power row, which also steps the load."""
    raw = Path(folder) / "spec" / "regulate" / f"{corner}_temp_27_vdd_{REG_STEP_SUPPLY}" / "regulate.raw"
    if not raw.is_file():
        raise PlotError(f"{raw} is missing")
    try:
        time, traces = read_raw(raw, ["vout", "vdrv", "step", "pg", "vdd"])
        averaged = period_average(time, traces["vout"], 1 / FCLK)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    supply = float(np.median(traces["vdd"]))
    if abs(supply - float(REG_STEP_SUPPLY)) > 0.01:
        raise PlotError(f"{raw}: VDD is {supply:.3g} V, not {REG_STEP_SUPPLY} V")
    return raw, time, traces, averaged


def plot_reg_load_step(folder, png):
    raw, time, traces, (average_time, average) = regulate_run(folder)
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(WIDTH_INCHES, 5.0), dpi=DPI, sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 1.3, 1]})
    upper.plot(time * 1e6, traces["vout"], linewidth=0.5, color="lightsteelblue", label="VOUT")
    upper.plot(average_time * 1e6, average, color="tab:blue", label="VOUT, period average")
    upper.axhspan(*REG_BAND, color="grey", alpha=0.15, label="reg_level band")
    upper.set_ylim(2.5, 3.0)
    upper.set_ylabel("VOUT (V)")
    middle.plot(time * 1e6, traces["vdrv"], color="tab:orange", linewidth=0.8)
    middle.set_ylabel("VDRV (V)")
    lower.plot(time * 1e6, 2 + 10 * np.clip(traces["step"], 0, 1), color="tab:green", linewidth=0.9)
    lower.set_ylabel("load (uA)")
    lower.set_xlabel("time (us)")
    upper.set_title(f"Transistors, REG high: 2 to 12 uA load step at tt, VDD {REG_STEP_SUPPLY} V, 27 C, "
                    "extracted pump core", fontsize=10)
    upper.legend(fontsize=7, loc="lower right")
    for axis in (upper, middle, lower):
        axis.grid(alpha=0.3)
    caption(figure, f"regulate bench run: {raw.parent}")
    save(figure, png, 0.06)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", type=Path,
                        help="folder of the wake runs, one signoff sim out folder a corner, or a whole signoff run")
    parser.add_argument("--records", type=Path, help="folder of model_records.py's runs, one a corner")
    parser.add_argument("--regulate", type=Path, help="signoff sim out folder of a regulate run at tt, or a whole signoff run")
    parser.add_argument("--to", required=True, type=Path, help="folder for the PNGs")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="a corner to draw; all three unless given")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    if not (args.wake or args.records or args.regulate):
        parser.error("give at least one of --wake, --records and --regulate")

    plots = []
    if args.wake:
        plots.append(("wake_corners.png", lambda png: plot_wake(args.wake, corners, png)))
    if args.records:
        plots += [("model_supply.png", lambda png: plot_supply(args.records, corners, png)),
                  ("model_load_step.png", lambda png: plot_load_step(args.records, corners, png)),
                  ("model_supply_regulated.png", lambda png: plot_reg_supply(args.records, corners, png))]
    if args.regulate:
        plots.append(("regulated_load_step_tt.png", lambda png: plot_reg_load_step(args.regulate, png)))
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
