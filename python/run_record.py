"""Design record of signoff sim runs, written as a Markdown document."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = r"(?:not measured|measured|met|missed)(?: on the schematic)?"
ROW_LINE = re.compile(rf"^row ([\w.+-]+), ({STATUS}): (.*)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?);? runs in \S+$")


class RecordError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    status: str
    stretch: bool
    detail: str
    values: dict = field(default_factory=dict)


@dataclass
class Run:
    folder: Path
    command: str
    rows: list = field(default_factory=list)
    netlists: str = ""
    error: str = ""

    @property
    def log(self):
        return self.folder.parent / f"{self.folder.name}.log"

    @property
    def points(self):
        return list(dict.fromkeys(where for row in self.rows for where in row.values))

    def failed(self):
        return [row for row in self.rows if row.status == "not measured" or row.status.startswith("missed") and not row.stretch]


# Inputs

def read_values(path):
    """(row, where, value, unit, netlist) of each figure in a values.csv."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise RecordError(f"{path}, line {number}: not a row of {len(VALUES_HEADER)} columns: {','.join(line)}")
        try:
            value = float(line[2])
        except ValueError:
            raise RecordError(f"{path}, line {number}: the value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}, line {number}: the value {line[2]!r} is not finite")
        found.append((line[0], line[1], value, line[3], line[4]))
    return found


def read_table(path):
    """The rows of a table.md, each as a dict of its columns."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise RecordError(f"{path} does not start with the table header {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        cells = _cells(line)
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise RecordError(f"{path}: not a row of {len(TABLE_HEADER)} columns: {line}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def _cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    return [part.strip().replace(r"\|", "|") for part in parts[1:-1]]


def read_log(path):
    """The row lines (name, status, detail) and the netlist line that signoff sim printed."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows, netlists = [], ""
    for line in path.read_text(errors="replace").splitlines():
        if match := ROW_LINE.match(line):
            rows.append(match.groups())
        elif match := NETLIST_LINE.match(line):
            netlists = match[1]
    if not netlists:
        raise RecordError(f"{path} has no closing line from signoff sim, so the sim did not finish")
    return rows, netlists


def read_run(folder, command):
    """A run with its rows, or with the reason why its record can't be read."""
    run = Run(Path(folder), command)
    try:
        values = read_values(run.folder / "spec" / "values.csv")
        table = read_table(run.folder / "spec" / "table.md")
        printed, run.netlists = read_log(run.log)
        if len(printed) != len(table):
            raise RecordError(f"{run.log} names {len(printed)} rows and {run.folder}/spec/table.md has {len(table)}")
        for (name, status, detail), line in zip(printed, table):
            stretch = line["Status"].endswith(" (stretch)")
            if line["Status"].removesuffix(" (stretch)") != status:
                raise RecordError(f"row {name} is {status} in {run.log} and {line['Status']} in {run.folder}/spec/table.md")
            run.rows.append(Row(name, line["Row"], line["Limit"], line["Unit"], status, stretch, detail))
        named = {row.name: row for row in run.rows}
        for name, where, value, unit, _ in values:
            if name not in named:
                raise RecordError(f"{run.folder}/spec/values.csv has a value of row {name}, which no row line names")
            named[name].values[where] = value
        for row in run.rows:
            if (row.status == "not measured") != (not row.values):
                raise RecordError(f"row {row.name} is {row.status} with {len(row.values)} values in {run.folder}/spec/values.csv")
    except RecordError as error:
        run.rows, run.error = [], str(error)
    return run


# Document

def status_text(row):
    words = row.status + " (stretch)" * row.stretch
    if row.status == "not measured" or row.status.startswith("missed"):
        words += f": {row.detail}"
    return words


def verdict(run):
    if run.error:
        return f"no record: {run.error}"
    counts = {}
    for row in run.rows:
        word = "stretch rows missed" if row.stretch and row.status.startswith("missed") else \
            "recorded with no limit" if row.limit == "no limit" and row.values else \
            {"met": "met", "missed": "missed"}.get(row.status.split()[0], row.status)
        counts[word] = counts.get(word, 0) + 1
    return ", ".join(f"{count} {word}" for word, count in counts.items()) or "no rows"


def section(run):
    lines = [f"## {run.folder}", "", f"`{run.command}`", ""]
    if run.error:
        return lines + [f"No record: {run.error}", ""]
    lines += [f"Netlists, as signoff sim printed them: {run.netlists}.", "", f"Rows: {verdict(run)}.", ""]
    points = run.points
    lines.append("| " + " | ".join(["Row", "Name", "Limit", "Unit", *points, "Status"]) + " |")
    lines.append("|---" * (len(points) + 5) + "|")
    for row in run.rows:
        cells = [f"{row.values[where]:.5g}" if where in row.values else "" for where in points]
        if not row.values:
            cells = ["no value"] * len(points)
        lines.append("| " + " | ".join(text.replace("|", r"\|") for text in
                                       [row.about, row.name, row.limit, row.unit, *cells, status_text(row)]) + " |")
    return lines + [""]


def document(runs, target, script):
    lines = [f"# calboost {target} record", "",
             f"Generated by {script} from `make {target}`. A new run of the target writes it again.", "",
             "Each run below is one `signoff sim` command, its out folder and its output beside it (FOLDER.log). "
             "Row names, limits and status words are signoff's. A status that ends in 'on the schematic' means "
             "that some cell of the bench ran from its schematic, and the run's netlist line names those cells. "
             "A row with no limit records a figure that no row judges. The corners are those of the configuration "
             "that the command names, and a column named by its corner alone ran at that corner's own supply.", ""]
    lines += [f"- {run.folder}: {verdict(run)}" for run in runs] + [""]
    for run in runs:
        lines += section(run)
    text = "\n".join(lines)
    return text.replace(f"{Path.cwd()}/", "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target", required=True, help="the make target that runs the sims")
    parser.add_argument("--to", required=True, type=Path, help="the Markdown file to write")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("FOLDER", "COMMAND"),
                        help="a signoff sim out folder and the command that made it; its output is FOLDER.log")
    args = parser.parse_args(argv)

    runs = [read_run(folder, command) for folder, command in args.run]
    args.to.parent.mkdir(parents=True, exist_ok=True)
    args.to.write_text(document(runs, args.target, "python/run_record.py"))

    unread = [run for run in runs if run.error]
    failed = [(run, row) for run in runs for row in run.failed()]
    for run in unread:
        print(f"run_record: {run.folder}: {run.error}", file=sys.stderr)
    for run, row in failed:
        print(f"run_record: {run.folder}: row {row.name} {status_text(row)}", file=sys.stderr)
    print(f"run_record: wrote {args.to}: {len(runs)} runs, {len(unread)} unread, {len(failed)} rows missed or not measured")
    return 1 if unread or failed else 0


if __name__ == "__main__":
    sys.exit(main())
