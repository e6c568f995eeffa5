import numpy as np
import pytest

from measure import MeasureError
from model_fit import fit_pump

FCLK = 25e6
C_LOAD = 10e-12
I_LOAD = 2e-6
I_STEP = 10e-6
STEP_AT = 1.8e-6
ENABLE_AT = 110e-9
DISABLE_AT = 2.8e-6
R_DIVIDER = 2e6


def pump_run(gain=2.8, r_eq=10e3, c_eq=5e-12, t_start=60e-9, r_discharge=20e3, vdd=1.2, ripple=0.005):
    """The equivalent circuit's response to the pump run's enable, load step and disable, with clock ripple."""
    time = np.arange(0, 3.2e-6, 0.5e-9)
    vout = np.zeros_like(time)
    capacitance = c_eq + C_LOAD
    for index in range(1, len(time)):
        now, step = time[index], time[index] - time[index - 1]
        conductance, current = 1 / R_DIVIDER, -(I_LOAD + (I_STEP if STEP_AT <= now < DISABLE_AT else 0.0))
        if ENABLE_AT + t_start <= now < DISABLE_AT:
            conductance += 1 / r_eq
            current += gain * vdd / r_eq
        if now >= DISABLE_AT:
            conductance += 1 / r_discharge
            current = -I_LOAD * min(1.0, vout[index - 1] / 0.05)
        settled = current / conductance
        vout[index] = max(0.0, settled + (vout[index - 1] - settled) * np.exp(-step * conductance / capacitance))
    vout = vout + ripple * np.sin(2 * np.pi * FCLK * 2 * time) * (vout > 0.1)
    en = np.where((time >= ENABLE_AT) & (time < DISABLE_AT), vdd, 0.0)
    return time, en, vout, np.full_like(time, vdd)


def fit(time, en, vout, vdd):
    return fit_pump(time, en, vout, vdd, FCLK, C_LOAD, I_LOAD, I_STEP, STEP_AT, R_DIVIDER)


def test_fit_recovers_the_circuit():
    result = fit(*pump_run())
    assert result.r_eq == pytest.approx(10e3, rel=0.03)
    assert result.c_eq == pytest.approx(5e-12, rel=0.05)
    assert result.gain == pytest.approx(2.8, rel=0.01)
    assert result.t_start == pytest.approx(60e-9, abs=3e-9)
    assert result.r_discharge == pytest.approx(20e3, rel=0.05)


@pytest.mark.parametrize("r_eq, c_eq", [(20e3, 5e-12), (5e3, 5e-12), (10e3, 10e-12), (10e3, 2.5e-12)])
def test_fit_tells_a_factor_of_two(r_eq, c_eq):
    result = fit(*pump_run(r_eq=r_eq, c_eq=c_eq))
    assert result.r_eq == pytest.approx(r_eq, rel=0.05)
    assert result.c_eq == pytest.approx(c_eq, rel=0.1)


def test_start_before_the_enable_is_kept():
    result = fit(*pump_run(t_start=-10e-9))
    assert result.t_start == pytest.approx(-10e-9, abs=3e-9)


def test_missing_traces_fail():
    with pytest.raises(MeasureError):
        fit(np.array([]), np.array([]), np.array([]), np.array([]))


def test_unequal_traces_fail():
    time, en, vout, vdd = pump_run()
    with pytest.raises(MeasureError, match="unequal"):
        fit(time, en, vout[:-5], vdd)


def test_garbled_waveform_fails():
    time, en, vout, vdd = pump_run()
    vout[1000] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        fit(time, en, vout, vdd)


def test_run_without_the_load_step_fails():
    time, en, vout, vdd = pump_run()
    flat = np.where((time > STEP_AT) & (time < DISABLE_AT), np.interp(STEP_AT - 1e-9, time, vout), vout)
    with pytest.raises(MeasureError, match="output resistance"):
        fit(time, en, flat, vdd)


def test_run_that_never_settles_fails():
    time, en, vout, vdd = pump_run()
    with pytest.raises(MeasureError):
        fit(time, en, vout * (time / time[-1]), vdd)


def test_enable_that_never_rises_fails():
    time, en, vout, vdd = pump_run()
    with pytest.raises(MeasureError, match="EN"):
        fit(time, np.zeros_like(en), vout, vdd)
