import os
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError, cycle_errors

VDD = 1.2
TIME = np.linspace(0, 4.5e-6, 9001)


def waveforms(edge, pg_on=0.6e-6, pg_off=1.52e-6, pg_again=3.5e-6, discharge_tau=0.1e-6, second=3.0e-6,
              glitch=None, time=TIME):
    en = edge(time, 0.1e-6, 1e-9, VDD) - edge(time, 1.5e-6, 1e-9, VDD) + edge(time, second, 1e-9, VDD)
    pg = edge(time, pg_on, 5e-9, VDD) - edge(time, pg_off, 2e-9, VDD) + edge(time, pg_again, 5e-9, VDD)
    if glitch is not None:
        pg = pg - edge(time, glitch, 2e-9, VDD) + edge(time, glitch + 50e-9, 2e-9, VDD)
    charged = 3.4 * (1 - np.exp(-np.clip(time - 0.1e-6, 0, None) / 0.2e-6))
    peak = 3.4 * (1 - np.exp(-1.4e-6 / 0.2e-6))
    vout = np.where(time < 1.5e-6, charged, peak * np.exp(-np.clip(time - 1.5e-6, 0, None) / discharge_tau))
    vout = np.where(time < second, vout, vout + 3.4 * (1 - np.exp(-np.clip(time - second, 0, None) / 0.2e-6)))
    return {"en": en, "pg": pg, "vout": vout, "vdd": np.full_like(time, VDD)}


def test_clean_cycle_has_no_errors(edge):
    assert cycle_errors(TIME, **waveforms(edge)) == []


def test_late_power_good(edge):
    assert cycle_errors(TIME, **waveforms(edge, pg_on=1.09e-6)) == []
    errors = cycle_errors(TIME, **waveforms(edge, pg_on=1.15e-6))
    assert len(errors) == 1 and "first enable" in errors[0]


def test_glitch_while_enabled(edge):
    errors = cycle_errors(TIME, **waveforms(edge, glitch=1.0e-6))
    assert len(errors) == 1 and "fell while enabled" in errors[0]


def test_power_good_late_to_fall(edge):
    assert cycle_errors(TIME, **waveforms(edge, pg_off=1.55e-6)) == []
    errors = cycle_errors(TIME, **waveforms(edge, pg_off=1.65e-6))
    assert len(errors) == 1 and "PG still high" in errors[0]


def test_slow_discharge(edge):
    errors = cycle_errors(TIME, **waveforms(edge, discharge_tau=0.5e-6))
    assert len(errors) == 1 and errors[0].startswith("VOUT still at")


def test_output_exactly_at_the_limit_fails(edge):
    signals = waveforms(edge)
    after = (TIME >= 1.5e-6) & (TIME < 3.0e-6)
    signals["vout"] = np.where(after, np.maximum(signals["vout"], 0.1), signals["vout"])
    errors = cycle_errors(TIME, **signals)
    assert len(errors) == 1 and errors[0].startswith("VOUT")


def test_no_power_good_after_second_enable(edge):
    errors = cycle_errors(TIME, **waveforms(edge, pg_again=4.2e-6))
    assert len(errors) == 1 and "second enable" in errors[0]


def test_every_error_at_once_in_order(edge):
    errors = cycle_errors(TIME, **waveforms(edge, pg_on=1.2e-6, glitch=1.3e-6, pg_off=1.7e-6, discharge_tau=0.5e-6,
                                            pg_again=4.3e-6))
    assert [error.split()[:3] for error in errors] == [
        ["PG", "did", "not"], ["PG", "fell", "while"], ["PG", "still", "high"], ["VOUT", "still", "at"], ["PG", "did", "not"]]
    assert "first" in errors[0] and "second" in errors[4]


def test_waveform_ending_before_a_check_fails(edge):
    time = TIME[TIME <= 3.8e-6]
    with pytest.raises(MeasureError, match="ends at"):
        cycle_errors(time, **waveforms(edge, pg_again=3.9e-6, time=time))


def test_missing_second_enable_fails(edge):
    with pytest.raises(MeasureError, match="no rising crossing"):
        cycle_errors(TIME, **waveforms(edge, second=5e-6))


def test_second_enable_during_discharge_fails(edge):
    with pytest.raises(MeasureError, match="before the discharge check"):
        cycle_errors(TIME, **waveforms(edge, second=2.0e-6, pg_again=2.5e-6))


def run_post(root, folder):
    return subprocess.run([sys.executable, "python/cycle_post.py"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=120)


def write_cycle(write_raw, folder, signals):
    traces = {f"v({name})": values for name, values in signals.items()}
    traces["v(clk)"] = np.zeros_like(TIME)
    write_raw(folder / "cycle.raw", TIME, traces)


def test_post_counts_errors(root, tmp_path, write_raw, edge):
    write_cycle(write_raw, tmp_path, waveforms(edge))
    done = run_post(root, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["errors = 0"]

    write_cycle(write_raw, tmp_path, waveforms(edge, pg_on=1.2e-6, discharge_tau=0.5e-6))
    done = run_post(root, tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "errors = 2"
    assert len(lines) == 3 and not any("=" in line for line in lines[1:])


def test_post_without_raw_file_fails(root, tmp_path):
    done = run_post(root, tmp_path)
    assert done.returncode != 0
    assert "cycle.raw" in done.stderr
    assert "errors" not in done.stdout
