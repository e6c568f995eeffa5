"""Waveform measurements for the calboost benches."""

from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np
from spicelib import RawRead

from netlist import GROUND, device_nodes


class MeasureError(ValueError):
    pass


# Raw files

def read_raw(path, names):
    """Return (time, {name: values}) for the named traces of a transient raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: the raw file is empty")
    # spicelib meets a damaged file with TypeError, struct errors or its own, so any of them means garbled.
    try:
        raw = RawRead(path, "*", verbose=False)
        plots = [plot for plot in raw.plots if [name.lower() for name in plot.get_trace_names()[:1]] == ["time"]]
    except Exception as error:
        raise MeasureError(f"{path}: not a readable raw file ({error})") from None
    if not plots:
        raise MeasureError(f"{path}: holds no transient analysis")
    plot = plots[0]

    available = {name.lower(): name for name in plot.get_trace_names()}
    found, missing = {}, []
    for name in names:
        key = name.lower()
        match = next((available[form] for form in (key, f"v({key})", f"i({key})") if form in available), None)
        if match is None:
            missing.append(name)
        else:
            found[name] = np.asarray(np.real(plot.get_wave(match)), dtype=float)
    if missing:
        shown = ", ".join(sorted(available)[:12])
        raise MeasureError(f"{path}: no trace named {', '.join(missing)} (it holds {shown})")

    time = np.asarray(np.real(plot.get_axis()), dtype=float)
    try:
        _check(time, *found.values())
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return time, found


def _check(time, *traces):
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time axis is not in order")
    for trace in traces:
        if np.shape(trace) != np.shape(time):
            raise MeasureError(f"a trace has {np.size(trace)} points against {len(time)} time points")


def _levels(time, level):
    try:
        return np.broadcast_to(np.asarray(level, dtype=float), np.shape(time))
    except ValueError:
        raise MeasureError(f"a level trace has {np.size(level)} points against {np.size(time)} time points") from None


# Edges

def crossings(time, values, level, rising=True):
    """Every crossing of level (a number or a trace) in one direction, linearly interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    _check(time, values)
    difference = values - _levels(time, level)
    before, after = difference[:-1], difference[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, values, level, rising=True, after=0.0, name="the waveform"):
    """The first crossing of level after the time given."""
    found = crossings(time, values, level, rising)
    found = found[found > after]
    if len(found) == 0:
        direction = "rising" if rising else "falling"
        where = f"{float(level):.4g} V" if np.ndim(level) == 0 else "its level trace"
        raise MeasureError(f"{name} has no {direction} crossing of {where} after {after * 1e6:.4g} us")
    return float(found[0])


def value_at(time, values, when):
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"the waveform covers {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
                           f"so it can't be read at {when * 1e6:.4g} us")
    return float(np.interp(when, time, np.asarray(values, dtype=float)))


def rise_time(time, en, pg, vdd):
    """Seconds from EN's rising half-supply crossing to PG's next one."""
    half = np.asarray(vdd, dtype=float) / 2
    start = crossing(time, en, half, name="EN")
    return crossing(time, pg, half, after=start, name="PG") - start


def cycle_count(time, clk, enable, pg, vdd):
    """CLK rising edges after the enable edge, up to and including the PG edge."""
    half = np.asarray(vdd, dtype=float) / 2
    start = crossing(time, enable, half, name="the enable")
    stop = crossing(time, pg, half, after=start, name="PG")
    edges = crossings(time, clk, half)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def pg_falls(time, pg, vdd, start, stop):
    """PG's falling half-supply crossings after its first rise past start, up to and including stop."""
    time = np.asarray(time, dtype=float)
    _check(time, pg)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e6:.4g} to {stop * 1e6:.4g} us is empty or lies outside the "
                           f"waveform ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us)")
    half = _levels(time, vdd) / 2
    rose = crossing(time, pg, half, after=start, name="PG")
    if rose > stop:
        raise MeasureError(f"PG does not rise between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    falls = crossings(time, pg, half, rising=False)
    return int(np.count_nonzero((falls > rose) & (falls <= stop)))


# Integrals and means

def integral(time, values, start, stop):
    """Trapezoidal integral of a trace from start to stop, interpolated at both ends."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    _check(time, values)
    if not time[0] <= start <= stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside the waveform "
                           f"({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points))


def mean(time, values, start, stop):
    if stop <= start:
        raise MeasureError("an averaging window must have a positive length")
    return integral(time, values, start, stop) / (stop - start)


def _numbers(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a list of numbers") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds values that are not finite")
    return values


def _running_integral(time, values, at):
    """Trapezoidal integral of a trace from its first time point to each time in at, exact between samples."""
    widths = np.diff(time)
    cumulative = np.concatenate(([0.0], np.cumsum(widths * (values[:-1] + values[1:]) / 2)))
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    into, width = at - time[index], widths[index]
    slope = np.divide(values[index + 1] - values[index], width, out=np.zeros_like(into), where=width > 0)
    return cumulative[index] + into * (values[index] + slope * into / 2)


def period_average(time, values, period, points=10):
    """Running mean over the trailing period, at points per period from one period in up to the last time point.

    Returns (times, means); the samples are spaced period / points and the last is the waveform's end.
    """
    time, values = _numbers(time, "the time axis"), _numbers(values, "the waveform")
    _check(time, values)
    if not (isinstance(period, Real) and np.isfinite(period) and period > 0):
        raise MeasureError(f"the averaging period must be positive, not {period!r}")
    if not (isinstance(points, int) and points > 0):
        raise MeasureError(f"the samples per period must be a positive whole number, not {points}")
    span, spacing = time[-1] - time[0], period / points
    if span < period:
        raise MeasureError(f"the waveform lasts {span * 1e6:.4g} us, less than one period of {period * 1e6:.4g} us")
    count = int(np.floor((span - period) / spacing * (1 + 1e-9)))
    times = np.maximum(time[-1] - spacing * np.arange(count, -1, -1), time[0] + period)
    averages = (_running_integral(time, values, times) - _running_integral(time, values, times - period)) / period
    return times, averages


def peak(time, values, start, stop):
    """The highest value of a trace from start to stop, its linear interpolation at both ends included."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    _check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e6:.4g} to {stop * 1e6:.4g} us is empty or lies outside the "
                           f"waveform ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us)")
    ends = np.interp([start, stop], time, values)
    return float(np.max(np.concatenate((ends, values[(time > start) & (time < stop)]))))


# Wake and cycle figures

SETTLED_AT = 3.0e-6
SETTLED_CYCLES = 10


def wake_figures(time, en, pg, vout, vdd, ivdd, vbst, isub, fclk):
    """The wake bench's figures. ivdd flows out of the supply and isub into the substrate, both positive."""
    time = np.asarray(time, dtype=float)
    vdd, ivdd = np.asarray(vdd, dtype=float), np.asarray(ivdd, dtype=float)
    _check(time, en, pg, vout, vdd, ivdd, vbst, isub)
    if not fclk > 0:
        raise MeasureError(f"the clock frequency must be positive, not {fclk}")

    half = vdd / 2
    start = crossing(time, en, half, name="EN")
    ready = crossing(time, pg, half, after=start, name="PG")
    power = vdd * ivdd
    supply_charge = integral(time, ivdd, start, ready)
    if supply_charge <= 0:
        raise MeasureError("no charge was drawn from the supply between EN and PG")

    window = (SETTLED_AT - SETTLED_CYCLES / fclk, SETTLED_AT)
    return {
        "rise_us": (ready - start) * 1e6,
        "vout_over_vdd_v": mean(time, np.asarray(vout) - vdd, *window),
        "supply_power_mw": mean(time, power, *window) * 1e3,
        "energy_nj": integral(time, power, start, ready) * 1e9,
        "substrate_pc": 100 * integral(time, isub, start, ready) / supply_charge,
        "vbst_v": mean(time, vbst, *window),
    }


def guard_figures(time, p1, fb13, fb2, vbst, vdd, fclk, settled_at=SETTLED_AT):
    """Least opening guard, closing guard and width of the transfer windows over the settled window, in ns.

    A window is open while its boosted phase is below half of VBST. Window 13 must open after the P1 falling
    edge that starts its half period and close before the next P1 rising edge; window 2 the other way round.
    A guard is negative where the window overlaps the pumping edge. The ten periods end half a period before
    settled_at (SETTLED_AT unless given), so that every window counted also closes inside the run.
    """
    time = np.asarray(time, dtype=float)
    _check(time, p1, fb13, fb2, vbst)
    if not fclk > 0:
        raise MeasureError(f"the clock frequency must be positive, not {fclk}")
    start, stop = settled_at - (SETTLED_CYCLES + 0.5) / fclk, settled_at - 0.5 / fclk
    half_supply, half_boost = _levels(time, vdd) / 2, np.asarray(vbst, dtype=float) / 2
    p1_rises, p1_falls = crossings(time, p1, half_supply), crossings(time, p1, half_supply, rising=False)
    if len(p1_rises) == 0 or len(p1_falls) == 0:
        raise MeasureError("P1 has no edges in the waveform")
    quarter = 0.25 / fclk
    opening, closing, widths = [], [], []
    for name, phase, first_edges, last_edges in (("FB13", fb13, p1_falls, p1_rises), ("FB2", fb2, p1_rises, p1_falls)):
        opens = crossings(time, phase, half_boost, rising=False)
        closes = crossings(time, phase, half_boost)
        opens = opens[(opens >= start) & (opens < stop)]
        if len(opens) == 0:
            raise MeasureError(f"{name} opens no window between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
        for opened in opens:
            later = closes[closes > opened]
            if len(later) == 0:
                raise MeasureError(f"the {name} window opened at {opened * 1e6:.4g} us never closes")
            closed = later[0]
            before = first_edges[np.argmin(np.abs(first_edges - opened))]
            after = last_edges[np.argmin(np.abs(last_edges - closed))]
            # Pairing by the nearest edge is only sound within a quarter period.
            if abs(opened - before) > quarter or abs(after - closed) > quarter:
                raise MeasureError(f"the {name} window at {opened * 1e6:.4g} us has no P1 edge within a quarter "
                                   "period of its opening or closing")
            opening.append(opened - before)
            closing.append(after - closed)
            widths.append(closed - opened)
    return {"guard_open_ns": min(opening) * 1e9, "guard_close_ns": min(closing) * 1e9, "window_ns": min(widths) * 1e9}


def switch_drive(time, gate, source_side, drain_side, phase, vbst, fclk, name="the switch", settled_at=SETTLED_AT):
    """Least source-gate drive of a bootstrapped switch over the settled window, in volts.

    A window is open while the switch's boosted phase is below half of VBST. The drive of one window is the
    mean, over the open window, of the higher of the two channel terminals less the gate. The same ten periods
    as the guard figures are judged, ending half a period before settled_at.
    """
    time = np.asarray(time, dtype=float)
    _check(time, gate, source_side, drain_side, phase, vbst)
    if not fclk > 0:
        raise MeasureError(f"the clock frequency must be positive, not {fclk}")
    start, stop = settled_at - (SETTLED_CYCLES + 0.5) / fclk, settled_at - 0.5 / fclk
    half_boost = np.asarray(vbst, dtype=float) / 2
    opens = crossings(time, phase, half_boost, rising=False)
    closes = crossings(time, phase, half_boost)
    opens = opens[(opens >= start) & (opens < stop)]
    if len(opens) == 0:
        raise MeasureError(f"{name} opens no window between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    drive = np.maximum(np.asarray(source_side, dtype=float), np.asarray(drain_side, dtype=float)) - gate
    least = None
    for opened in opens:
        later = closes[closes > opened]
        if len(later) == 0:
            raise MeasureError(f"the window of {name} opened at {opened * 1e6:.4g} us never closes")
        value = mean(time, drive, opened, later[0])
        least = value if least is None else min(least, value)
    return least


# Load step figures, from the running mean over one clock period

SETTLED_SPAN = 0.25


def _window_mean(times, averages, stop, period):
    start = stop - SETTLED_CYCLES * period
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"the ten periods from {start * 1e6:.4g} to {stop * 1e6:.4g} us are not all covered by "
                           f"the period average ({times[0] * 1e6:.4g} to {times[-1] * 1e6:.4g} us)")
    return mean(times, averages, start, stop)


def settled_level(time, values, stop, period):
    """Mean of the period average over the ten periods that end at stop."""
    return _window_mean(*period_average(time, values, period), stop, period)


def dip_pct(time, values, step, period):
    """How far the lowest period average after the step falls below the settled level before it, in percent."""
    times, averages = period_average(time, values, period)
    before = _window_mean(times, averages, step, period)
    after = averages[times >= step]
    if len(after) == 0:
        raise MeasureError(f"the waveform ends at {times[-1] * 1e6:.4g} us, before the step at {step * 1e6:.4g} us")
    if not before > 0:
        raise MeasureError(f"the level before the step is {before:.4g} V, so a dip can't be a fraction of it")
    return 100 * (before - after.min()) / before


def _load_step(time, values, step, period):
    """The period average, the index of its lowest point from the step on, and its mean over the last ten periods."""
    times, averages = period_average(time, values, period)
    if times[-1] - SETTLED_CYCLES * period < step:
        raise MeasureError(f"the waveform ends at {times[-1] * 1e6:.4g} us, less than ten periods after the step "
                           f"at {step * 1e6:.4g} us")
    after = np.nonzero(times >= step)[0]
    return times, averages, after[np.argmin(averages[after])], _window_mean(times, averages, times[-1], period)


def final_level(time, values, step, period):
    """Mean of the period average over the last ten periods, which must all come after the step."""
    return _load_step(time, values, step, period)[3]


def ringing_pct(time, values, step, period):
    """Highest period average above the final level after the lowest point, in percent of the recovery.

    Refused where the period average over the last ten periods spans more than a quarter of the recovery, or
    where the final level is not above the lowest point, since such a loop has not settled or not recovered.
    """
    times, averages, lowest, final = _load_step(time, values, step, period)
    depth = final - averages[lowest]
    # A recovery below a millionth of the level is rounding, not a recovery.
    if not depth > 1e-6 * abs(final):
        raise MeasureError(f"the level never recovers from the step: its final {final:.6g} V is not above its lowest "
                           f"{averages[lowest]:.6g} V")
    span = np.ptp(averages[times >= times[-1] - SETTLED_CYCLES * period])
    if span > SETTLED_SPAN * depth:
        raise MeasureError(f"the level has not settled: its period average spans {span * 1e3:.4g} mV over the last "
                           f"ten periods, more than a quarter of its {depth * 1e3:.4g} mV recovery")
    return 100 * max(0.0, averages[lowest:].max() - final) / depth


PG_WITHIN = 1.0e-6
PG_LOW_AFTER = 0.1e-6
DISCHARGED_AFTER = 1.0e-6
DISCHARGED_BELOW = 0.1


def cycle_errors(time, en, pg, vout, vdd):
    """The failures seen through enable, disable and a second enable, one line each."""
    time = np.asarray(time, dtype=float)
    half = _levels(time, vdd) / 2
    _check(time, en, pg, vout)
    first = crossing(time, en, half, name="EN")
    disable = crossing(time, en, half, rising=False, after=first, name="EN")
    second = crossing(time, en, half, after=disable, name="EN")
    if second < disable + DISCHARGED_AFTER:
        raise MeasureError(f"the second enable at {second * 1e6:.4g} us comes before the discharge check "
                           f"at {(disable + DISCHARGED_AFTER) * 1e6:.4g} us")
    rises = crossings(time, pg, half)
    falls = crossings(time, pg, half, rising=False)
    errors = []

    if not _rose_within(time, rises, first):
        errors.append(f"PG did not rise within 1 us of the first enable at {first * 1e6:.4g} us")

    on = rises[(rises > first) & (rises < disable)]
    glitches = falls[(falls > on[0]) & (falls < disable)] if len(on) else []
    if len(glitches):
        errors.append(f"PG fell while enabled at {glitches[0] * 1e6:.4g} us")

    check = disable + PG_LOW_AFTER
    if value_at(time, pg, check) > value_at(time, half, check):
        errors.append(f"PG still high 0.1 us after the disable at {disable * 1e6:.4g} us")

    level = value_at(time, vout, disable + DISCHARGED_AFTER)
    if level >= DISCHARGED_BELOW:
        errors.append(f"VOUT still at {level:.4g} V 1 us after the disable at {disable * 1e6:.4g} us")

    if not _rose_within(time, rises, second):
        errors.append(f"PG did not rise within 1 us of the second enable at {second * 1e6:.4g} us")
    return errors


def _rose_within(time, rises, edge):
    if np.any((rises > edge) & (rises <= edge + PG_WITHIN)):
        return True
    if time[-1] < edge + PG_WITHIN:
        raise MeasureError(f"the waveform ends at {time[-1] * 1e6:.4g} us, before PG can be judged "
                           f"at {(edge + PG_WITHIN) * 1e6:.4g} us")
    return False


# Oxide stress

@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    pair: str
    time: float


def oxide_stress(devices, time, voltages):
    """The largest gate-source, gate-drain or gate-bulk voltage of any MOS at any time point."""
    time = np.asarray(time, dtype=float)
    if not devices:
        raise MeasureError("there is no MOS to judge")
    zero = np.zeros_like(time)

    def trace(name):
        if name in GROUND:
            return zero
        if name not in voltages:
            raise MeasureError(f"no waveform for node {name}")
        return np.asarray(voltages[name], dtype=float)

    _check(time, *(trace(node) for node in device_nodes(devices)))
    worst = None
    for device in devices:
        gate = trace(device.gate)
        for pair, other in (("gate-source", device.source), ("gate-drain", device.drain), ("gate-bulk", device.bulk)):
            difference = np.abs(gate - trace(other))
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.volts:
                worst = Stress(float(difference[index]), device.name, pair, float(time[index]))
    return worst
