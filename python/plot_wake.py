"""VOUT and PG of the typical wake run, as a small PNG for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasureError, read_raw


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py SIM_FOLDER PNG")
    folder, png = Path(sys.argv[1]), Path(sys.argv[2])
    runs = sorted(folder.glob("spec/wake/tt_temp_27*/wake.raw"))
    if len(runs) != 1:
        sys.exit(f"plot_wake: expected one typical wake run under {folder}, found {len(runs)}")
    try:
        time, traces = read_raw(runs[0], ["vout", "pg", "en"])
    except MeasureError as error:
        sys.exit(f"plot_wake: {error}")

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time * 1e6, traces["vout"], label="VOUT")
    axis.plot(time * 1e6, traces["pg"], label="PG")
    axis.plot(time * 1e6, traces["en"], label="EN", linewidth=0.8)
    axis.axhline(2.5, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 1.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("wake, tt, 1.2 V, 27 C, extracted pump core")
    axis.legend(loc="center right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"wrote {png} from {runs[0]}")


if __name__ == "__main__":
    main()
