"""Model bench: the real-number pump model's rise time against the transistors' at one corner."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, read_raw, rise_time
from model_fit import fit_pump
from netlist import NetlistError, require_cells
from ngspice_run import ROOT, RunError, compose, deck_body, measured, settings, simulate

MODEL = ROOT / "rtl" / "calboost_pump_model.sv"
WAKE_BENCH = ROOT / "tb" / "calboost_model_wake.sv"
WAKE_TOP = "calboost_model_wake"
HANG_GUARD_SECONDS = 30 * 60
LOAD_STEP = 10e-6
STEP_AT = 1.8e-6
DETECTOR_FIGURES = ("threshold_v", "falling_v", "divider_v", "divider_ua")


class ModelError(Exception):
    pass


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise ModelError(f"SIGNOFF_{name} must be set")
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_{name} is not a number: {text!r}") from None


def transistor_run(deck, name, header, netlist, folder, own_control, values=None):
    """One run of a bench deck at this corner, with more parameters if given; returns its log."""
    title = f"* {name} run of {deck.relative_to(ROOT)} at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}"
    body = deck_body(deck, keep_control=own_control)
    extra = [f".param {key}={value:.9g}" for key, value in (values or {}).items()]
    (folder / f"{name}.sp").write_text(compose(title, header, netlist, extra + body))
    return simulate(folder, name, HANG_GUARD_SECONDS)


def model_parameters(fit, detector, delay, c_load):
    return {
        "GAIN": fit.gain,
        "R_EQ": fit.r_eq,
        "C_EQ": fit.c_eq,
        "C_LOAD": c_load,
        "R_DIVIDER": detector["divider_v"] / (detector["divider_ua"] * 1e-6),
        "R_DISCHARGE": fit.r_discharge,
        "T_START": fit.t_start,
        "PG_RISE": detector["threshold_v"],
        "PG_FALL": detector["falling_v"],
        "T_PG": delay * 1e-9,
    }


def run_model(parameters, vdd, i_load, folder):
    """The model through the wake bench's scenario in Icarus; returns its printed figures."""
    image = folder / "model_wake.vvp"
    image.unlink(missing_ok=True)
    overrides = [f"-P{WAKE_TOP}.{name}={value:.9g}" for name, value in {**parameters, "VDD": vdd, "I_LOAD": i_load}.items()]
    command = ["iverilog", "-g2012", "-Wall", "-s", WAKE_TOP, *overrides, "-o", str(image), str(MODEL), str(WAKE_BENCH)]
    try:
        built = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    report = (built.stdout + built.stderr).strip()
    if built.returncode != 0 or report or not image.is_file():
        raise ModelError(f"iverilog failed on the model: {report or f'exit code {built.returncode}'}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    (folder / "model_wake.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"^(ERROR|FATAL)", ran.stdout + ran.stderr, re.M):
        raise ModelError(f"the model's wake failed: {(ran.stdout + ran.stderr).strip()[-300:]}")
    try:
        return measured(ran.stdout, ("rise_us", "vout_over_vdd_v"), source="the model's wake")
    except RunError as error:
        raise ModelError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="a subcircuit that the sign-off netlist must define, such as the drawn core")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = settings("model")
        require_cells(netlist, arguments.cell)
        vdd, fclk, c_load, i_load = (corner_value(name) for name in ("VDD", "FCLK", "CLOAD", "ILOAD"))
        folder.mkdir(parents=True, exist_ok=True)

        # detector: thresholds and divider on its slow ramp
        log = transistor_run(ROOT / "bench" / "detector.sp", "model_threshold", header, netlist, folder, False)
        detector = measured(log, DETECTOR_FIGURES, source="the detector run")

        # pump: wake, load step and discharge
        (folder / "model_pump.raw").unlink(missing_ok=True)
        transistor_run(ROOT / "bench" / "model_pump.sp", "model_pump", header, netlist, folder, True)
        time, traces = read_raw(folder / "model_pump.raw", ["en", "vout", "vdd"])
        r_divider = detector["divider_v"] / (detector["divider_ua"] * 1e-6)
        fit = fit_pump(time, traces["en"], traces["vout"], traces["vdd"], fclk, c_load, i_load, LOAD_STEP, STEP_AT,
                       r_divider)

        # detector: delay on an edge shaped like the fitted wake, from its own enable on
        edge = {"fit_settled": fit.v_settled, "fit_tau": fit.tau, "fit_start": fit.t_start,
                "fit_threshold": detector["threshold_v"]}
        log = transistor_run(ROOT / "bench" / "model_detector.sp", "model_detector", header, netlist, folder, False, edge)
        delay = measured(log, ("edge_delay_ns",), source="the detector's edge run")["edge_delay_ns"]
        parameters = model_parameters(fit, detector, delay, c_load)
        (folder / "model_parameters.json").write_text(json.dumps(
            {"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "i_load": i_load, "parameters": parameters},
            indent=2) + "\n")

        # the transistor wake, as the wake bench runs it
        (folder / "wake.raw").unlink(missing_ok=True)
        transistor_run(ROOT / "bench" / "wake.sp", "model_wake_transistors", header, netlist, folder, True)
        time, traces = read_raw(folder / "wake.raw", ["en", "pg", "vdd"])
        transistors = rise_time(time, traces["en"], traces["pg"], traces["vdd"]) * 1e6

        model = run_model(parameters, vdd, i_load, folder)
    except (MeasureError, NetlistError, RunError, ModelError) as error:
        sys.exit(f"model: {error}")

    print(f"rise_error_pct = {100 * abs(model['rise_us'] - transistors) / transistors:.6g}")
    print(f"model_rise_us = {model['rise_us']:.6g}")
    print(f"transistor_rise_us = {transistors:.6g}")
    print(f"model_vout_over_vdd_v = {model['vout_over_vdd_v']:.6g}")
    print(f"gain = {parameters['GAIN']:.6g}")
    print(f"r_eq_kohm = {parameters['R_EQ'] * 1e-3:.6g}")
    print(f"c_eq_pf = {parameters['C_EQ'] * 1e12:.6g}")
    print(f"t_start_ns = {parameters['T_START'] * 1e9:.6g}")
    print(f"t_pg_ns = {parameters['T_PG'] * 1e9:.6g}")
    print(f"r_discharge_kohm = {parameters['R_DISCHARGE'] * 1e-3:.6g}")
    print(f"r_divider_mohm = {parameters['R_DIVIDER'] * 1e-6:.6g}")


if __name__ == "__main__":
    main()
