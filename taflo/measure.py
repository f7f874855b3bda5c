# ----------------------------------------------------------------------------
# measure.py  Frequency, settling and power from transient tables
# ----------------------------------------------------------------------------
"""Measurements on transient waveforms of the loop.

Frequencies are taken over whole converter periods (four VCO cycles), so
the ripple that the sampled converter puts on the control voltage within
one period does not enter a settling figure.
"""

import numpy as np


class MeasureError(ValueError):
    """A waveform does not hold what a measurement needs."""


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times at which value crosses level, linearly interpolated.

    With hysteresis, a crossing counts only once the signal has been more
    than hysteresis on the far side of level since the last one, so that
    a kick near the level is not taken for an edge.
    """
    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
        far = np.flatnonzero(value < level - hysteresis)
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
        far = np.flatnonzero(value > level + hysteresis)
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")

    # Drop crossings with no far excursion since the last kept one
    if hysteresis > 0:
        kept, last = [], -1
        for i in index:
            nearest = np.searchsorted(far, last + 1)
            if nearest < far.size and far[nearest] <= i:
                kept.append(i)
                last = i
        index = np.array(kept, dtype=int)

    # Interpolate between the samples either side
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, edge="rise"):
    """Time of the first crossing; a waveform that never crosses fails."""
    times = crossings(time, value, level, edge)
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level}")
    return times[0]


def window_frequency(edges, cycles):
    """Mean frequency over consecutive windows of whole cycles.

    Returns the start and end time of each window and its frequency.
    """
    if edges.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} clock edges")
    count = (edges.size - 1) // cycles
    bounds = edges[: count * cycles + 1 : cycles]
    starts, ends = bounds[:-1], bounds[1:]
    return starts, ends, cycles / (ends - starts)


def smooth(starts, ends, values, count):
    """Running mean over count consecutive windows.

    Returns the middle and the end of each averaged span with its mean, so
    that a settling time read on it is stamped at the middle of the span.
    """
    if values.size < count:
        raise MeasureError(f"fewer than {count} windows to average")
    first, last = starts[: values.size - count + 1], ends[count - 1 :]
    return (first + last) / 2, last, np.convolve(values, np.ones(count) / count, "valid")


def mean_frequency(edges, cycles, until=None):
    """Mean frequency over the last `cycles` cycles before `until`."""
    if until is not None:
        edges = edges[edges <= until]
    if edges.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} clock edges")
    return cycles / (edges[-1] - edges[-1 - cycles])


def settle_time(starts, ends, values, final, tolerance, origin):
    """Time from origin until every window after it stays within tolerance.

    Windows that end before origin are ignored. The result is the start of
    the first window of the last run of windows inside the band, so a loop
    that never leaves the band settles at once (zero). A waveform whose last
    window is outside the band has not settled, which fails.
    """
    keep = ends > origin
    starts, values = starts[keep], values[keep]
    if values.size == 0:
        raise MeasureError("no window after the origin")
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise MeasureError("the last window is outside the band")
    if not outside.any():
        return 0.0
    last_out = np.flatnonzero(outside)[-1]
    return max(starts[last_out + 1] - origin, 0.0)


def overshoot(ends, values, origin, initial, final):
    """Largest excursion past the final value in the direction of a step.

    Returned as a share of the step, in percent, from the windows that end
    after origin.
    """
    step = final - initial
    if step == 0:
        raise MeasureError("the step has no size")
    past = np.sign(step) * (values[ends > origin] - final)
    return max(past.max(initial=0.0), 0.0) / abs(step) * 100.0


def mean_power(time, voltage, current, start, stop):
    """Mean power drawn from a supply between two times.

    current is the branch current of the supply source as ngspice reports
    it, negative when the source delivers power.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = -np.interp(t, time, voltage) * np.interp(t, time, current)
    energy = np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2.0
    return energy / (stop - start)
