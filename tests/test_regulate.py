import os
import subprocess
import sys

import numpy as np
import pytest

from measure import (MeasureError, dip_pct, final_level, guard_figures, peak, period_average, pg_falls,
                     ringing_pct, settled_level, switch_drive)

PERIOD = 40e-9
STEP, END = 2.4e-6, 4.0e-6
RIPPLE = 0.01


def axis(end=END, extra=()):
    """A non-uniform time axis: 0.5 ns apart, much denser from 1.0 to 1.1 us and after 3.5 us, every sawtooth
    corner and the times given included, so that a plain sample mean would come out wrong."""
    corners = np.concatenate((np.arange(0, end / PERIOD + 1) * PERIOD, (np.arange(0, end / PERIOD) + 0.9) * PERIOD))
    parts = (np.linspace(0, end, int(end / 0.5e-9) + 1), np.linspace(1.0e-6, 1.1e-6, 20_001),
             np.linspace(3.5e-6, end, 50_001), corners, np.asarray(extra, dtype=float))
    time = np.union1d(np.concatenate(parts[:-1]), parts[-1])
    return time[time <= end]


def sawtooth(time, height=RIPPLE):
    """Rises from 0 to height over 0.9 of each period and falls back over the last 0.1; its mean is height / 2."""
    phase = np.mod(time, PERIOD) / PERIOD
    return height * np.where(phase < 0.9, phase / 0.9, (1 - phase) / 0.1)


# Period average

def test_period_average_of_a_ramp_with_ripple():
    time = axis()
    level, slope = 2.8, 0.1e6
    times, averages = period_average(time, level + slope * time + sawtooth(time), PERIOD)
    # the trailing window's mean of a ramp is the ramp half a period earlier
    assert averages == pytest.approx(level + slope * (times - PERIOD / 2) + RIPPLE / 2, rel=0, abs=1e-9)


def test_period_average_grid():
    time = axis()
    times, averages = period_average(time, np.ones_like(time), PERIOD)
    assert times[-1] == time[-1]
    assert time[0] + PERIOD <= times[0] < time[0] + 1.1 * PERIOD
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, PERIOD / 10), rel=1e-6)
    assert averages == pytest.approx(1.0, rel=1e-12)
    assert len(period_average(time, time, PERIOD, points=4)[0]) == pytest.approx((END - PERIOD) / PERIOD * 4 + 1, abs=1)


def test_period_average_over_a_repeated_time_point():
    time = np.array([0.0, 10e-9, 20e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9])
    values = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    times, averages = period_average(time, values, PERIOD)
    assert np.all(np.isfinite(averages))
    assert np.interp(40e-9, times, averages) == pytest.approx(0.5)
    assert averages[-1] == pytest.approx(1.0)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan"), float("inf"), None, "40n"])
def test_period_average_refuses_a_bad_period(period):
    time = axis(end=0.5e-6)
    with pytest.raises(MeasureError, match="period"):
        period_average(time, np.ones_like(time), period)


def test_period_average_refuses_garbled_input():
    time = axis(end=0.5e-6)
    with pytest.raises(MeasureError, match="less than one period"):
        period_average(time[time <= 0.9 * PERIOD], np.ones(np.count_nonzero(time <= 0.9 * PERIOD)), PERIOD)
    with pytest.raises(MeasureError, match="points against"):
        period_average(time, np.ones(len(time) - 1), PERIOD)
    with pytest.raises(MeasureError, match="not in order"):
        period_average(time[::-1], np.ones_like(time), PERIOD)
    with pytest.raises(MeasureError, match="not finite"):
        period_average(time, np.where(time > 0.2e-6, np.nan, 1.0), PERIOD)
    with pytest.raises(MeasureError, match="not a list of numbers"):
        period_average(time, ["high"] * len(time), PERIOD)
    with pytest.raises(MeasureError, match="at least two"):
        period_average([0.0], [1.0], PERIOD)


# Peak

def bumps(time, first, second):
    """Triangles 20 ns wide at 1 us and 2 us, on a 1 V level."""
    return 1.0 + first * np.clip(1 - np.abs(time - 1e-6) / 10e-9, 0, None) + \
        second * np.clip(1 - np.abs(time - 2e-6) / 10e-9, 0, None)


def test_peak_picks_the_highest_in_either_order():
    time = axis()
    assert peak(time, bumps(time, 0.3, 0.5), 0, 3e-6) == pytest.approx(1.5, abs=1e-9)
    assert peak(time, bumps(time, 0.5, 0.3), 0, 3e-6) == pytest.approx(1.5, abs=1e-9)


def test_peak_sees_only_its_window():
    time = axis()
    assert peak(time, bumps(time, 0.3, 0.5), 0, 1.5e-6) == pytest.approx(1.3, abs=1e-9)
    assert peak(time, bumps(time, 0.3, 0.5), 1.5e-6, 1.9e-6) == pytest.approx(1.0, abs=1e-9)
    # the window's ends are read between samples
    assert peak([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.2, 1.5) == pytest.approx(1.5)


def test_peak_refuses_an_empty_or_outside_window():
    time = axis(end=1e-6)
    with pytest.raises(MeasureError, match="empty or lies outside"):
        peak(time, time, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasureError, match="empty or lies outside"):
        peak(time, time, 0.6e-6, 0.5e-6)
    with pytest.raises(MeasureError, match="empty or lies outside"):
        peak(time, time, 0.5e-6, 1.2e-6)
    with pytest.raises(MeasureError, match="points against"):
        peak(time, time[:-1], 0.1e-6, 0.5e-6)


# Load step: the level before, the dip, the final level and the ringing

BEFORE = 2.857


def plateaus(levels, ramp=3, hold=5, tail=14):
    """A level at BEFORE up to the step, then each level reached in ramp periods and held for hold periods, the
    last held for tail periods up to the end, with the sawtooth ripple on it. Returns (time, vout)."""
    knots, values, at = [0.0, STEP], [BEFORE, BEFORE], STEP
    for level in levels:
        knots += [at + ramp * PERIOD, at + (ramp + hold) * PERIOD]
        values += [level, level]
        at += (ramp + hold) * PERIOD
    end = knots[-2] + tail * PERIOD
    knots[-1] = end
    time = axis(end=end, extra=knots)
    return time, np.interp(time, knots, values) + sawtooth(time)


def test_known_dip_recovery_and_overshoot():
    time, vout = plateaus([2.757, 2.880, 2.850])
    assert settled_level(time, vout, STEP, PERIOD) == pytest.approx(BEFORE + RIPPLE / 2, abs=1e-9)
    assert final_level(time, vout, STEP, PERIOD) == pytest.approx(2.850 + RIPPLE / 2, abs=1e-9)
    assert dip_pct(time, vout, STEP, PERIOD) == pytest.approx(100 * 0.100 / (BEFORE + RIPPLE / 2), rel=1e-6)
    assert ringing_pct(time, vout, STEP, PERIOD) == pytest.approx(100 * 0.030 / 0.093, rel=1e-6)


def test_settled_level_of_a_ramp_is_over_its_own_ten_periods():
    time = axis()
    level, slope, stop = 2.8, 0.1e6, 2.0e-6
    expected = level + slope * (stop - 5 * PERIOD - PERIOD / 2) + RIPPLE / 2
    assert settled_level(time, level + slope * time + sawtooth(time), stop, PERIOD) == pytest.approx(expected, abs=1e-9)


def test_no_overshoot_gives_no_ringing():
    time, vout = plateaus([2.757, 2.850])
    assert ringing_pct(time, vout, STEP, PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_the_lowest_dip_is_taken_in_either_order():
    for levels in ([2.75, 2.80, 2.70, 2.85], [2.70, 2.80, 2.75, 2.85]):
        time, vout = plateaus(levels)
        assert dip_pct(time, vout, STEP, PERIOD) == pytest.approx(100 * (BEFORE - 2.70) / (BEFORE + RIPPLE / 2),
                                                                  rel=1e-6), levels


def test_the_highest_overshoot_is_taken_in_either_order():
    for levels in ([2.70, 2.90, 2.86, 2.88, 2.85], [2.70, 2.88, 2.86, 2.90, 2.85]):
        time, vout = plateaus(levels)
        assert ringing_pct(time, vout, STEP, PERIOD) == pytest.approx(100 * 0.05 / 0.15, rel=1e-6), levels


def test_overshoot_before_the_lowest_point_is_not_ringing():
    time, vout = plateaus([2.80, 2.95, 2.70, 2.87, 2.85])
    assert ringing_pct(time, vout, STEP, PERIOD) == pytest.approx(100 * 0.02 / 0.15, rel=1e-6)


def test_first_order_recovery():
    """VOUT drops by 0.15 V at the step and recovers to 2.8 V with a 100 ns time constant."""
    final, drop, tau = 2.8, 0.15, 100e-9
    time = axis(extra=[STEP])
    time = np.sort(np.append(time, STEP))   # the drop is a jump between two samples at the same time
    after = np.arange(len(time)) > np.searchsorted(time, STEP)
    vout = np.where(after, final - (drop - (BEFORE - final)) * np.exp(-(time - STEP) / tau), BEFORE) + sawtooth(time)
    # the period average is lowest once its window has just left the step
    lowest = final - (drop - (BEFORE - final)) * tau / PERIOD * (1 - np.exp(-PERIOD / tau)) + RIPPLE / 2
    before = BEFORE + RIPPLE / 2
    assert dip_pct(time, vout, STEP, PERIOD) == pytest.approx(100 * (before - lowest) / before, rel=1e-4)
    assert final_level(time, vout, STEP, PERIOD) == pytest.approx(final + RIPPLE / 2, abs=1e-6)
    assert ringing_pct(time, vout, STEP, PERIOD) == pytest.approx(0.0, abs=1e-3)


def oscillating(amplitude):
    """Recovery to 2.85 V with a lasting 400 ns oscillation from 200 ns after the step on."""
    time, vout = plateaus([2.757, 2.850], tail=34)
    since = np.clip(time - STEP - 0.2e-6, 0, None)
    return time, vout + amplitude * np.sin(2 * np.pi * since / 400e-9)


@pytest.mark.parametrize("amplitude", [0.05, 0.02])
def test_an_oscillating_loop_gives_no_ringing(amplitude):
    time, vout = oscillating(amplitude)
    with pytest.raises(MeasureError, match="not settled"):
        ringing_pct(time, vout, STEP, PERIOD)
    # the levels themselves can still be read
    assert dip_pct(time, vout, STEP, PERIOD) > 0


def brute_ringing(time, vout):
    """The ringing figure worked out again on a uniform 0.01 ns resampling, with a plain moving sum."""
    fine = np.arange(0, time[-1], 0.01e-9)
    samples = np.interp(fine, time, vout)
    width = int(round(PERIOD / 0.01e-9))
    averages = np.convolve(samples, np.ones(width) / width, mode="valid")
    at = fine[width - 1:]
    after = np.nonzero(at >= STEP)[0]
    lowest = after[np.argmin(averages[after])]
    final = averages[at >= at[-1] - 10 * PERIOD].mean()
    return 100 * (averages[lowest:].max() - final) / (final - averages[lowest])


def test_a_decaying_oscillation_gives_its_overshoot():
    """A 400 ns oscillation of 50 mV decaying over 150 ns, from the end of the recovery on."""
    time, vout = plateaus([2.757, 2.850], tail=34)
    since = np.clip(time - STEP - 11 * PERIOD, 0, None)
    vout = vout + 0.05 * np.exp(-since / 150e-9) * np.sin(2 * np.pi * since / 400e-9)
    expected = brute_ringing(time, vout)
    assert 20 < expected < 35
    assert ringing_pct(time, vout, STEP, PERIOD) == pytest.approx(expected, rel=2e-3)


def test_the_settling_limit_is_a_quarter_of_the_recovery():
    """A drift over the last twelve periods, whose period average spans 22 % or 28 % of the 93 mV recovery over
    the last ten periods and has a mean of zero there, so that the final level stays at 2.855 V."""
    for fraction, settles in ((0.22, True), (0.28, False)):
        time, vout = plateaus([2.757, 2.850], tail=30)
        ramp = fraction * 0.093 * (time - (time[-1] - 5.5 * PERIOD)) / (10 * PERIOD)
        drift = np.where(time >= time[-1] - 12 * PERIOD, ramp, 0.0)
        if settles:
            assert ringing_pct(time, vout + drift, STEP, PERIOD) >= 0
        else:
            with pytest.raises(MeasureError, match="not settled"):
                ringing_pct(time, vout + drift, STEP, PERIOD)


def test_a_level_that_never_recovers_gives_no_ringing():
    for levels in ([2.757, 2.700], [BEFORE]):
        time, vout = plateaus(levels)
        with pytest.raises(MeasureError, match="never recovers"):
            ringing_pct(time, vout, STEP, PERIOD)
    # still falling at the end
    time, vout = plateaus([2.757, 2.700])
    with pytest.raises(MeasureError, match="not settled"):
        ringing_pct(time, vout - np.clip(time - time[-1] + 5 * PERIOD, 0, None) * 1e5, STEP, PERIOD)


def test_a_run_too_short_around_the_step_fails():
    time, vout = plateaus([2.757, 2.850])
    short = time <= STEP + 9 * PERIOD
    time, vout = time[short], vout[short]
    with pytest.raises(MeasureError, match="less than ten periods after the step"):
        final_level(time, vout, STEP, PERIOD)
    with pytest.raises(MeasureError, match="less than ten periods after the step"):
        ringing_pct(time, vout, STEP, PERIOD)
    assert dip_pct(time, vout, STEP, PERIOD) > 0
    with pytest.raises(MeasureError, match="not all covered"):
        settled_level(time, vout, 8 * PERIOD, PERIOD)


# PG falls

def pg_wave(time, edges, vdd=1.2):
    """PG toggling at each time given, starting low, with 1 ns edges."""
    level = np.zeros_like(time)
    for index, at in enumerate(edges):
        level += (-1) ** index * np.clip((time - at) / 1e-9, 0, 1)
    return vdd * level


def test_pg_falls_after_its_first_rise():
    time = axis()
    pg = pg_wave(time, [0.3e-6, 1.0e-6, 1.1e-6, 2.0e-6, 2.1e-6, 3.5e-6])
    assert pg_falls(time, pg, 1.2, 0.1e-6, 3.0e-6) == 2
    assert pg_falls(time, pg, 1.2, 0.1e-6, END) == 3
    assert pg_falls(time, pg, np.full_like(time, 1.2), 1.05e-6, 3.0e-6) == 1
    assert pg_falls(time, pg_wave(time, [0.3e-6]), 1.2, 0.1e-6, END) == 0


def test_pg_falls_before_its_first_rise_are_not_counted():
    time = axis()
    pg = pg_wave(time, [0.05e-6, 0.08e-6, 0.3e-6])
    assert pg_falls(time, pg, 1.2, 0.1e-6, END) == 0
    # high from before the start, falling after it and rising again
    pg = pg_wave(time, [0.05e-6, 0.2e-6, 0.3e-6, 1.0e-6, 1.1e-6])
    assert pg_falls(time, pg, 1.2, 0.1e-6, END) == 1


def test_pg_that_never_rises_fails():
    time = axis()
    with pytest.raises(MeasureError, match="no rising crossing"):
        pg_falls(time, np.zeros_like(time), 1.2, 0.1e-6, END)
    with pytest.raises(MeasureError, match="does not rise between"):
        pg_falls(time, pg_wave(time, [3.5e-6]), 1.2, 0.1e-6, 3.0e-6)
    with pytest.raises(MeasureError, match="outside"):
        pg_falls(time, pg_wave(time, [0.3e-6]), 1.2, 0.1e-6, END + 1e-6)


# The settled window of the switch and guard figures, moved to end at the step

def test_switch_drive_judges_the_ten_periods_before_settled_at():
    from test_drive import TIME as DRIVE_TIME, VBST, gate_with, phase
    drives = np.full(80, 1.3)
    drives[40] = 0.2   # the period from 1.6 to 1.64 us
    gate, flat = gate_with(drives), np.ones_like(DRIVE_TIME)

    def least(**settled):
        return switch_drive(DRIVE_TIME, gate, 3.4 * flat, 3.5 * flat, phase(), VBST * flat, 1 / PERIOD, **settled)
    assert least() == pytest.approx(1.3, abs=0.02)
    assert least(settled_at=1.8e-6) == pytest.approx(0.2, abs=0.02)
    assert least(settled_at=1.6e-6) == pytest.approx(1.3, abs=0.02)


def test_guard_figures_judge_the_ten_periods_before_settled_at():
    from test_guards import TIME as GUARD_TIME, VBST, VDD, waves
    p1, fb13, fb2 = waves(late=74)   # window 13 of the period from 2.96 us overlaps its edge by 1 ns

    def closing(**settled):
        return guard_figures(GUARD_TIME, p1, fb13, fb2, np.full_like(GUARD_TIME, VBST), VDD, 1 / PERIOD,
                             **settled)["guard_close_ns"]
    assert closing() == pytest.approx(-1.0, abs=0.01)
    assert closing(settled_at=2.4e-6) == pytest.approx(3.0, abs=0.01)


# The post, on a raw file that ngspice writes from sources named as the bench's traces

TRACES = "en pg vout vdd ivdd vdrv idrv step vbst n1 n2 g1 g2 g3 fb13 fb2"

DECK = """\
regulate stand-in: sources shaped as the regulate bench's traces
* each trace settles to other values before EN and after the step than in the ten periods before the step
VVDD vdd 0 1.2
ILOAD vdd 0 PULSE(50u 150u 0 1n 1n 19n 40n)
ILOADSTEP vdd 0 PWL(0 0 2410n 0 2411n 50u)
VVDRV vdrv 0 PWL(0 2.4 1500n 2.4 1501n 2.0 2410n 2.0 2411n 2.2)
ILDRV vdrv 0 PULSE(20u 40u 0 1n 1n 19n 40n)
ILDRVSTEP vdrv 0 PWL(0 0 2410n 0 2411n 20u)
VEN en 0 {en}
VPG pg 0 PWL(0 0 600n 0 601n 1.2 3500n 1.2 3501n 0 3520n 0 3521n 1.2)
VSTEP step 0 {step}
VLEVEL level 0 PWL(0 0 910n 3.0 1200n 2.857 2401n 2.857 2481n 2.757 2681n 2.757 2881n 2.9 3081n 2.9 3281n 2.85)
VRIPPLE ripple level PULSE(0 10m 0 30n 10n 0 40n)
VSPIKE spiked ripple PWL(0 0 49n 0 50n 3.5 51n 0 2449n 0 2450n 0.5 2451n 0)
VWOBBLE vout spiked SIN(0 {wobble} 2.5Meg 2600n)
VVBST vbst 0 2.4
VN1 n1 0 2.0
VN2 n2 0 3.0
VG1 g1 0 PWL(0 0.9 1500n 0.9 1501n 0.5 2420n 0.5 2421n 0.7)
VG2 g2 0 1.8
VG3 g3 0 2.0
VFB13 fb13 0 {fb13}
VFB2 fb2 0 PULSE(2.4 0 22n 0.2n 0.2n 15n 40n)
.tran 0.5n {stop}
.control
set num_threads=1
run
let ivdd = -i(vvdd)
let idrv = -i(vvdrv)
write regulate.raw {traces}
.endc
.end
"""

EN_WAVE = "PWL(0 0 110n 0 111n 1.2)"
STEP_WAVE = "PWL(0 0 2400n 0 2401n 1)"
FB13_WAVE = "PULSE(2.4 0 2n 0.2n 0.2n 15n 40n)"

EXPECTED = {
    "rise_us": 0.49,
    "peak_v": 3.01,
    "vout_v": 2.862,
    "dip_pct": 100 * 0.1 / 2.862,
    "ringing_pct": 100 * 0.05 / 0.093,
    "pg_falls": 1,
    "vout_after_v": 2.855,
    "supply_power_mw": 1.2 * 100e-6 * 1e3,
    "ripple_mv": 10.0,
    "vdrv_v": 2.0,
    "idrv_ua": 30.0,
    "drive_s1_v": 2.0 - 0.5,
    "drive_s2_v": 3.0 - 1.8,
    "drive_s3_v": 3.0 - 2.0,
}


def simulate(folder, en=EN_WAVE, step=STEP_WAVE, wobble=0, fb13=FB13_WAVE, traces=TRACES, stop="4u"):
    (folder / "regulate.sp").write_text(DECK.format(en=en, step=step, wobble=wobble, fb13=fb13, traces=traces,
                                                    stop=stop))
    environment = {**os.environ}
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run(["ngspice", "-b", "regulate.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0 and (folder / "regulate.raw").is_file(), done.stdout + done.stderr
    return folder


def run_post(root, folder, **settings):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_FCLK": "25000000.0", "SIGNOFF_VDD": "1.2",
                   **settings}
    return subprocess.run([sys.executable, "python/regulate_post.py"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_post_prints_every_figure(root, tmp_path):
    done = run_post(root, simulate(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    figures = printed(done)
    assert list(figures) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name


def test_post_without_ringing_prints_the_rest(root, tmp_path):
    done = run_post(root, simulate(tmp_path, wobble=0.05))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert set(figures) == set(EXPECTED) - {"ringing_pct"}
    assert done.stderr.strip().splitlines() == [line for line in done.stderr.strip().splitlines()
                                                if line.startswith("regulate_post: no ringing_pct: ")]
    assert len(done.stderr.strip().splitlines()) == 1
    assert "not settled" in done.stderr
    for name in ("rise_us", "vout_v", "peak_v", "drive_s1_v"):
        assert figures[name] == pytest.approx(EXPECTED[name], rel=1e-3), name


def test_post_without_a_switch_window_prints_the_rest(root, tmp_path):
    done = run_post(root, simulate(tmp_path, fb13="2.4"))
    assert done.returncode == 0, done.stderr
    assert set(printed(done)) == set(EXPECTED) - {"drive_s1_v", "drive_s3_v"}
    assert "no drive_s1_v: S1 opens no window" in done.stderr
    assert "no drive_s3_v: S3 opens no window" in done.stderr


def test_post_without_the_step_prints_what_is_left(root, tmp_path):
    done = run_post(root, simulate(tmp_path, step="0"))
    assert done.returncode == 0, done.stderr
    assert set(printed(done)) == {"rise_us", "pg_falls"}
    assert len(done.stderr.strip().splitlines()) == len(EXPECTED) - 2
    assert "no vout_v: the load step has no rising crossing" in done.stderr


def test_a_wake_alone_prints_its_rise_and_peak(root, tmp_path):
    done = run_post(root, simulate(tmp_path, stop="1.6u"), SIGNOFF_STOP_AT="1.6e-06")
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert list(figures) == ["rise_us", "peak_v"]
    assert figures["rise_us"] == pytest.approx(EXPECTED["rise_us"], rel=1e-3)
    assert figures["peak_v"] == pytest.approx(EXPECTED["peak_v"], rel=1e-3)
    assert done.stderr.strip() == "regulate_post: a wake alone to 1.6 us: only rise_us, peak_v"


def test_a_wake_alone_takes_its_peak_to_the_end(root, tmp_path):
    # the stand-in rises to 3.0 V at 910 ns, so a wake that stops at 0.8 us peaks at its end; EN follows the spike
    done = run_post(root, simulate(tmp_path, stop="0.8u", en="PWL(0 0 60n 0 61n 1.2)"), SIGNOFF_STOP_AT="8e-07")
    figures = printed(done)
    assert figures["peak_v"] == pytest.approx(0.8 / 0.91 * 3.0 + 0.01, rel=2e-3)


def test_a_stop_after_the_step_is_the_whole_run(root, tmp_path):
    done = run_post(root, simulate(tmp_path), SIGNOFF_STOP_AT="4e-06")
    assert done.returncode == 0, done.stderr
    assert list(printed(done)) == list(EXPECTED)


@pytest.mark.parametrize("stop, reason", [("soon", "not a number"), ("-1.6e-06", "positive time"),
                                          ("nan", "positive time"), ("2e-06", "before its stop_at")])
def test_a_wake_alone_with_a_bad_or_unreached_stop_fails(root, tmp_path, stop, reason):
    done = run_post(root, simulate(tmp_path, stop="1.6u"), SIGNOFF_STOP_AT=stop)
    assert done.returncode != 0
    assert reason in done.stderr
    assert " = " not in done.stdout


def test_post_with_nothing_measurable_fails(root, tmp_path):
    done = run_post(root, simulate(tmp_path, step="0", en="0"))
    assert done.returncode != 0
    assert "no figure could be measured" in done.stderr
    assert " = " not in done.stdout


def test_post_without_raw_file_fails(root, tmp_path):
    done = run_post(root, tmp_path)
    assert done.returncode != 0
    assert "regulate.raw" in done.stderr and "no such raw file" in done.stderr
    assert " = " not in done.stdout


def test_post_with_an_empty_or_garbled_raw_file_fails(root, tmp_path):
    path = tmp_path / "regulate.raw"
    for content, reason in ((b"", "empty"), (b"this is not a raw file\n" * 20, "regulate.raw")):
        path.write_bytes(content)
        done = run_post(root, tmp_path)
        assert done.returncode != 0
        assert reason in done.stderr
        assert len(done.stderr.strip().splitlines()) == 1
        assert " = " not in done.stdout


def test_post_with_a_truncated_raw_file_fails(root, tmp_path):
    path = simulate(tmp_path) / "regulate.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    done = run_post(root, tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_post_with_a_missing_trace_fails(root, tmp_path):
    done = run_post(root, simulate(tmp_path, traces=TRACES.replace(" idrv", "")))
    assert done.returncode != 0
    assert "no trace named idrv" in done.stderr
    assert " = " not in done.stdout


def test_post_on_a_run_shorter_than_a_period_fails(root, tmp_path, write_raw):
    time = np.linspace(0, 0.5 * PERIOD, 41)
    write_raw(tmp_path / "regulate.raw", time, {name: np.ones_like(time) for name in TRACES.split()})
    done = run_post(root, tmp_path)
    assert done.returncode != 0
    assert "no figure could be measured" in done.stderr
    assert " = " not in done.stdout


def test_post_with_values_that_are_not_finite_fails(root, tmp_path, write_raw):
    time = np.linspace(0, END, 4001)
    traces = {name: np.ones_like(time) for name in TRACES.split()}
    traces["vout"][100] = np.nan
    write_raw(tmp_path / "regulate.raw", time, traces)
    done = run_post(root, tmp_path)
    assert done.returncode != 0
    assert "vout holds values that are not finite" in done.stderr


@pytest.mark.parametrize("settings, reason", [({"SIGNOFF_FCLK": ""}, "SIGNOFF_FCLK must be set"),
                                              ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR"),
                                              ({"SIGNOFF_FCLK": "fast"}, "not a number"),
                                              ({"SIGNOFF_FCLK": "-25e6"}, "positive")])
def test_post_without_its_settings_fails(root, tmp_path, settings, reason):
    done = run_post(root, simulate(tmp_path), **settings)
    assert done.returncode != 0
    assert reason in done.stderr
    assert " = " not in done.stdout


# The regulate command: attempts after a timestep stall

import regulate  # noqa: E402
from ngspice_run import RunError  # noqa: E402

BODY = [".param stop_at=4u", "R1 a 0 1k", ".option gmin=1e-10 itl4=100 abstol=1e-9", ".tran 0.1n {stop_at} 0 1n uic",
        ".control", "run", ".endc"]


def test_the_first_attempt_is_the_deck_and_each_fallback_replaces_its_cards():
    bodies = regulate.attempts(BODY)
    assert bodies[0] == BODY
    assert len(bodies) == 1 + len(regulate.FALLBACKS)
    for body, (option, tran) in zip(bodies[1:], regulate.FALLBACKS):
        assert body[2:4] == [option, tran]
        assert body[:2] + body[4:] == BODY[:2] + BODY[4:]
    assert len({tuple(body) for body in bodies}) == len(bodies)


@pytest.mark.parametrize("body", [BODY[:2] + BODY[3:], BODY[:3] + BODY[4:], BODY + [".options reltol=1e-3"],
                                  BODY + [".tran 1n 1u"]])
def test_a_deck_without_exactly_one_option_and_tran_card_fails(body):
    with pytest.raises(regulate.RegulateError, match="one .option card and one .tran card"):
        regulate.attempts(body)


def test_the_decks_stop_is_read_from_its_param_card():
    assert regulate.deck_stop(BODY) == pytest.approx(4e-6)
    with pytest.raises(regulate.RegulateError, match="once"):
        regulate.deck_stop(BODY[1:])
    with pytest.raises(regulate.RegulateError, match="once"):
        regulate.deck_stop(BODY + [".param stop_at=2u"])
    with pytest.raises(regulate.RegulateError, match="stop_at"):
        regulate.deck_stop([".param stop_at=soon"] + BODY[1:])


def fake_runs(monkeypatch, outcomes):
    """simulate() stand-in: each attempt writes its log and fails as outcomes say (None: it finishes)."""
    calls = []

    def simulate(folder, name, guard):
        calls.append(name)
        text = outcomes[len(calls) - 1]
        (folder / f"{name}.log").write_text(text or "done\n")
        if text is not None:
            raise RunError(f"ngspice failed: {text.strip()}")
        return "done\n"

    monkeypatch.setattr(regulate, "simulate", simulate)
    monkeypatch.setattr(regulate, "compose", lambda title, header, netlist, body: "\n".join([title, *body]) + "\n")
    return calls


STALL_LOG = ("doAnalyses: TRAN:  Timestep too small; time = 3.32529e-06, timestep = 1.25e-22: trouble with "
             "xdut.xpump.xq1\nrun simulation(s) aborted\n")


def test_a_stalled_attempt_is_run_again_with_the_next_settings(monkeypatch, tmp_path, capsys):
    calls = fake_runs(monkeypatch, [STALL_LOG, None, None])
    assert regulate.run(tmp_path, "* t", "h", "n", regulate.attempts(BODY)) == 2
    assert calls == ["regulate1", "regulate2"]
    assert regulate.FALLBACKS[0][0] in (tmp_path / "regulate2.sp").read_text()
    assert "attempt 1 stopped short at 3.32529e-06 s" in capsys.readouterr().err


def test_a_run_that_stalls_in_every_attempt_fails(monkeypatch, tmp_path):
    count = 1 + len(regulate.FALLBACKS)
    calls = fake_runs(monkeypatch, [STALL_LOG] * count)
    with pytest.raises(regulate.RegulateError, match="every attempt stopped short"):
        regulate.run(tmp_path, "* t", "h", "n", regulate.attempts(BODY))
    assert len(calls) == count


def test_a_failure_other_than_a_stall_is_not_retried(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["Error: unknown subckt: calboost\n", None])
    with pytest.raises(RunError, match="unknown subckt"):
        regulate.run(tmp_path, "* t", "h", "n", regulate.attempts(BODY))
    assert calls == ["regulate1"]


def test_the_command_without_its_settings_fails(root, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(root / "python" / "regulate.py"), str(root / "bench" / "regulate.sp")],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
