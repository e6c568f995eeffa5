import math

import numpy as np
import pytest

from measure import MeasureError, crossing, crossings, cycle_count, rise_time

LN2 = math.log(2)
TIME = np.linspace(0, 2e-6, 400_001)


def test_rising_crossing_of_an_exponential(edge):
    values = edge(TIME, 100e-9, 20e-9, 1.2)
    assert crossing(TIME, values, 0.6) == pytest.approx(100e-9 + 20e-9 * LN2, abs=1e-12)
    assert crossing(TIME, values, 0.9) == pytest.approx(100e-9 + 20e-9 * math.log(4), abs=1e-12)


def test_falling_crossing_is_not_taken_for_a_rising_one(edge):
    values = edge(TIME, 100e-9, 20e-9, 1.2, rising=False) + edge(TIME, 1e-6, 50e-9, 1.2)
    assert crossing(TIME, values, 0.6, rising=False) == pytest.approx(100e-9 + 20e-9 * LN2, abs=1e-12)
    assert crossing(TIME, values, 0.6) == pytest.approx(1e-6 + 50e-9 * LN2, abs=1e-12)


def test_crossing_after_a_time(edge):
    values = edge(TIME, 100e-9, 10e-9) - edge(TIME, 500e-9, 10e-9) + edge(TIME, 900e-9, 10e-9)
    assert crossing(TIME, values, 0.5, after=0.0) == pytest.approx(100e-9 + 10e-9 * LN2, abs=1e-12)
    assert crossing(TIME, values, 0.5, after=200e-9) == pytest.approx(900e-9 + 10e-9 * LN2, abs=1e-12)
    assert len(crossings(TIME, values, 0.5)) == 2


def test_crossing_of_a_trace_level(edge):
    values = edge(TIME, 100e-9, 20e-9, 1.2)
    supply = np.full_like(TIME, 1.2)
    assert crossing(TIME, values, supply / 2) == pytest.approx(100e-9 + 20e-9 * LN2, abs=1e-12)


def test_interpolation_between_coarse_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.2, 1.0, 1.2])
    assert crossing(time, values, 0.6) == pytest.approx(1.5e-9, abs=1e-15)


def test_no_crossing_fails(edge):
    values = edge(TIME, 100e-9, 20e-9, 1.2)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(TIME, values, 0.6, rising=False)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(TIME, values, 0.6, after=1e-6)


def test_rise_time_from_enable_to_power_good(edge):
    en = edge(TIME, 100e-9, 1e-9, 1.08)
    # PG starts high and falls before the enable, so only a rising edge after EN may count.
    pg = edge(TIME, 50e-9, 2e-9, 1.08, rising=False) + edge(TIME, 500e-9, 5e-9, 1.08)
    expected = (500e-9 + 5e-9 * LN2) - (100e-9 + 1e-9 * LN2)
    assert rise_time(TIME, en, pg, 1.08) == pytest.approx(expected, abs=1e-12)


def test_rise_time_ignores_power_good_before_enable(edge):
    en = edge(TIME, 300e-9, 1e-9, 1.2)
    pg = edge(TIME, 100e-9, 1e-9, 1.2) - edge(TIME, 200e-9, 1e-9, 1.2) + edge(TIME, 700e-9, 4e-9, 1.2)
    expected = (700e-9 + 4e-9 * LN2) - (300e-9 + 1e-9 * LN2)
    assert rise_time(TIME, en, pg, 1.2) == pytest.approx(expected, abs=1e-12)


def clock(time, period=40e-9, rise=1e-9, height=1.2):
    """Rising crossings of height/2 at k period + rise/2."""
    phase = np.mod(time, period)
    return height * np.clip(np.minimum(phase / rise, (period / 2 + rise - phase) / rise), 0, 1)


def test_clock_shape():
    edges = crossings(TIME, clock(TIME), 0.6)
    assert edges[:3] == pytest.approx([0.5e-9, 40.5e-9, 80.5e-9], abs=1e-13)


@pytest.mark.parametrize("pg_start, expected", [(600.4e-9, 12), (600.6e-9, 13)])
def test_cycle_count_around_a_clock_edge(edge, pg_start, expected):
    # EN crosses at 100 ns + 5 ns ln 2 = 103.5 ns, so the first counted edge is at 120.5 ns.
    en = edge(TIME, 100e-9, 5e-9, 1.2)
    pg = edge(TIME, pg_start - 20e-9 * LN2, 20e-9, 1.2)
    assert cycle_count(TIME, clock(TIME), en, pg, 1.2) == expected


def test_fifteen_and_a_quarter_periods_count_fifteen(edge):
    # PG rises 610 ns after enable (15.25 periods): edges at 140.5 to 700.5 ns count, not the one at 100.5 ns.
    en = edge(TIME, 100.6e-9 - 0.1e-9 * LN2, 0.1e-9, 1.2)
    pg = edge(TIME, 710.6e-9 - 0.1e-9 * LN2, 0.1e-9, 1.2)
    assert cycle_count(TIME, clock(TIME), en, pg, 1.2) == 15


def test_cycle_count_without_power_good_fails(edge):
    en = edge(TIME, 100e-9, 5e-9, 1.2)
    with pytest.raises(MeasureError):
        cycle_count(TIME, clock(TIME), en, np.zeros_like(TIME), 1.2)


def test_mismatched_lengths_fail():
    with pytest.raises(MeasureError):
        crossing(TIME, np.zeros(10), 0.5)
    with pytest.raises(MeasureError):
        crossing(TIME[::-1], np.zeros_like(TIME), 0.5)


def test_edges_at_enable_and_power_good_exactly():
    # Each trace meets 0.6 V exactly on a sample, so the crossings coincide bit for bit.
    time = np.arange(80) * 1e-9
    phase = np.arange(80) % 10
    clk = np.select([phase < 4, phase == 4, phase < 9], [0.0, 0.6, 1.2], 0.0)
    en = np.select([time < 14e-9, time < 14.5e-9], [0.0, 0.6], 1.2)
    pg = np.select([time < 54e-9, time < 54.5e-9], [0.0, 0.6], 1.2)
    assert crossings(time, clk, 0.6)[:3] == pytest.approx([4e-9, 14e-9, 24e-9], abs=1e-18)
    # Edges at 24, 34, 44 and 54 ns count, the one at the enable edge (14 ns) does not.
    assert cycle_count(time, clk, en, pg, 1.2) == 4
