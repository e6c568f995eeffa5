import numpy as np
import pytest

from measure import MeasureError, guard_figures

VDD, VBST, FCLK = 1.2, 2.4, 25e6
PERIOD = 1 / FCLK
TIME = np.linspace(0, 3.2e-6, 320_001)
EDGE = 0.2e-9


def square(time, rises, falls, high):
    """A trapezoid wave, 0.2 ns edges centred on the given times, starting low."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        level += up - down
    return high * level


def waves(time=TIME, open13=2e-9, close13=3e-9, open2=2.5e-9, close2=3.5e-9, late=None):
    """P1 falls at k T and rises at k T + T/2. FB13 is low inside the first half, FB2 inside the second."""
    cycles = np.arange(0, 80) * PERIOD
    p1 = square(time, cycles + PERIOD / 2, cycles + PERIOD, VDD) + VDD * (time < EDGE / 2)
    close13s = np.full_like(cycles, close13)
    if late is not None:
        close13s[late] = -1e-9
    fb13 = VBST - square(time, cycles + open13, cycles + PERIOD / 2 - close13s, VBST)
    fb2 = VBST - square(time, cycles + PERIOD / 2 + open2, cycles + PERIOD - close2, VBST)
    return p1, fb13, fb2


def figures(**changes):
    p1, fb13, fb2 = waves(**changes)
    return guard_figures(TIME, p1, fb13, fb2, np.full_like(TIME, VBST), VDD, FCLK)


def test_known_guards():
    found = figures()
    assert found["guard_open_ns"] == pytest.approx(2.0, abs=0.01)
    assert found["guard_close_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["window_ns"] == pytest.approx(20 - 2.5 - 3.5, abs=0.01)


def test_each_window_can_be_the_worst():
    assert figures(open13=4e-9, open2=1e-9)["guard_open_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures(open13=1e-9, open2=4e-9)["guard_open_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures(close13=5e-9, close2=1.5e-9)["guard_close_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures(close13=1.5e-9, close2=5e-9)["guard_close_ns"] == pytest.approx(1.5, abs=0.01)


def test_overlap_is_negative():
    first_settled = int(np.ceil((3.0e-6 - 10 * PERIOD) / PERIOD))
    for late in (first_settled, 74):
        assert figures(late=late)["guard_close_ns"] == pytest.approx(-1.0, abs=0.01)


def test_no_window_fails():
    p1, _, fb2 = waves()
    with pytest.raises(MeasureError, match="FB13 opens no window"):
        guard_figures(TIME, p1, np.full_like(TIME, VBST), fb2, np.full_like(TIME, VBST), VDD, FCLK)


def test_short_trace_fails():
    p1, fb13, fb2 = waves()
    with pytest.raises(MeasureError):
        guard_figures(TIME, p1[:-5], fb13, fb2, np.full_like(TIME, VBST), VDD, FCLK)


def test_run_ending_inside_a_window():
    inside = TIME <= 3.0e-6 - 4e-9
    p1, fb13, fb2 = waves()
    found = guard_figures(TIME[inside], p1[inside], fb13[inside], fb2[inside], np.full(np.count_nonzero(inside), VBST), VDD, FCLK)
    assert found["guard_open_ns"] == pytest.approx(2.0, abs=0.01)


def test_window_far_from_any_edge_fails():
    with pytest.raises(MeasureError, match="quarter"):
        figures(open13=12e-9, close13=-4e-9)
