"""Spread of the detector's rising threshold over a mismatch run, written as a Markdown record."""

import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROW = "pgood_threshold"
FIGURE = "threshold_v"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ROW_LINE = re.compile(r"^row ([\w.+-]+), ((?:not measured|measured|met|missed)(?: on the schematic)?): (.*)$")
CLOSING_LINE = re.compile(r"^Not a sign-off\. ")
FIGURE_LINE = re.compile(rf"^{FIGURE}\s*=\s*(\S+)")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")

# ngspice lines that say why a run stopped or a measure gave nothing
CAUSE_LINE = re.compile(r"timestep too small|error|failed|aborted|singular|not converge", re.IGNORECASE)

# signoff takes the row's two figures from the same printed values, so they agree to rounding.
AGREEMENT_V = 1e-6


class MismatchError(Exception):
    pass


@dataclass
class Sample:
    number: int
    value: float | None = None
    cause: str = ""
    log: Path | None = None


@dataclass
class Run:
    corner: str
    folder: Path
    command: str
    status: str = ""
    detail: str = ""
    samples: list = field(default_factory=list)
    signoff_band: tuple | None = None
    error: str = ""

    @property
    def log(self):
        return self.folder.parent / f"{self.folder.name}.log"

    @property
    def values(self):
        return [sample.value for sample in self.samples if sample.value is not None]

    @property
    def missing(self):
        return [sample for sample in self.samples if sample.value is None]


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    least: tuple
    greatest: tuple

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


# Inputs

def read_sim_log(path):
    """Status and detail of the row's line in signoff sim's output, which must have finished."""
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(CLOSING_LINE.match(line) for line in lines):
        raise MismatchError(f"{path} has no closing line from signoff sim, so the sim did not finish")
    found = [match.groups() for line in lines if (match := ROW_LINE.match(line)) and match[1] == ROW]
    if len(found) != 1:
        raise MismatchError(f"{path} has {len(found)} lines for row {ROW}, not one")
    return found[0][1], found[0][2]


def read_band(path):
    """The row's two figures (mean -3 sigma, mean +3 sigma) in values.csv, or None if it has none."""
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise MismatchError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    figures = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise MismatchError(f"{path}, line {number}: not a row of {len(VALUES_HEADER)} columns")
        if line[0] != ROW:
            continue
        try:
            value = float(line[2])
        except ValueError:
            raise MismatchError(f"{path}, line {number}: the value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path}, line {number}: the value {line[2]!r} is not finite")
        figures.append(value)
    if not figures:
        return None
    if len(figures) != 2:
        raise MismatchError(f"{path} has {len(figures)} values of row {ROW}, not two")
    return min(figures), max(figures)


def read_sample(number, log):
    """The threshold that one sample's ngspice log prints, or the reason it printed none."""
    sample = Sample(number, log=log)
    if not log.is_file():
        sample.cause = "no run.log"
        return sample
    lines = log.read_text(errors="replace").splitlines()
    printed = [match[1] for line in lines if (match := FIGURE_LINE.match(line.strip()))]
    if len(printed) > 1:
        raise MismatchError(f"{log} prints {FIGURE} {len(printed)} times")
    if printed:
        try:
            sample.value = float(printed[0])
        except ValueError:
            raise MismatchError(f"{log}: {FIGURE} = {printed[0]!r} is not a number") from None
        if not math.isfinite(sample.value):
            raise MismatchError(f"{log}: {FIGURE} = {printed[0]!r} is not finite")
        return sample
    causes = [line.strip() for line in lines if CAUSE_LINE.search(line)]
    sample.cause = causes[0] if causes else f"run.log ends without {FIGURE}"
    return sample


def read_run(corner, folder, command, samples):
    run = Run(corner, Path(folder), command)
    try:
        run.status, run.detail = read_sim_log(run.log)
        run.signoff_band = read_band(run.folder / "spec" / "values.csv")
        bench = run.folder / "spec" / "detector"
        if not bench.is_dir():
            raise MismatchError(f"{bench} is missing")
        numbers = set()
        for path in bench.iterdir():
            match = SAMPLE_FOLDER.match(path.name)
            if not match or match[1] != corner:
                raise MismatchError(f"{bench} holds {path.name}, which is no sample folder of corner {corner}")
            numbers.add(int(match[2]))
        if not numbers <= set(range(1, samples + 1)):
            raise MismatchError(f"{bench} holds samples beyond 1 to {samples}")
        run.samples = [read_sample(number, bench / f"{corner}_sample_{number}" / "run.log")
                       for number in range(1, samples + 1)]
        for sample in run.samples:
            if sample.value is None and not (bench / f"{corner}_sample_{sample.number}").is_dir():
                sample.cause = "no run folder"
        check(run)
    except MismatchError as error:
        run.samples, run.error = [], str(error)
    return run


def check(run):
    """signoff's status and figures must tell the same story as the samples' logs."""
    if run.status.startswith("not measured"):
        if run.signoff_band is not None:
            raise MismatchError(f"row {ROW} is not measured in {run.log} but has values in values.csv")
        return
    if run.signoff_band is None:
        raise MismatchError(f"row {ROW} is {run.status} in {run.log} but has no values in values.csv")
    if run.missing:
        raise MismatchError(f"row {ROW} is {run.status} in {run.log} but {len(run.missing)} samples printed no {FIGURE}")
    ours = spread(run.samples)
    if abs(ours.low - run.signoff_band[0]) > AGREEMENT_V or abs(ours.high - run.signoff_band[1]) > AGREEMENT_V:
        raise MismatchError(f"values.csv gives {run.signoff_band[0]:.6f} to {run.signoff_band[1]:.6f} V and the "
                            f"samples' logs give {ours.low:.6f} to {ours.high:.6f} V")


# Figures

def spread(samples):
    """Mean, sigma (n - 1) and extremes of the samples that gave a value."""
    valued = [sample for sample in samples if sample.value is not None]
    if len(valued) < 2:
        raise MismatchError(f"{len(valued)} samples gave a value, too few for a sigma")
    values = [sample.value for sample in valued]
    least = min(valued, key=lambda sample: sample.value)
    greatest = max(valued, key=lambda sample: sample.value)
    return Spread(len(values), statistics.mean(values), statistics.stdev(values),
                  (least.value, least.number), (greatest.value, greatest.number))


# Document

def document(runs, samples, script):
    lines = ["# calboost detector mismatch record", "",
             f"Generated by {script} from `make detector-mismatch`. A new run of the target writes it again.", "",
             "The power-good detector's rising threshold is read on the detector bench's slow ramp, from the "
             "schematic with its estimated wire loads and with the regulator's input gate and wire on VFB. Each "
             f"corner ran {samples} fixed-seed mismatch samples in one `signoff sim` command, and the figures come "
             f"from the {FIGURE} that each sample's ngspice log prints. Sigma is the sample standard deviation "
             "(n - 1), as signoff takes it. The signoff row column is the status that signoff printed for row "
             f"{ROW}. signoff judges the row only when every sample gives a value, and the spread here is then "
             "checked against its figures.", "",
             "| Corner | Samples with a value | Mean (V) | Sigma (mV) | Mean -3 sigma (V) | Mean +3 sigma (V) "
             "| Least (V, sample) | Greatest (V, sample) | signoff row |",
             "|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        if run.error:
            lines.append(f"| {run.corner} | no record | | | | | | | |")
            continue
        try:
            figures = spread(run.samples)
        except MismatchError:
            lines.append(f"| {run.corner} | {len(run.values)} of {samples} | | | | | | | {run.status} |")
            continue
        lines.append(f"| {run.corner} | {figures.count} of {samples} | {figures.mean:.4f} | {figures.sigma * 1e3:.2f} "
                     f"| {figures.low:.4f} | {figures.high:.4f} | {figures.least[0]:.4f} ({figures.least[1]}) "
                     f"| {figures.greatest[0]:.4f} ({figures.greatest[1]}) | {run.status} |")
    lines.append("")

    lines += ["## Samples with no value", ""]
    missing = [(run, sample) for run in runs for sample in run.missing]
    if missing:
        lines += ["| Corner | Sample | Cause | Log |", "|---|---|---|---|"]
        lines += [f"| {run.corner} | {sample.number} | {sample.cause.replace('|', '/')} | {sample.log} |"
                  for run, sample in missing]
    else:
        lines.append("Every sample of every readable run gave a threshold.")
    lines.append("")

    lines += ["## Runs", ""]
    for run in runs:
        lines += [f"`{run.command}`", "",
                  f"Output in {run.folder} and {run.log}."
                  + (f" No record: {run.error}" if run.error else ""), ""]
    return "\n".join(lines).rstrip("\n").replace(f"{Path.cwd()}/", "") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--to", required=True, type=Path, help="the Markdown file to write")
    parser.add_argument("--samples", required=True, type=int, help="the mismatch samples of each run")
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("CORNER", "FOLDER", "COMMAND"),
                        help="a corner, the signoff sim out folder and the command that made it; its output is FOLDER.log")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    runs = [read_run(corner, folder, command, args.samples) for corner, folder, command in args.run]
    args.to.parent.mkdir(parents=True, exist_ok=True)
    args.to.write_text(document(runs, args.samples, "python/detector_mismatch.py"))

    failed = False
    for run in runs:
        if run.error:
            print(f"detector_mismatch: {run.corner}: {run.error}", file=sys.stderr)
            failed = True
            continue
        for sample in run.missing:
            print(f"detector_mismatch: {run.corner} sample {sample.number}: {sample.cause}", file=sys.stderr)
            failed = True
        if not run.status.startswith("met"):
            print(f"detector_mismatch: {run.corner}: row {ROW} {run.status}: {run.detail}", file=sys.stderr)
            failed = True
    print(f"detector_mismatch: wrote {args.to}: {len(runs)} runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
