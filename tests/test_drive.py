import numpy as np
import pytest

from measure import MeasureError, switch_drive

VDD, VBST, FCLK = 1.2, 2.4, 25e6
PERIOD = 1 / FCLK
TIME = np.linspace(0, 3.2e-6, 160_001)
OPEN, CLOSE = 3e-9, 17e-9


def windows(time=TIME):
    """True inside each window, from 3 ns to 17 ns of every period."""
    phase_time = np.mod(time, PERIOD)
    return (phase_time > OPEN) & (phase_time < CLOSE)


def phase(time=TIME):
    return np.where(windows(time), 0.0, VBST)


def gate_with(drives, time=TIME):
    """OUT at 3.5 V, and the gate that many volts below it in each period's window."""
    cycle = np.floor(time / PERIOD).astype(int)
    pushed = np.asarray(drives)[np.clip(cycle, 0, len(drives) - 1)]
    return np.where(windows(time), 3.5 - pushed, 3.5)


def drive(gate, source=None, drain=None):
    source = np.full_like(TIME, 3.4) if source is None else source
    drain = np.full_like(TIME, 3.5) if drain is None else drain
    return switch_drive(TIME, gate, source, drain, phase(), np.full_like(TIME, VBST), FCLK)


def test_known_drive():
    assert drive(gate_with(np.full(80, 1.3))) == pytest.approx(1.3, abs=0.02)


def test_the_weakest_window_sets_it_in_either_order():
    drives = np.full(80, 1.3)
    drives[70], drives[73] = 0.8, 1.6
    assert drive(gate_with(drives)) == pytest.approx(0.8, abs=0.02)
    drives[70], drives[73] = 1.6, 0.8
    assert drive(gate_with(drives)) == pytest.approx(0.8, abs=0.02)


def test_the_higher_terminal_is_the_source():
    gate = gate_with(np.full(80, 1.0))
    assert drive(gate, source=np.full_like(TIME, 3.9)) == pytest.approx(1.4, abs=0.02)
    assert drive(gate, drain=np.full_like(TIME, 3.0), source=np.full_like(TIME, 3.5)) == pytest.approx(1.0, abs=0.02)


def test_windows_before_the_settled_cycles_are_not_judged():
    drives = np.full(80, 1.3)
    drives[40] = 0.2
    assert drive(gate_with(drives)) == pytest.approx(1.3, abs=0.02)


def test_no_window_fails():
    with pytest.raises(MeasureError, match="opens no window"):
        switch_drive(TIME, gate_with(np.full(80, 1.3)), TIME * 0 + 3.4, TIME * 0 + 3.5, np.full_like(TIME, VBST),
                     np.full_like(TIME, VBST), FCLK)


def test_short_trace_fails():
    with pytest.raises(MeasureError):
        switch_drive(TIME, gate_with(np.full(80, 1.3))[:-3], TIME * 0, TIME * 0, phase(), TIME * 0 + VBST, FCLK)
