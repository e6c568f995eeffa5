"""The pump model with REG high against the regulate bench's transistors, written as a Markdown record."""

import argparse
import math
import shlex
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import MeasureError, crossing, dip_pct, settled_level
from model_records import (ROOT, Corner, RecordError, model_run_failures, model_run_rows, number, read_csv,
                           read_parameters, regulator, report_rows, run_scenario, shown)
from run_record import RecordError as RunRecordError, read_run, read_values

SUPPLIES = (1.08, 1.32)
FCLK = 25e6
REGULATE_HEADER = ["time_ns", "en", "i_load_ua", "vout_v", "vdrv_v", "pg"]
REGULATE_SPAN_NS = 4000.0
LEVEL_ROW = "reg_level"
DIP_ROW = "reg_load_step"
LOG_LINES = 20


@dataclass
class Comparison:
    """One corner: its model run, its regulate run, and both results at each supply."""
    name: str
    model_folder: Path = None
    model_command: str = ""
    regulate_folder: Path = None
    regulate_command: str = ""
    corner: Corner = None
    model: dict = field(default_factory=dict)
    transistors: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    failed_logs: list = field(default_factory=list)


# Inputs

def read_regulate_trace(path, rows_printed=None):
    """Time (s), load (A), VOUT and VDRV of the model's regulate run, from the enable to 4 us."""
    columns = {name: [] for name in REGULATE_HEADER}
    for index, line in enumerate(read_csv(path, REGULATE_HEADER, rows_printed), start=2):
        for name in REGULATE_HEADER:
            columns[name].append(number(line[name], f"{path}, line {index}"))
    time = np.array(columns["time_ns"]) * 1e-9
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: the time column does not rise")
    if (time[-1] - time[0]) * 1e9 < REGULATE_SPAN_NS * 0.99:
        raise RecordError(f"{path} spans {(time[-1] - time[0]) * 1e6:.4g} us, less than 4 us")
    return time, {"i_load": np.array(columns["i_load_ua"]) * 1e-6, "vout": np.array(columns["vout_v"]),
                  "vdrv": np.array(columns["vdrv_v"])}


def model_figures(path, rows_printed=None):
    """vout_v and dip_pct as the regulate bench measures them, over the same periods."""
    time, traces = read_regulate_trace(path, rows_printed)
    load = traces["i_load"]
    period = 1 / FCLK
    try:
        step = crossing(time, load, (load.min() + load.max()) / 2, name="the model's load")
        return {"vout_v": settled_level(time, traces["vout"], step, period),
                "dip_pct": dip_pct(time, traces["vout"], step, period)}
    except MeasureError as error:
        raise RecordError(f"{path}: {error}") from None


def point(where, name):
    """The supply of a values.csv place such as 'tt vdd=1.08', or None for another corner or other settings."""
    words = where.split()
    if len(words) != 2 or words[0] != name or not words[1].startswith("vdd="):
        return None
    try:
        return float(words[1].removeprefix("vdd="))
    except ValueError:
        return None


def transistor_figures(values, name):
    """{vdd: {vout_v, dip_pct}} from {row: {where: value}} of the reg_level and reg_load_step rows."""
    found = {vdd: {} for vdd in SUPPLIES}
    for row_name, figure in ((LEVEL_ROW, "vout_v"), (DIP_ROW, "dip_pct")):
        if row_name not in values:
            raise RecordError(f"the regulate run has no row {row_name}")
        for where, value in values[row_name].items():
            vdd = point(where, name)
            for supply in SUPPLIES:
                if vdd is not None and math.isclose(vdd, supply, abs_tol=1e-9):
                    found[supply][figure] = value
    missing = [f"{figure} at {vdd} V" for vdd in SUPPLIES for figure in ("vout_v", "dip_pct")
               if figure not in found[vdd]]
    if missing:
        raise RecordError(f"the regulate run's values.csv has no {', '.join(missing)} at {name}")
    return found


def is_signoff_run(folder):
    """True for the folder of a whole signoff run, which keeps a report.json beside its spec folder."""
    return (Path(folder) / "report.json").is_file()


def log_tail(log):
    if not log.is_file():
        return f"no log at {shown(log)}"
    lines = log.read_text(errors="replace").splitlines()
    return "\n".join(lines[-LOG_LINES:]) or "the log is empty"


# Runs

def compare(comparison, out):
    """Fill in both sides of one corner. A side that can't be had is a failure, and the other side still runs."""
    name = comparison.name
    parameter_file = comparison.model_folder / "spec" / "model" / name / "model_parameters.json"
    comparison.corner = corner = Corner(parameter_file, comparison.model_command, name=name)

    failed = model_run_failures(corner)
    if not failed:
        try:
            read_name, corner.vdd, corner.i_load, corner.parameters = read_parameters(parameter_file)
            if read_name != name:
                raise RecordError(f"{parameter_file} is for corner {read_name}, not {name}")
        except RecordError as error:
            failed = [f"{name}: model run: {error}"]
    if failed:
        comparison.failures += failed
        comparison.failed_logs.append((comparison.model_command, corner.log))
    else:
        try:
            regulator(name)
            for vdd in SUPPLIES:
                folder = Path(out).resolve() / name / f"vdd_{vdd:.2f}"
                shutil.rmtree(folder, ignore_errors=True)
                folder.mkdir(parents=True)
                rows = run_scenario(corner, "regulate", folder, regulated=True, vdd=vdd)
                comparison.model[vdd] = model_figures(folder / "regulate.csv", rows)
        except RecordError as error:
            comparison.failures.append(f"{name}: model: {error}")

    if is_signoff_run(comparison.regulate_folder):
        try:
            comparison.failures += [f"{name}: regulate run: row {row} {status}: {detail}" for row, status, detail
                                    in report_rows(comparison.regulate_folder, [LEVEL_ROW, DIP_ROW])
                                    if not status.startswith("met")]
            values = {}
            for row, where, value, _, _ in read_values(comparison.regulate_folder / "spec" / "values.csv"):
                values.setdefault(row, {})[where] = value
            comparison.transistors = transistor_figures(values, name)
        except (RecordError, RunRecordError) as error:
            comparison.failures.append(f"{name}: regulate run: {error}")
        return comparison

    run = read_run(comparison.regulate_folder, comparison.regulate_command)
    if run.error or run.failed():
        comparison.failures += [f"{name}: regulate run: {run.error}"] if run.error else \
            [f"{name}: regulate run: row {row.name} {row.status}: {row.detail}" for row in run.failed()]
        comparison.failed_logs.append((comparison.regulate_command, run.log))
    if not run.error:
        try:
            comparison.transistors = transistor_figures({row.name: row.values for row in run.rows}, name)
        except RecordError as error:
            comparison.failures.append(f"{name}: regulate run: {error}")
    return comparison


def pair(models, regulates):
    """One comparison a corner, from the --model and --regulate arguments."""
    comparisons = {}
    for name, folder, command in models:
        if name in comparisons:
            raise RecordError(f"corner {name} is given twice with --model")
        comparisons[name] = Comparison(name, model_folder=Path(folder), model_command=command)
    for name, folder, command in regulates:
        if name not in comparisons:
            raise RecordError(f"corner {name} has a --regulate run and no --model run")
        if comparisons[name].regulate_folder is not None:
            raise RecordError(f"corner {name} is given twice with --regulate")
        comparisons[name].regulate_folder, comparisons[name].regulate_command = Path(folder), command
    lone = [name for name, comparison in comparisons.items() if comparison.regulate_folder is None]
    if lone:
        raise RecordError(f"corner {', '.join(lone)} has a --model run and no --regulate run")
    return list(comparisons.values())


# Document

def cell(value, form):
    return "no value" if value is None else f"{value:{form}}"


def difference(model, transistors, scale, form):
    if model is None or transistors is None:
        return "no value"
    return f"{(model - transistors) * scale:+{form}}"


def comparison_table(comparisons):
    rows = []
    for comparison in comparisons:
        for vdd in SUPPLIES:
            model = comparison.model.get(vdd, {})
            transistors = comparison.transistors.get(vdd, {})
            rows.append([comparison.name, f"{vdd:.2f}",
                         cell(model.get("vout_v"), ".4f"), cell(transistors.get("vout_v"), ".4f"),
                         difference(model.get("vout_v"), transistors.get("vout_v"), 1e3, ".1f"),
                         cell(model.get("dip_pct"), ".2f"), cell(transistors.get("dip_pct"), ".2f"),
                         difference(model.get("dip_pct"), transistors.get("dip_pct"), 1, ".2f")])
    header = ["Corner", "VDD (V)", "Model VOUT (V)", "Transistors VOUT (V)", "Model less transistors (mV)",
              "Model dip (%)", "Transistors dip (%)", "Model less transistors (points)"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    return lines + ["| " + " | ".join(cells) + " |" for cells in rows]


def runs_section(comparisons):
    lines = ["## Runs", ""]
    for comparison in comparisons:
        lines += [f"### {comparison.name}", "", "```", comparison.model_command, comparison.regulate_command]
        lines += [shlex.join(command) for command in comparison.corner.commands]
        lines += ["```", ""]
        try:
            printed = "; ".join(f"{name} {status}" for name, status, _ in model_run_rows(comparison.corner))
        except RecordError as error:
            printed = str(error)
        lines += [f"Model run's rows: {printed}.", ""]
    return lines


def failed_logs_section(comparisons):
    failed = [(command, log) for comparison in comparisons for command, log in comparison.failed_logs]
    if not failed:
        return []
    lines = ["## Failed runs", ""]
    for command, log in failed:
        lines += [f"`{command}` failed. The last lines of {shown(log)}:", "", "```", log_tail(log), "```", ""]
    return lines


def document(comparisons, argument_error=""):
    found = [line for comparison in comparisons for line in comparison.failures]
    if argument_error:
        found.insert(0, argument_error)
    lines = ["# calboost regulated model record", "",
             "Generated by python/model_regulated.py from `make model-regulated` or `make records-from-run`, which run "
             "outside CI and write it again.", "",
             "At each corner the real-number model runs in Icarus Verilog with REG high, at the parameters that the "
             "model run fitted and the regulator's parameters of the calboost model records (Regulated mode). It "
             "runs as the regulate bench does: enable at 110 ns, 2 uA, 10 uA more from 2.4 us, 4 us in all, at VDD "
             "1.08 and 1.32 V. Its figures are measured as the bench's are, over the same 25 MHz periods. VOUT is "
             "the mean of the period average over the ten periods before the step, and the dip is how far the least "
             "period average after the step falls below it, in percent. The transistors' figures are the regulate "
             "run's values of its rows reg_level and reg_load_step, from a signoff sim of the regulate bench or "
             "from a whole signoff run. No row of the specification limits the "
             "difference, so Failures lists only the runs that failed and the rows that they missed.", ""]
    lines += ["## Failures", ""] + ([f"- {line}" for line in found] or ["None."]) + [""]
    lines += ["## Model against transistors", ""] + comparison_table(comparisons) + [""]
    lines += runs_section(comparisons) + failed_logs_section(comparisons)
    text = "\n".join(lines).rstrip() + "\n"
    return text.replace(f"{ROOT}/", "").replace(f"{Path.cwd()}/", "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--to", required=True, type=Path, help="the Markdown file to write")
    parser.add_argument("--out", required=True, type=Path, help="folder for the Icarus runs, one subfolder a corner")
    parser.add_argument("--model", nargs=3, action="append", required=True, metavar=("CORNER", "FOLDER", "COMMAND"),
                        help="a signoff sim out folder of the model bench and its command; its output is FOLDER.log")
    parser.add_argument("--regulate", nargs=3, action="append", required=True, metavar=("CORNER", "FOLDER", "COMMAND"),
                        help="a signoff sim out folder of the regulate bench and its command; its output is FOLDER.log")
    args = parser.parse_args(argv)

    argument_error = ""
    try:
        comparisons = [compare(comparison, args.out) for comparison in pair(args.model, args.regulate)]
    except RecordError as error:
        comparisons, argument_error = [], str(error)
    args.to.parent.mkdir(parents=True, exist_ok=True)
    args.to.write_text(document(comparisons, argument_error))

    found = ([argument_error] if argument_error else []) + \
        [line for comparison in comparisons for line in comparison.failures]
    for line in found:
        print(f"model_regulated: {line}", file=sys.stderr)
    print(f"model_regulated: wrote {args.to}: {len(comparisons)} corners, {len(found)} failures")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
