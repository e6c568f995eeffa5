import subprocess
import sys

import pytest

from loop_gain import least_margin, main, read_line, read_run

CLOSING = "Not a sign-off. Schematic of calboost_detector, calboost_regulator; runs in build/loop_gain/tt/spec\n"


def line(corner, margin=54.058, crossover=330.76, gain=23.224):
    return (f"loopgain {corner} c_eq=5.609p pump_gain=1.8514 r_eq=10348.0 vdd=1.32: vout_v=2.8673, vdrv_v=0.85484, "
            f"ctrl_v=0.74376, loop_gain_db={gain}, crossover_khz={crossover}, phase_margin_deg={margin}\n")


def write_log(tmp_path, corner, text):
    path = tmp_path / f"{corner}.log"
    path.write_text(text)
    return path


def record(tmp_path, logs):
    document = tmp_path / "loop_gain.md"
    argv = ["--to", str(document)]
    for corner, path in logs.items():
        argv += ["--run", corner, str(path), f"signoff sim c.toml loopgain --corner {corner} --at vdd=1.32"]
    return main(argv), document.read_text()


def test_figures_and_conditions_are_read():
    conditions, values = read_line(line("tt"), "tt")
    assert conditions == "c_eq=5.609p pump_gain=1.8514 r_eq=10348.0 vdd=1.32"
    assert values["loop_gain_db"] == 23.224
    assert values["crossover_khz"] == 330.76
    assert values["phase_margin_deg"] == 54.058
    assert values["vdrv_v"] == 0.85484


def test_only_its_own_corner_is_read():
    text = line("tt", margin=60.0) + line("tt_hot", margin=30.0)
    assert read_line(text, "tt")[1]["phase_margin_deg"] == 60.0
    assert read_line(text, "tt_hot")[1]["phase_margin_deg"] == 30.0


def test_a_record_with_every_run_passes(tmp_path):
    logs = {corner: write_log(tmp_path, corner, line(corner, margin) + CLOSING)
            for corner, margin in [("tt", 54.1), ("ss_cold", 52.3), ("ff_hot", 58.0)]}
    status, text = record(tmp_path, logs)
    assert status == 0
    assert "`signoff sim c.toml loopgain --corner ss_cold --at vdd=1.32`" in text
    assert "| Phase margin | 52.3 | degrees |" in text
    assert "| Crossover | 331 | kHz |" in text
    assert "| Loop gain at 1 Hz | 23.2 | dB |" in text
    assert "None. The least phase margin is 52.3 degrees, at ss_cold." in text
    assert "Schematic of calboost_detector, calboost_regulator" in text


@pytest.mark.parametrize("margins", [(44.0, 60.0), (60.0, 44.0)])
def test_the_least_margin_is_picked_in_either_order(tmp_path, margins):
    logs = {corner: write_log(tmp_path, corner, line(corner, margin) + CLOSING)
            for corner, margin in zip(["tt", "ss_cold"], margins)}
    runs = [read_run(corner, path, "sim") for corner, path in logs.items()]
    low = "tt" if margins[0] < margins[1] else "ss_cold"
    assert least_margin(runs).corner == low
    status, text = record(tmp_path, logs)
    assert status == 0
    assert f"- {low}: phase margin 44.0 degrees at 331 kHz, under 45 degrees." in text
    assert "None." not in text


def test_a_margin_of_45_degrees_is_no_finding(tmp_path):
    status, text = record(tmp_path, {"tt": write_log(tmp_path, "tt", line("tt", 45.0) + CLOSING)})
    assert status == 0
    assert "None. The least phase margin is 45.0 degrees, at tt." in text


def test_a_failed_run_is_recorded_and_fails(tmp_path):
    failed = ("loopgain ss_cold vdd=1.32: ngspice: Error: The operating point could not be simulated successfully., "
              "op simulation(s) aborted; see build/loop_gain/ss_cold/spec/loopgain/ss_cold/run.log\n")
    logs = {"tt": write_log(tmp_path, "tt", line("tt") + CLOSING),
            "ss_cold": write_log(tmp_path, "ss_cold", failed + CLOSING)}
    status, text = record(tmp_path, logs)
    assert status == 1
    assert "- ss_cold: the run failed, so it gives no figures (the run printed no figures: ngspice: Error:" in text
    assert "Failed: the run printed no figures" in text
    assert "| Phase margin | 54.1 | degrees |" in text


@pytest.mark.parametrize("text, reason", [
    (line("tt").replace("phase_margin_deg=54.058", "phase_margin_deg=none"), "phase_margin_deg is 'none'"),
    (line("tt").replace("crossover_khz=330.76", "crossover_khz=3.3O"), "crossover_khz is '3.3O'"),
    (line("tt").replace("loop_gain_db=23.224", "loop_gain_db=nan"), "not a finite number"),
    (line("tt").replace(", crossover_khz=330.76", ""), "the run printed no crossover_khz"),
    ("", "0 lines for loopgain tt"),
    (line("tt") + line("tt"), "2 lines for loopgain tt"),
])
def test_a_garbled_line_fails(tmp_path, text, reason):
    status, document = record(tmp_path, {"tt": write_log(tmp_path, "tt", text + CLOSING)})
    assert status == 1
    assert reason in document


def test_an_unfinished_sim_fails(tmp_path):
    status, text = record(tmp_path, {"tt": write_log(tmp_path, "tt", line("tt"))})
    assert status == 1
    assert "no closing line from signoff sim" in text


def test_a_missing_log_fails(tmp_path):
    status, text = record(tmp_path, {"tt": tmp_path / "tt.log"})
    assert status == 1
    assert "tt.log is missing" in text


def test_command_line(tmp_path, root):
    logs = [("tt", write_log(tmp_path, "tt", line("tt", 40.5) + CLOSING)), ("ff_hot", tmp_path / "ff_hot.log")]
    argv = [sys.executable, str(root / "python" / "loop_gain.py"), "--to", str(tmp_path / "loop_gain.md")]
    for corner, path in logs:
        argv += ["--run", corner, str(path), "sim"]
    done = subprocess.run(argv, capture_output=True, text=True)
    assert done.returncode == 1
    assert "loop_gain: ff_hot: " in done.stderr
    assert "loop_gain: tt: phase margin 40.5 degrees" in done.stderr
    assert "from `make loop-gain`" in (tmp_path / "loop_gain.md").read_text()
