# ----------------------------------------------------------------------------
# measure.py  Frequency, settling and power from transient tables
# ----------------------------------------------------------------------------
"""Measurements on transient waveforms of the loop.

The mirror rotation and the chopped op-amp modulate single clock periods in
a fixed pattern that repeats every modulation cycle (three converter
periods, twelve VCO cycles). A frequency is therefore a mean over whole
modulation cycles, where the pattern cancels exactly, and a reading on
shorter windows has the pattern taken out first.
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


def running_frequency(edges, cycles, stride):
    """Mean frequency over windows of whole cycles, one every stride cycles.

    Windows start at the first edge and then every stride edges, so a
    window's index fixes its place in any pattern that repeats in cycles.
    Returns the start and end time of each window and its frequency.
    """
    if edges.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} clock edges")
    first = np.arange(0, edges.size - cycles, stride)
    starts, ends = edges[first], edges[first + cycles]
    return starts, ends, cycles / (ends - starts)


def window_frequency(edges, cycles):
    """Mean frequency over consecutive windows of whole cycles."""
    return running_frequency(edges, cycles, cycles)


def mean_frequency(edges, cycles, until=None):
    """Mean frequency over the last `cycles` cycles before `until`."""
    if until is not None:
        edges = edges[edges <= until]
    if edges.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} clock edges")
    return cycles / (edges[-1] - edges[-1 - cycles])


def pattern_shares(values, first, count, phases):
    """Mean share of each phase above the mean of windows first to first+count.

    The phase of window i is i mod phases. count must hold every phase the
    same number of times, so that the shares sum to zero.
    """
    if count <= 0 or count % phases or first < 0 or first + count > values.size:
        raise MeasureError(f"windows {first} to {first + count} do not hold whole patterns")
    index = np.arange(first, first + count)
    span = values[index]
    means = np.array([span[index % phases == phase].mean() for phase in range(phases)])
    return means / span.mean() - 1.0


def remove_pattern(values, shares):
    """Windows with the pattern of shares, taken by index mod its length, divided out."""
    phase = np.arange(values.size) % shares.size
    return values / (1.0 + shares[phase])


def peak_deviation(edges, cycles):
    """Largest deviation of one of the last `cycles` periods from their mean.

    Returned in percent of the mean period, whichever its sign.
    """
    if edges.size < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} clock edges")
    span = edges[-1 - cycles :]
    periods = np.diff(span)
    mean = (span[-1] - span[0]) / cycles
    return np.abs(periods - mean).max() / mean * 100.0


def settle_time(stamps, ends, values, final, tolerance, origin):
    """Time from origin until every window after it stays within tolerance.

    Windows that end before origin are ignored. The result is the stamp of
    the first window of the last run of windows inside the band, so a loop
    that never leaves the band settles at once (zero). A waveform whose last
    window is outside the band has not settled, which fails.
    """
    keep = ends > origin
    stamps, values = stamps[keep], values[keep]
    if values.size == 0:
        raise MeasureError("no window after the origin")
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise MeasureError("the last window is outside the band")
    if not outside.any():
        return 0.0
    last_out = np.flatnonzero(outside)[-1]
    return max(stamps[last_out + 1] - origin, 0.0)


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
