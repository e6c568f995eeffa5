import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError, integral, mean, wake_figures
from test_guards import waves as guard_waves

LN2 = math.log(2)
VDD = 1.2
FCLK = 25e6
START, STOP = 2.6e-6, 3.0e-6

# Extra samples early in the settled window, so a plain sample mean would come out wrong.
TIME = np.union1d(np.linspace(0, 3.2e-6, 320_001), np.linspace(START, START + 0.1e-6, 100_001))

EN_START, EN_TAU = 100e-9, 1e-9
PG_START, PG_TAU = 400e-9, 2e-9
VOUT_TAU = 0.5e-6
IDLE, PEAK, CURRENT_TAU = 50e-6, 2e-3, 150e-9


def signals(edge, time=TIME):
    decay = np.where(time >= EN_START, np.exp(-(time - EN_START) / CURRENT_TAU), 0.0)
    ivdd = IDLE + PEAK * decay
    return {
        "en": edge(time, EN_START, EN_TAU, VDD),
        "pg": edge(time, PG_START, PG_TAU, VDD),
        "vout": VDD + 2.0 * (1 - np.exp(-time / VOUT_TAU)),
        "vdd": np.full_like(time, VDD),
        "ivdd": ivdd,
        "vbst": 2.3 + 0.1 * (time - START) / (STOP - START),
        "isub": 0.1 * PEAK * decay,
    }


def expected():
    enabled, ready = EN_START + EN_TAU * LN2, PG_START + PG_TAU * LN2
    pulse = PEAK * CURRENT_TAU * (math.exp(-(enabled - EN_START) / CURRENT_TAU) - math.exp(-(ready - EN_START) / CURRENT_TAU))
    charge = IDLE * (ready - enabled) + pulse
    settled = PEAK * CURRENT_TAU / (STOP - START) * (
        math.exp(-(START - EN_START) / CURRENT_TAU) - math.exp(-(STOP - EN_START) / CURRENT_TAU))
    return {
        "rise_us": (ready - enabled) * 1e6,
        "vout_over_vdd_v": 2.0 - 2.0 * VOUT_TAU / (STOP - START) * (math.exp(-START / VOUT_TAU) - math.exp(-STOP / VOUT_TAU)),
        "supply_power_mw": VDD * (IDLE + settled) * 1e3,
        "energy_nj": VDD * charge * 1e9,
        "substrate_pc": 100 * 0.1 * pulse / charge,
        "vbst_v": 2.35,
    }


def test_wake_figures(edge):
    figures = wake_figures(TIME, **signals(edge), fclk=FCLK)
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


def test_time_weighted_mean_and_integral():
    time = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    ramp = time * 3
    assert mean(time, ramp, 0.0, 1.0) == pytest.approx(1.5)
    assert integral(time, ramp, 0.5, 1.5) == pytest.approx(3.0)
    assert integral(time, ramp, 1.5, 2.0) == pytest.approx(2.625)


def test_window_past_the_end_fails(edge):
    time = TIME[TIME <= 2.9e-6]
    with pytest.raises(MeasureError, match="outside the waveform"):
        wake_figures(time, **signals(edge, time), fclk=FCLK)


def test_no_power_good_fails(edge):
    traces = signals(edge)
    traces["pg"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="no rising crossing"):
        wake_figures(TIME, **traces, fclk=FCLK)


def run_post(root, folder, **settings):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), **settings}
    return subprocess.run([sys.executable, "python/wake_post.py"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_post_prints_every_figure(root, tmp_path, write_raw, edge):
    traces = signals(edge)
    names = {"en": "v(en)", "pg": "v(pg)", "vout": "v(vout)", "vdd": "v(vdd)", "ivdd": "i(ivdd)",
             "vbst": "v(vbst)", "isub": "i(isub)"}
    guards = guard_waves(TIME)
    traces |= dict(zip(("p1", "fb13", "fb2"), guards))
    names |= {"p1": "v(p1)", "fb13": "v(fb13)", "fb2": "v(fb2)"}
    # steady pump nodes and gates, so each switch's drive is its higher terminal less its gate
    levels = {"n1": 2.0, "n2": 3.0, "g1": 0.5, "g2": 1.8, "g3": 2.0}
    traces |= {name: np.full_like(TIME, level) for name, level in levels.items()}
    names |= {name: f"v({name})" for name in levels}
    write_raw(tmp_path / "wake.raw", TIME, {names[name]: values for name, values in traces.items()})
    done = run_post(root, tmp_path, SIGNOFF_FCLK="25000000.0", SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == set(expected()) | {"guard_open_ns", "guard_close_ns", "window_ns",
                                              "drive_s1_v", "drive_s2_v", "drive_s3_v"}
    assert float(printed["drive_s1_v"]) == pytest.approx(2.0 - 0.5, abs=0.01)
    assert float(printed["drive_s2_v"]) == pytest.approx(3.0 - 1.8, abs=0.01)
    assert float(printed["drive_s3_v"]) == pytest.approx(VDD + 2.0 * (1 - math.exp(-2.8e-6 / VOUT_TAU)) - 2.0, abs=0.01)
    assert float(printed["guard_open_ns"]) == pytest.approx(2.0, abs=0.01)
    assert float(printed["guard_close_ns"]) == pytest.approx(3.0, abs=0.01)
    for name, value in expected().items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-3), name


def test_post_without_raw_file_fails(root, tmp_path):
    done = run_post(root, tmp_path, SIGNOFF_FCLK="25e6")
    assert done.returncode != 0
    assert "wake.raw" in done.stderr
    assert " = " not in done.stdout


def test_post_without_clock_frequency_fails(root, tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_FCLK"}
    done = subprocess.run([sys.executable, "python/wake_post.py"], cwd=root, capture_output=True, text=True,
                          env={**environment, "SIGNOFF_DIR": str(tmp_path)}, timeout=120)
    assert done.returncode != 0
    assert "SIGNOFF_FCLK" in done.stderr
