"""Parameters of the real-number pump model from a transistor run of the pump and one of the detector."""

from dataclasses import asdict, dataclass

import numpy as np

from measure import MeasureError, crossing, mean

SETTLED_CYCLES = 10
FIT_FROM = 0.1
FIT_POINTS = 2000
LEAST_STEP_DROP = 5e-3


@dataclass(frozen=True)
class PumpFit:
    gain: float
    r_eq: float
    c_eq: float
    t_start: float
    r_discharge: float
    v_settled: float
    tau: float

    def as_dict(self):
        return asdict(self)


def _positive(name, value, unit):
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"the fitted {name} is {value:.4g} {unit}, not a positive value")
    return value


def _exponential(grid, values, tau, origin):
    """Least-squares level and amplitude of values = level + amplitude exp(-(t - origin) / tau)."""
    decay = np.exp(-(grid - origin) / tau)
    basis = np.column_stack((np.ones_like(grid), decay))
    (level, amplitude), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = float(np.sum((basis @ (level, amplitude) - values) ** 2))
    return level, amplitude, residual


def rise_constant(time, vout, start, stop):
    """Settled level, time constant and time origin of the rise V = settled (1 - exp(-(t - t0) / tau)).

    The fit takes the rise from 10% of its last level on, on a uniform time grid so that the
    simulator's step density weighs nothing. For each tau the level and amplitude are linear,
    so only tau is searched, on a log scale and then by golden section.
    """
    grid = np.linspace(start, stop, FIT_POINTS)
    values = np.interp(grid, time, vout)
    first = np.nonzero(values >= FIT_FROM * values[-1])[0]
    if values[-1] <= 0 or len(first) == 0 or len(grid) - first[0] < FIT_POINTS // 10:
        raise MeasureError("VOUT does not rise enough before the load step to fit its time constant")
    grid, values = grid[first[0]:], values[first[0]:]

    def cost(log_tau):
        return _exponential(grid, values, np.exp(log_tau), start)[2]

    candidates = np.log(np.logspace(-9, -5, 81))
    best = int(np.argmin([cost(value) for value in candidates]))
    if best in (0, len(candidates) - 1):
        raise MeasureError("the rise's time constant lies outside 1 ns to 10 us")
    low, high = candidates[best - 1], candidates[best + 1]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
        if cost(inner_low) < cost(inner_high):
            high = inner_high
        else:
            low = inner_low
    tau = float(np.exp((low + high) / 2))
    settled, amplitude, _ = _exponential(grid, values, tau, start)
    _positive("settled level", settled, "V")
    if amplitude >= 0:
        raise MeasureError("VOUT falls instead of rising before the load step")
    return settled, tau, start + tau * np.log(-amplitude / settled)


def fit_pump(time, en, vout, vdd, fclk, c_load, i_load, i_step, step_at, r_divider):
    """GAIN, R_EQ, C_EQ, T_START and R_DISCHARGE of the equivalent circuit from one pump run.

    The run enables the pump, adds i_step to the load at step_at, and disables the pump later.
    The capacitance comes from the rise's time constant, the output resistance from the settled
    levels before and after the step with the divider taken out of it, and the gain from the
    settled level before the step.
    """
    time, en, vout, vdd = (np.asarray(trace, dtype=float) for trace in (time, en, vout, vdd))
    if len(time) < 2 or not all(len(trace) == len(time) for trace in (en, vout, vdd)):
        raise MeasureError("the pump run's traces are empty or of unequal length")
    if not np.all(np.isfinite(vout)) or np.any(np.diff(time) < 0):
        raise MeasureError("the pump run's waveform is garbled")
    for name, value in (("fclk", fclk), ("c_load", c_load), ("i_step", i_step), ("r_divider", r_divider)):
        _positive(name, value, "")

    half = vdd / 2
    enabled = crossing(time, en, half, name="EN")
    disabled = crossing(time, en, half, rising=False, after=enabled, name="EN")
    if not enabled < step_at < disabled:
        raise MeasureError("the load step must come between the enable and the disable")
    window = SETTLED_CYCLES / fclk
    supply = mean(time, vdd, step_at - window, step_at)
    before, tau, origin = rise_constant(time, vout, enabled, step_at)

    # The step settles with the rise's time constant, so the level it heads for is fitted with
    # that constant rather than waited for.
    grid = np.linspace(step_at + 2 / fclk, disabled, FIT_POINTS)
    after, _, _ = _exponential(grid, np.interp(grid, time, vout), tau, step_at)
    if before - after < LEAST_STEP_DROP:
        raise MeasureError(f"the load step moves VOUT by {(before - after) * 1e3:.3g} mV, too little for the output resistance")

    r_parallel = _positive("output resistance", (before - after) / i_step, "Ohm")
    r_eq = _positive("R_EQ", 1 / (1 / r_parallel - 1 / r_divider), "Ohm")
    gain = _positive("gain", (before + r_eq * (i_load + before / r_divider)) / supply, "")
    c_eq = _positive("C_EQ", tau / r_parallel - c_load, "F")
    # A start before the enable is the precharged pump nodes sharing charge onto VOUT.
    t_start = origin - enabled
    if not -tau < t_start < step_at - enabled:
        raise MeasureError(f"the fitted start delay of {t_start * 1e9:.4g} ns lies outside the run")

    # Discharge: time to fall to 1/e of the level at the disable, through every conductance on VOUT
    falling = vout[time > disabled]
    level = np.interp(disabled, time, vout)
    if len(falling) == 0 or falling.min() > level / np.e:
        raise MeasureError("VOUT does not fall to 1/e of its level after the disable")
    fallen = crossing(time, vout, level / np.e, rising=False, after=disabled, name="VOUT")
    conductance = (c_eq + c_load) / (fallen - disabled) - 1 / r_divider
    r_discharge = _positive("R_DISCHARGE", 1 / conductance, "Ohm")

    return PumpFit(gain, r_eq, c_eq, t_start, r_discharge, before, tau)
