"""Long runs of the pump model at each corner's fitted parameters, in both modes, written as a Markdown record."""

import argparse
import csv
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "calboost_pump_model.sv"
BENCH = ROOT / "tb" / "calboost_model_records.sv"
TOP = "calboost_model_records"
HANG_GUARD_SECONDS = 300

PARAMETERS = ("GAIN", "R_EQ", "C_EQ", "C_LOAD", "R_DIVIDER", "R_DISCHARGE", "T_START", "PG_RISE", "PG_FALL", "T_PG")

SUPPLY_HEADER = ["vdd_v", "rise_us", "vout_v", "vout_over_vdd_v"]
TRACE_HEADER = ["time_ns", "i_load_ua", "vout_v", "pg"]
LOAD_HEADER = ["rise_us", "vout_no_load_v", "vout_full_load_v", "least_vout_full_load_v", "vout_after_load_v", "pg_falls"]
CYCLE_HEADER = ["cycle", "rise_us", "rose_within_1us", "fall_ns", "fell_within_100ns", "pg_falls_on", "vout_next_enable_v"]

REG_SUPPLY_HEADER = SUPPLY_HEADER + ["peak_v", "vdrv_v"]
STEPS_TRACE_HEADER = ["time_ns", "i_load_ua", "vout_v", "vdrv_v", "pg"]
STEPS_HEADER = ["rise_us", "vout_before_v", "least_vout_v", "vout_loaded_v", "most_vout_after_v", "vout_after_v", "peak_v",
                "pg_falls"]
REG_CYCLE_HEADER = CYCLE_HEADER + ["peak_v", "vout_at_disable_v"]

SUPPLY_POINTS = [round(1.08 + 0.02 * point, 2) for point in range(13)]
LOAD_STEP_SPAN_NS = 100e3
LOAD_STEPS_SPAN_NS = 150e3
RISE_LIMIT_US = 1.0
OVER_SUPPLY_LIMIT_V = 1.6

# the specification's rows of the regulated mode
REG_LEVEL_V = (2.771, 2.943)
REG_PEAK_LIMIT_V = 3.0
REG_DIP_LIMIT_PCT = 5.0

# Regulator of each corner. EA_GAIN is the loaded DC gain that the regtrip bench measured (29, 31 and
# 27.6 dB), EA_GM puts the model's crossover where the calboost regulator loop gain record found it at
# 1.32 V (312, 291 and 320 kHz), and VDRV_OFFSET is ctrl less VDRV at that record's operating points.
# The rest are the circuit's design values.
REGULATOR_DESIGN = {"VREF": 0.8, "DIVIDER": 7 / 25, "C_C": 3e-12, "R_Z": 100e3, "APPROACH": 0.07}
REGULATOR = {
    "tt": {**REGULATOR_DESIGN, "EA_GM": 10.7e-6, "EA_GAIN": 10 ** (29 / 20), "VDRV_OFFSET": 0.056},
    "ss_cold": {**REGULATOR_DESIGN, "EA_GM": 10.1e-6, "EA_GAIN": 10 ** (31 / 20), "VDRV_OFFSET": 0.059},
    "ff_hot": {**REGULATOR_DESIGN, "EA_GM": 11.0e-6, "EA_GAIN": 10 ** (27.6 / 20), "VDRV_OFFSET": 0.045},
}

ROWS_LINE = re.compile(r"^rows = (\d+)$")
RUN_ROW_LINE = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")
MODEL_ROW = "model_agreement"


class RecordError(Exception):
    pass


@dataclass
class Corner:
    parameter_file: Path
    command: str
    name: str = ""
    vdd: float = 0.0
    i_load: float = 0.0
    parameters: dict = field(default_factory=dict)
    commands: list = field(default_factory=list)
    supply: list = field(default_factory=list)
    load: dict = field(default_factory=dict)
    cycles: list = field(default_factory=list)
    error: str = ""
    reg_supply: list = field(default_factory=list)
    reg_steps: dict = field(default_factory=dict)
    reg_cycles: list = field(default_factory=list)
    reg_error: str = ""

    @property
    def model_run(self):
        """The signoff sim out folder, which holds spec/model/CORNER/model_parameters.json."""
        parents = self.parameter_file.parents
        return parents[3] if len(parents) > 3 and parents[1].name == "model" else self.parameter_file.parent

    @property
    def log(self):
        return self.model_run.parent / f"{self.model_run.name}.log"


# Inputs

def read_parameters(path):
    """(corner, vdd, i_load, parameters) of a model_parameters.json."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise RecordError(f"{path} holds no parameters")
    corner = data.get("corner")
    if not isinstance(corner, str) or not re.fullmatch(r"\w+", corner):
        raise RecordError(f"{path} names no corner")
    values = {"vdd": data.get("vdd"), "i_load": data.get("i_load"), **data["parameters"]}
    missing = [name for name in ("vdd", "i_load", *PARAMETERS) if name not in values]
    if missing:
        raise RecordError(f"{path} has no {', '.join(missing)}")
    for name, value in values.items():
        if name not in ("vdd", "i_load", *PARAMETERS):
            raise RecordError(f"{path} has a parameter {name} that the model does not take")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not a finite number: {value!r}")
    return corner, float(values["vdd"]), float(values["i_load"]), {name: float(values[name]) for name in PARAMETERS}


def read_csv(path, header, rows_printed=None):
    """The lines of a CSV with the given header, each as a dict of text cells."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != header:
        raise RecordError(f"{path} does not start with the header {','.join(header)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise RecordError(f"{path}, line {number}: not a row of {len(header)} columns: {','.join(line)}")
    if len(lines) < 2:
        raise RecordError(f"{path} has no rows")
    if rows_printed is not None and len(lines) - 1 != rows_printed:
        raise RecordError(f"{path} has {len(lines) - 1} rows and the bench printed {rows_printed}")
    return [dict(zip(header, line)) for line in lines[1:]]


def number(text, where, allow_none=False):
    if allow_none and text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not finite")
    return value


def flag(text, where):
    if text not in ("0", "1"):
        raise RecordError(f"{where}: {text!r} is not 0 or 1")
    return text == "1"


def read_supply(path, rows_printed=None, regulated=False):
    rows = []
    for index, line in enumerate(read_csv(path, REG_SUPPLY_HEADER if regulated else SUPPLY_HEADER, rows_printed),
                                 start=2):
        where = f"{path}, line {index}"
        rows.append({"vdd": number(line["vdd_v"], where), "rise_us": number(line["rise_us"], where, allow_none=True),
                     "vout": number(line["vout_v"], where), "over": number(line["vout_over_vdd_v"], where)})
        if regulated:
            rows[-1].update(peak=number(line["peak_v"], where), vdrv=number(line["vdrv_v"], where))
    if [round(row["vdd"], 4) for row in rows] != SUPPLY_POINTS:
        raise RecordError(f"{path} does not sweep VDD from 1.08 to 1.32 V in 0.02 V steps")
    return rows


def read_trace(path, rows_printed=None, header=TRACE_HEADER, span_ns=LOAD_STEP_SPAN_NS):
    """A load step's trace as lists of time (ns), load (uA), VOUT, PG and any other column, at least span_ns long."""
    trace = {name: [] for name in header}
    for index, line in enumerate(read_csv(path, header, rows_printed), start=2):
        where = f"{path}, line {index}"
        for name in header:
            trace[name].append(flag(line[name], where) if name == "pg" else number(line[name], where))
    times = trace["time_ns"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: the time column does not rise")
    if times[-1] - times[0] < span_ns * 0.99:
        raise RecordError(f"{path} spans {(times[-1] - times[0]) * 1e-3:.4g} us, less than {span_ns * 1e-3:.4g} us")
    return trace


def read_summary(path, header):
    """The one row of a load-step summary as numbers, pg_falls as a count, with its text cells and place."""
    summary = read_csv(path, header)
    if len(summary) != 1:
        raise RecordError(f"{path} has {len(summary)} rows, not one")
    line, where = summary[0], f"{path}, line 2"
    result = {name: number(line[name], where, allow_none=name == "rise_us") for name in header}
    if not result["pg_falls"].is_integer() or result["pg_falls"] < 0:
        raise RecordError(f"{where}: pg_falls {line['pg_falls']!r} is not a count")
    result["pg_falls"] = int(result["pg_falls"])
    return result, line, where


def read_load_step(trace_path, summary_path, rows_printed=None):
    """The load step's summary, with the trace's time span and peak load."""
    trace = read_trace(trace_path, rows_printed)
    times = trace["time_ns"]

    result, _, _ = read_summary(summary_path, LOAD_HEADER)
    result["span_us"] = (times[-1] - times[0]) * 1e-3
    result["peak_load_ua"] = max(trace["i_load_ua"])
    return result


def read_load_steps(trace_path, summary_path, rows_printed=None):
    """The summary of the regulated load steps, 2 to 12 to 2 uA, with the dip in percent of the level before."""
    trace = read_trace(trace_path, rows_printed, STEPS_TRACE_HEADER, LOAD_STEPS_SPAN_NS)

    result, line, where = read_summary(summary_path, STEPS_HEADER)
    if not result["vout_before_v"] > 0:
        raise RecordError(f"{where}: the level before the step is {line['vout_before_v']} V, so a dip can't be a "
                          "fraction of it")
    result["dip_pct"] = 100 * (result["vout_before_v"] - result["least_vout_v"]) / result["vout_before_v"]
    result["span_us"] = (trace["time_ns"][-1] - trace["time_ns"][0]) * 1e-3
    result["peak_load_ua"] = max(trace["i_load_ua"])
    return result


def read_cycles(path, rows_printed=None, regulated=False):
    rows = []
    for index, line in enumerate(read_csv(path, REG_CYCLE_HEADER if regulated else CYCLE_HEADER, rows_printed),
                                 start=2):
        where = f"{path}, line {index}"
        falls = number(line["pg_falls_on"], where)
        cycle = number(line["cycle"], where)
        if not falls.is_integer() or falls < 0 or cycle != index - 2:
            raise RecordError(f"{where}: cycle {line['cycle']!r} or PG fall count {line['pg_falls_on']!r} is out of order")
        rows.append({"cycle": int(cycle), "rise_us": number(line["rise_us"], where, allow_none=True),
                     "rose": flag(line["rose_within_1us"], where), "fall_ns": number(line["fall_ns"], where, allow_none=True),
                     "fell": flag(line["fell_within_100ns"], where), "pg_falls_on": int(falls),
                     "vout_next": number(line["vout_next_enable_v"], where)})
        if regulated:
            rows[-1].update(peak=number(line["peak_v"], where), vout_at_disable=number(line["vout_at_disable_v"], where))
    return rows


def rows_printed(output, source):
    """The count in the bench's one 'rows = N' line."""
    counts = [int(match[1]) for line in output.splitlines() if (match := ROWS_LINE.match(line.strip()))]
    if len(counts) != 1:
        raise RecordError(f"{source} printed {len(counts)} 'rows = N' lines, not one")
    return counts[0]


# Runs

def regulator(name):
    if name not in REGULATOR:
        raise RecordError(f"no regulator parameters for corner {name}, only for {', '.join(REGULATOR)}")
    return REGULATOR[name]


def bench_command(corner, scenario, image, regulated=False, vdd=None):
    overrides = {"SCENARIO": f'"{scenario}"', "VDD": f"{corner.vdd if vdd is None else vdd:.9g}",
                 "I_LOAD": f"{corner.i_load:.9g}", **{name: f"{value:.9g}" for name, value in corner.parameters.items()}}
    if regulated:
        overrides |= {"REG": "1", **{name: f"{value:.9g}" for name, value in regulator(corner.name).items()}}
    return ["iverilog", "-g2012", "-Wall", "-s", TOP, *(f"-P{TOP}.{name}={value}" for name, value in overrides.items()),
            "-o", str(image), str(MODEL.relative_to(ROOT)), str(BENCH.relative_to(ROOT))]


def run_scenario(corner, scenario, folder, regulated=False, vdd=None):
    """Compile and run one scenario into folder, REG high if regulated; returns the bench's row count."""
    image = folder / f"{scenario}.vvp"
    build = bench_command(corner, scenario, image, regulated, vdd)
    scenario = f"regulated {scenario}" if regulated else scenario
    run = ["vvp", "-n", str(image), f"+out={folder}"]
    corner.commands += [build, run]
    try:
        built = subprocess.run(build, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                               timeout=HANG_GUARD_SECONDS)
    except FileNotFoundError:
        raise RecordError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"iverilog did not end within {HANG_GUARD_SECONDS} s on the {scenario} scenario") from None
    report = (built.stdout + built.stderr).strip()
    if built.returncode != 0 or report or not image.is_file():
        raise RecordError(f"iverilog failed on the {scenario} scenario: {report or f'exit code {built.returncode}'}")

    try:
        ran = subprocess.run(run, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                             timeout=HANG_GUARD_SECONDS)
    except FileNotFoundError:
        raise RecordError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"the {scenario} scenario did not end within {HANG_GUARD_SECONDS} s") from None
    (folder / f"{image.stem}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip() or re.search(r"^\s*(ERROR|FATAL|WARNING)", ran.stdout, re.M | re.I):
        raise RecordError(f"the {scenario} scenario failed: {(ran.stdout + ran.stderr).strip()[-300:]}")
    return rows_printed(ran.stdout, f"the {scenario} scenario")


def run_corner(parameter_file, command, out):
    """A corner with its scenarios' results in both modes, or with the reason why they can't be had."""
    corner = Corner(Path(parameter_file), command, name=Path(parameter_file).parent.name)

    # Old results go first, so that a corner that can't run leaves nothing for the plots to read.
    shutil.rmtree(Path(out) / corner.name, ignore_errors=True)
    try:
        corner.name, corner.vdd, corner.i_load, corner.parameters = read_parameters(corner.parameter_file)
        folder = Path(out).resolve() / corner.name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "source.json").write_text(json.dumps(
            {"corner": corner.name, "vdd": corner.vdd, "parameter_file": shown(corner.parameter_file),
             "model_run": shown(corner.model_run), "command": command}, indent=2) + "\n")

        rows = run_scenario(corner, "supply", folder)
        corner.supply = read_supply(folder / "supply.csv", rows)
        rows = run_scenario(corner, "load_step", folder)
        corner.load = read_load_step(folder / "load_step.csv", folder / "load_step_summary.csv", rows)
        rows = run_scenario(corner, "duty_cycle", folder)
        corner.cycles = read_cycles(folder / "duty_cycle.csv", rows)
    except RecordError as error:
        corner.error = str(error)
        return corner

    # regulated mode, in a folder of its own, since its scenarios write the same file names
    try:
        folder = Path(out).resolve() / corner.name / "regulated"
        folder.mkdir()
        regulator(corner.name)
        rows = run_scenario(corner, "supply", folder, regulated=True)
        corner.reg_supply = read_supply(folder / "supply.csv", rows, regulated=True)
        rows = run_scenario(corner, "load_steps", folder, regulated=True)
        corner.reg_steps = read_load_steps(folder / "load_steps.csv", folder / "load_steps_summary.csv", rows)
        rows = run_scenario(corner, "duty_cycle", folder, regulated=True)
        corner.reg_cycles = read_cycles(folder / "duty_cycle.csv", rows, regulated=True)
    except RecordError as error:
        corner.reg_error = str(error)
    return corner


def shown(path):
    """A path relative to the working folder where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def report_rows(folder, names):
    """(name, status, detail) of the named rows in the report.json of a signoff run folder.

    A signoff run judges each row once over every corner, so the status is the whole row's.
    """
    path = Path(folder) / "report.json"
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
        found = {item["name"]: (item["status"], item.get("text", "")) for item in items}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{path} holds no spec items ({error})") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path} has no row {', '.join(missing)}")
    return [(name, "met in the signoff run" if found[name][0] == "pass" else f"missed in the signoff run ({found[name][0]})",
             found[name][1]) for name in names]


def model_run_rows(corner):
    """(name, status, detail) of each row line that signoff sim printed for the model run, or of the model
    row in the report of a signoff run, whose folder holds the same spec/model/CORNER/ folders."""
    if (corner.model_run / "report.json").is_file():
        return report_rows(corner.model_run, [MODEL_ROW])
    if not corner.log.is_file():
        raise RecordError(f"{corner.log}, the output of the model run, is missing")
    rows = [match.groups() for line in corner.log.read_text(errors="replace").splitlines()
            if (match := RUN_ROW_LINE.match(line))]
    if not rows:
        raise RecordError(f"{corner.log} has no row lines, so the model run did not finish")
    return rows


# Judgement

def model_run_failures(corner):
    try:
        rows = model_run_rows(corner)
    except RecordError as error:
        return [f"{corner.name}: model run: {error}"]
    return [f"{corner.name}: model run: row {name} {status}: {detail}" for name, status, detail in rows
            if status.startswith(("missed", "not measured"))]


def failures(corner):
    """Plain sentences, one a failure."""
    if corner.error:
        return [f"{corner.name}: no record: {corner.error}"]
    found = []
    for row in corner.supply:
        if row["rise_us"] is None:
            found.append(f"{corner.name}, supply sweep, VDD {row['vdd']:.2f} V: PG did not rise within 3 us")
        elif row["rise_us"] > RISE_LIMIT_US:
            found.append(f"{corner.name}, supply sweep, VDD {row['vdd']:.2f} V: rise {row['rise_us']:.4g} us, over 1 us")
        if row["over"] < OVER_SUPPLY_LIMIT_V:
            found.append(f"{corner.name}, supply sweep, VDD {row['vdd']:.2f} V: VOUT - VDD {row['over']:.4g} V, below 1.6 V")
    load = corner.load
    if load["rise_us"] is None:
        found.append(f"{corner.name}, load step: PG did not rise")
    elif load["pg_falls"]:
        found.append(f"{corner.name}, load step: PG fell {load['pg_falls']} times after it first rose")
    return found + cycle_failures(f"{corner.name}, duty-cycled rail", corner.cycles)


def cycle_failures(where, cycles):
    found = []
    for row in cycles:
        if not row["rose"]:
            rise = "did not rise" if row["rise_us"] is None else f"rose after {row['rise_us']:.4g} us"
            found.append(f"{where}, cycle {row['cycle']}: PG {rise}, not within 1 us")
        if not row["fell"]:
            found.append(f"{where}, cycle {row['cycle']}: PG was still high 0.1 us after the disable")
        if row["pg_falls_on"]:
            found.append(f"{where}, cycle {row['cycle']}: PG fell {row['pg_falls_on']} times while enabled")
        if row.get("peak", 0.0) > REG_PEAK_LIMIT_V:
            found.append(f"{where}, cycle {row['cycle']}: VOUT reached {row['peak']:.4g} V, over 3.0 V")
    return found


def level_failure(where, what, level):
    low, high = REG_LEVEL_V
    if low <= level <= high:
        return []
    return [f"{where}: {what} {level:.4g} V, outside {low} to {high} V"]


def regulated_failures(corner):
    """Plain sentences, one a failure of the regulated runs, judged by the specification's rows of that mode."""
    if corner.error:
        return []
    if corner.reg_error:
        return [f"{corner.name}: no regulated record: {corner.reg_error}"]
    found = []
    for row in corner.reg_supply:
        where = f"{corner.name}, regulated supply sweep, VDD {row['vdd']:.2f} V"
        if row["rise_us"] is None:
            found.append(f"{where}: PG did not rise within 3 us")
        elif row["rise_us"] > RISE_LIMIT_US:
            found.append(f"{where}: rise {row['rise_us']:.4g} us, over 1 us")
        found += level_failure(where, "settled VOUT", row["vout"])
        if row["peak"] > REG_PEAK_LIMIT_V:
            found.append(f"{where}: VOUT reached {row['peak']:.4g} V, over 3.0 V")
    steps, where = corner.reg_steps, f"{corner.name}, regulated load steps"
    if steps["rise_us"] is None:
        found.append(f"{where}: PG did not rise")
    elif steps["pg_falls"]:
        found.append(f"{where}: PG fell {steps['pg_falls']} times after it first rose")
    found += level_failure(where, "VOUT at 2 uA before the step", steps["vout_before_v"])
    found += level_failure(where, "VOUT at 2 uA after the steps", steps["vout_after_v"])
    if steps["dip_pct"] > REG_DIP_LIMIT_PCT:
        found.append(f"{where}: VOUT dipped {steps['dip_pct']:.3g}% below its level before the step, over 5%")
    if steps["peak_v"] > REG_PEAK_LIMIT_V:
        found.append(f"{where}: VOUT reached {steps['peak_v']:.4g} V, over 3.0 V")
    return found + cycle_failures(f"{corner.name}, regulated duty-cycled rail", corner.reg_cycles)


def all_failures(corner):
    return model_run_failures(corner) + failures(corner) + regulated_failures(corner)


def missed_cycles(cycles):
    return [row for row in cycles if not row["rose"] or not row["fell"] or row["pg_falls_on"]
            or row.get("peak", 0.0) > REG_PEAK_LIMIT_V]


# Document

def value(number_or_none, form=".4g", none="none"):
    return none if number_or_none is None else f"{number_or_none:{form}}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    return lines + ["| " + " | ".join(cells) + " |" for cells in rows]


def runs_section(corners):
    lines = ["## Runs", ""]
    rows = []
    for corner in corners:
        try:
            printed = "; ".join(f"{name} {status}" for name, status, _ in model_run_rows(corner))
        except RecordError as error:
            printed = str(error)
        rows.append([corner.name, f"`{shown(corner.model_run)}`", f"`{shown(corner.parameter_file)}`",
                     value(corner.vdd or None, ".3g", "unread"), printed])
    lines += table(["Corner", "Model run", "Parameter file", "VDD (V)", "Model run's rows, as signoff printed them"], rows)
    lines += ["", "Commands, in the order they ran:", ""]
    for corner in corners:
        lines += [f"{corner.name}:", "", "```", corner.command]
        lines += [shlex.join(command) for command in corner.commands]
        lines += ["```", ""]
    return lines


def unread(corners):
    return [line for corner in corners if corner.error for line in (f"No record at {corner.name}: {corner.error}.", "")]


def supply_section(corners):
    read = [corner for corner in corners if not corner.error]
    lines = ["## Supply sweep", "",
             "Each VDD wakes for 3 us at the corner's fitted parameters and a 2 uA load, enable at 110 ns. "
             "Rise is enable to PG, VOUT the mean of the last 0.4 us. The model scales its source with VDD and keeps "
             "R_EQ, T_START and T_PG as fitted at the corner's own VDD, so away from that VDD the figures extrapolate.", ""]
    if not read:
        return lines + unread(corners)
    header = ["VDD (V)"] + [f"{corner.name} {what}" for corner in read
                            for what in ("rise (us)", "VOUT (V)", "VOUT - VDD (V)")]
    rows = []
    for index, vdd in enumerate(SUPPLY_POINTS):
        cells = [f"{vdd:.2f}"]
        for corner in read:
            row = corner.supply[index]
            cells += [value(row["rise_us"], none="no PG"), f"{row['vout']:.4g}", f"{row['over']:.4g}"]
        rows.append(cells)
    return lines + table(header, rows) + [""] + unread(corners)


def load_section(corners):
    read = [corner for corner in corners if not corner.error]
    lines = ["## Load step", "",
             "Enable at 110 ns with no load, 20 uA from 30 to 70 us, none again to 110 us, at the corner's VDD. "
             "Settled VOUT is the mean of the last 0.4 us before each change and before the end.", ""]
    if not read:
        return lines + unread(corners)
    rows = []
    for corner in read:
        load = corner.load
        pg = "no rise" if load["rise_us"] is None else \
            "stayed high" if not load["pg_falls"] else f"fell {load['pg_falls']} times"
        rows.append([corner.name, f"{corner.vdd:.3g}", value(load["rise_us"], none="no PG"),
                     f"{load['vout_no_load_v']:.4g}", f"{load['vout_full_load_v']:.4g}",
                     f"{load['least_vout_full_load_v']:.4g}", f"{load['vout_after_load_v']:.4g}", pg])
    header = ["Corner", "VDD (V)", "Rise (us)", "VOUT at 0 (V)", "VOUT at 20 uA (V)", "Least VOUT at 20 uA (V)",
              "VOUT at 0 after (V)", "PG after it first rose"]
    return lines + table(header, rows) + [""] + unread(corners)


def missed_text(missed):
    if not missed:
        return "0"
    shown_cycles = ", ".join(str(row["cycle"]) for row in missed[:10]) + (", ..." if len(missed) > 10 else "")
    return f"{len(missed)} (cycles {shown_cycles})"


def duty_section(corners):
    read = [corner for corner in corners if not corner.error]
    lines = ["## Duty-cycled rail", "",
             "Enabled for 3 us and disabled for 2 us, 200 cycles over 1 ms, at the corner's VDD and a 2 uA load. "
             "A cycle misses when PG does not rise within 1 us of the enable, is still high 0.1 us after the "
             "disable, or falls while enabled.", ""]
    if not read:
        return lines + unread(corners)
    rows = []
    for corner in read:
        rises = [row["rise_us"] for row in corner.cycles if row["rise_us"] is not None]
        falls = [row["fall_ns"] for row in corner.cycles if row["fall_ns"] is not None]
        missed = missed_cycles(corner.cycles)
        rows.append([corner.name, f"{corner.vdd:.3g}", str(len(corner.cycles)),
                     value(max(rises) if len(rises) == len(corner.cycles) else None, none="no PG in some cycle"),
                     value(max(falls) if falls else None, ".3g", "no fall"),
                     f"{max(row['vout_next'] for row in corner.cycles):.3g}", missed_text(missed)])
    header = ["Corner", "VDD (V)", "Cycles", "Worst rise (us)", "Longest PG fall (ns)", "Greatest VOUT at the next enable (V)",
              "Cycles missed"]
    return lines + table(header, rows) + [""] + unread(corners)


def reg_unread(corners):
    return [line for corner in corners if corner.reg_error
            for line in (f"No regulated record at {corner.name}: {corner.reg_error}.", "")]


def regulator_table(corners):
    rows = []
    for corner in corners:
        if corner.name not in REGULATOR:
            continue
        loop = REGULATOR[corner.name]
        rows.append([corner.name, f"{loop['EA_GM'] * 1e6:.3g}", f"{20 * math.log10(loop['EA_GAIN']):.3g}",
                     f"{loop['EA_GAIN'] / loop['EA_GM'] * 1e-6:.3g}", f"{loop['VDRV_OFFSET'] * 1e3:.3g}",
                     f"{loop['C_C'] * 1e12:.3g}", f"{loop['R_Z'] * 1e-3:.3g}", f"{loop['APPROACH'] * 1e3:.3g}"])
    header = ["Corner", "gm (uS)", "DC gain (dB)", "Ro (MOhm)", "VDRV below ctrl (mV)", "Cc (pF)", "Rz (kOhm)",
              "Approach trip below VREF at VFB (mV)"]
    return table(header, rows) if rows else ["No corner has regulator parameters."]


def regulated_section(corners):
    read = [corner for corner in corners if not corner.error and not corner.reg_error]
    lines = ["## Regulated mode", "",
             "With REG high the model's regulator takes over at the earlier of PG and its approach comparator and "
             "sets VDRV, the swing of the plates, from VOUT through its error amplifier, integrator and buffer. Its "
             "parameters are not fitted. The DC gain is the loaded gain that the regtrip bench measured, gm puts the "
             "model's loop crossover where the calboost regulator loop gain record found it at 1.32 V, and the VDRV "
             "offset is ctrl less VDRV at that record's operating points. Cc, Rz, VREF (0.8 V), the divider (7/25) "
             "and the approach trip are the circuit's design values. The model's ctrl rests at VREF when the error "
             "is zero. The transistor amplifier's rest level is set by its PMOS mirror and moves with VDD, which the "
             "model leaves out.",
             "", *regulator_table(corners), "",
             "Failures judges these runs by the specification's rows of the regulated mode: rise at most 1 us, "
             "settled VOUT at 2 uA within 2.771 to 2.943 V, VOUT never above 3.0 V and a dip of at most 5% at the "
             "load step. The specification sets them at VDD 1.08 and 1.32 V, and they are applied here at every "
             "VDD and in every cycle.", ""]

    lines += ["### Supply sweep, REG high", "",
              "Each VDD wakes for 3 us as in normal mode. VOUT and VDRV are the means of the last 0.4 us, and the "
              "peak is the highest VOUT from the enable on.", ""]
    if read:
        header = ["VDD (V)"] + [f"{corner.name} {what}" for corner in read
                                for what in ("rise (us)", "VOUT (V)", "peak (V)", "VDRV (V)")]
        rows = []
        for index, vdd in enumerate(SUPPLY_POINTS):
            cells = [f"{vdd:.2f}"]
            for corner in read:
                row = corner.reg_supply[index]
                cells += [value(row["rise_us"], none="no PG"), f"{row['vout']:.4g}", f"{row['peak']:.4g}",
                          f"{row['vdrv']:.4g}"]
            rows.append(cells)
        lines += table(header, rows) + [""]
    lines += unread(corners) + reg_unread(corners)

    lines += ["### Load steps, REG high", "",
              "2 uA from the enable at 110 ns, 12 uA from 50 to 100 us and 2 uA again to 150 us, at the corner's VDD. "
              "Levels are the means of the last 0.4 us before each change and before the end. The dip is how far the "
              "least VOUT at 12 uA falls below the level before the step, in percent of that level. The model has no "
              "ripple, so its least VOUT stands for the regulate bench's least period average.", ""]
    if read:
        rows = []
        for corner in read:
            steps = corner.reg_steps
            pg = "no rise" if steps["rise_us"] is None else \
                "stayed high" if not steps["pg_falls"] else f"fell {steps['pg_falls']} times"
            rows.append([corner.name, f"{corner.vdd:.3g}", value(steps["rise_us"], none="no PG"),
                         f"{steps['vout_before_v']:.4g}", f"{steps['least_vout_v']:.4g}", f"{steps['dip_pct']:.3g}",
                         f"{steps['vout_loaded_v']:.4g}", f"{steps['most_vout_after_v']:.4g}",
                         f"{steps['vout_after_v']:.4g}", f"{steps['peak_v']:.4g}", pg])
        header = ["Corner", "VDD (V)", "Rise (us)", "VOUT at 2 uA (V)", "Least VOUT at 12 uA (V)", "Dip (%)",
                  "VOUT at 12 uA (V)", "Greatest VOUT back at 2 uA (V)", "VOUT at 2 uA after (V)", "Peak (V)",
                  "PG after it first rose"]
        lines += table(header, rows) + [""]
    lines += unread(corners) + reg_unread(corners)

    lines += ["### Duty-cycled rail, REG high", "",
              "The same 200 cycles as in normal mode. A cycle misses as it does there, or when VOUT goes above 3.0 V "
              "while enabled. VOUT at the disable is that of the cycle's end, 3 us after its enable.", ""]
    if read:
        rows = []
        for corner in read:
            cycles = corner.reg_cycles
            rises = [row["rise_us"] for row in cycles if row["rise_us"] is not None]
            falls = [row["fall_ns"] for row in cycles if row["fall_ns"] is not None]
            rows.append([corner.name, f"{corner.vdd:.3g}", str(len(cycles)),
                         value(max(rises) if len(rises) == len(cycles) else None, none="no PG in some cycle"),
                         value(max(falls) if falls else None, ".3g", "no fall"),
                         f"{max(row['peak'] for row in cycles):.4g}",
                         f"{min(row['vout_at_disable'] for row in cycles):.4g}",
                         f"{max(row['vout_next'] for row in cycles):.3g}", missed_text(missed_cycles(cycles))])
        header = ["Corner", "VDD (V)", "Cycles", "Worst rise (us)", "Longest PG fall (ns)", "Greatest VOUT (V)",
                  "Least VOUT at the disable (V)", "Greatest VOUT at the next enable (V)", "Cycles missed"]
        lines += table(header, rows) + [""]
    return lines + unread(corners) + reg_unread(corners)


def document(corners):
    found = [line for corner in corners for line in all_failures(corner)]
    lines = ["# calboost model records", "",
             "Generated by python/model_records.py from `make model-records`, `make doc-plots` or `make records-from-run`, "
             "which write it again.", "",
             "The real-number model (rtl/calboost_pump_model.sv) runs in Icarus Verilog through "
             "tb/calboost_model_records.sv at each corner's parameters, which `signoff sim` fitted to the transistor "
             "circuit in the model run named below. The target runs outside CI. Failures lists the rows that a model "
             "run missed, as signoff sim printed them, and the Icarus results that miss the specification's rise of "
             "at most 1 us or VOUT - VDD of at least 1.6 V. The specification sets both at VDD 1.08 V, and they are "
             "applied here at every VDD of the sweep. The runs with REG high are judged by the rows of the regulated "
             "mode instead (section Regulated mode).", ""]
    lines += ["## Failures", ""] + ([f"- {line}" for line in found] or ["None."]) + [""]
    lines += runs_section(corners) + supply_section(corners) + load_section(corners) + duty_section(corners)
    lines += regulated_section(corners)
    text = "\n".join(lines).rstrip() + "\n"
    return text.replace(f"{ROOT}/", "").replace(f"{Path.cwd()}/", "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--to", required=True, type=Path, help="the Markdown file to write")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs, one subfolder a corner")
    parser.add_argument("--parameters", nargs=2, action="append", required=True, metavar=("JSON", "COMMAND"),
                        help="a model_parameters.json and the signoff sim command that made it")
    args = parser.parse_args(argv)

    corners = [run_corner(path, command, args.out) for path, command in args.parameters]
    names = [corner.name for corner in corners]
    for name in sorted({name for name in names if names.count(name) > 1}):
        for corner in corners:
            if corner.name == name and not corner.error:
                corner.error = f"corner {name} is given more than once"
    args.to.parent.mkdir(parents=True, exist_ok=True)
    args.to.write_text(document(corners))

    found = [line for corner in corners for line in all_failures(corner)]
    for line in found:
        print(f"model_records: {line}", file=sys.stderr)
    print(f"model_records: wrote {args.to}: {len(corners)} corners, {sum(bool(corner.error) for corner in corners)} "
          f"unread, {sum(bool(corner.reg_error) for corner in corners)} without a regulated record, {len(found)} failures")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
