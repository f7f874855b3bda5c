# ----------------------------------------------------------------------------
# post.py  Figures of the loop benches from their tables
# ----------------------------------------------------------------------------
"""Print the figures of a loop bench from the table its deck wrote.

    python3 -m taflo.post lock|ramp|step|startup|line|power [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as 'name = value';
any missing or garbled input ends the run with a non-zero status.
"""

import os
import sys

import numpy as np

from taflo import devices, measure, waveform

CYCLES = 4          # VCO cycles per converter period
PHASES = 3          # converter periods per modulation cycle
MODULATION = CYCLES * PHASES
FINAL = 3           # lock: modulation cycles in the final-value mean
LEVEL = 2           # step: modulation cycles in a level and its pattern
LOCK_BAND = 0.01    # lock: share of the final frequency
STEP_BAND = 0.01    # step: share of the step
READY_BAND = 0.05   # start-up: share of the final reference level
LINE_BAND = 0.01    # line: share of the frequency before the step
RING = "v(x1.xoscillator.ring1)"
RING_HYSTERESIS = 0.3   # volts either side of the middle of the ring's swing
BLOCKS = ["reference", "core", "amplifier", "oscillator", "divider"]


def clock_edges(table, name="v(out)", hysteresis=0.0):
    """Rising edges of a clock at half its swing."""
    clock = table[name]
    return measure.crossings(table["time"], clock, (clock.max() + clock.min()) / 2, "rise", hysteresis)


def modulation_means(edges):
    """Means over one modulation cycle, one every converter period, stamped at their middles.

    A mean over a span equals the frequency at its middle to first order,
    so settling is read at the middle. Its start or end would read early
    or late by half the span (1.5 us).
    """
    starts, ends, values = measure.running_frequency(edges, MODULATION, CYCLES)
    return (starts + ends) / 2, ends, values


def lock(folder, table_name="lock.dat"):
    """Locked frequency, lock time from EN, power and period ripple after lock.

    Frequency and power are taken over the last FINAL whole modulation
    cycles of OUT, and the lock time on its running modulation-cycle
    means. The ripple is the peak deviation of single periods from their
    mean over as many cycles at the end of the first ring node, timed as
    in the step bench. The output's sub-ns edges fall between time points,
    which scattered converter periods timed on OUT by 0.08 %, about 0.3 %
    of a single period.
    """
    table = waveform.read(os.path.join(folder, table_name), ["v(out)", RING, "v(en)", "v(vdd)", "i(vvdd)"])
    time = table["time"]
    enable = measure.first_crossing(time, table["v(en)"], table["v(vdd)"][-1] / 2)
    edges = clock_edges(table)
    ring = clock_edges(table, RING, RING_HYSTERESIS)

    # Final frequency, power and ripple
    count = MODULATION * FINAL
    enabled = edges[edges > enable]
    frequency = measure.mean_frequency(enabled, count)
    power = measure.mean_power(time, table["v(vdd)"], table["i(vvdd)"], enabled[-1 - count], enabled[-1])
    ripple = measure.peak_deviation(ring[ring > enable], count)

    # Lock time from EN
    stamps, ends, values = modulation_means(edges)
    locked = measure.settle_time(stamps, ends, values, frequency, LOCK_BAND * frequency, enable)

    return {"f_mhz": frequency / 1e6, "lock_us": locked * 1e6, "p_uw": power * 1e6, "ripple_pct": ripple}


def ramp(folder):
    """Lock figures of a supply ramp with EN tied high, timed from EN at half the supply."""
    return lock(folder, "ramp.dat")


def power(folder):
    """MOSFET count of each block in the netlist that the run simulated."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as netlist:
            found = devices.counts(netlist.read(), BLOCKS)
    except OSError as error:
        raise measure.MeasureError(f"no netlist of the run: {error}") from None
    except devices.NetlistError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    figures = {f"mosfets_{name}": value for name, value in found.items()}
    figures["mosfets_total"] = sum(found.values())
    return figures


def settled_level(starts, ends, since, until, where):
    """Mean frequency of the last LEVEL modulation cycles of windows inside a span.

    Returns the index of the span's first window with the frequency.
    """
    count = LEVEL * PHASES
    inside = np.flatnonzero((starts >= since) & (ends <= until))
    if inside.size < count:
        raise measure.MeasureError(f"fewer than {LEVEL} modulation cycles {where}")
    first, last = inside[-1] - count + 1, inside[-1]
    return first, CYCLES * count / (ends[last] - starts[first])


def step(folder):
    """Overshoot and settling of a code step and its return, the worse of the two.

    Periods are timed on the first ring node, whose 20 ns edges the
    simulator resolves to tens of ps, where the output's sub-ns edges fall
    between time points. The ring node has the same cycles as the output.
    Converter-period windows run on from the first edge, so a window's
    index mod PHASES is its place in the modulation pattern.

    The deck runs from EN and steps once the loop has settled. The level
    before the step and its ripple pattern come from the last LEVEL
    modulation cycles before the step (6 us, two windows of each phase). The
    stepped and final levels come from the last LEVEL modulation cycles
    before the return and before the end. The final level is at the same
    code as the first, so the two must agree within the settling band,
    and a pair that does not fails, because a level read before the loop
    settled would scale the overshoot and the band.

    Settling is read on running modulation-cycle means, where the pattern
    cancels and the simulator's period noise averages down, against a band
    of 1 % of a four-code step (about 0.036 % of frequency). Overshoot is
    read on single converter periods with the pattern recorded before each
    step divided out, because a mean over several periods passes ringing
    near the fastest loop's crossover (85 kHz) at only part of its height.
    """
    table = waveform.read(os.path.join(folder, "step.dat"), [RING, "v(mark)"])
    time = table["time"]
    edges = clock_edges(table, RING, RING_HYSTERESIS)

    # Step times from the marker
    mark = table["v(mark)"]
    level = (mark.max() + mark.min()) / 2
    up = measure.first_crossing(time, mark, level, "rise")
    down = measure.first_crossing(time, mark, level, "fall")
    if not up < down:
        raise measure.MeasureError("the return step comes before the step")

    # Converter periods and modulation cycles
    starts, ends, values = measure.window_frequency(edges, CYCLES)
    stamps, spans, means = modulation_means(edges)

    # Settled levels before each step and at the end
    first_before, before = settled_level(starts, ends, starts[0], up, "before the step")
    first_stepped, stepped = settled_level(starts, ends, up, down, "between the step and its return")
    _, after = settled_level(starts, ends, down, np.inf, "after the return")
    band_up = STEP_BAND * abs(stepped - before)
    band_down = STEP_BAND * abs(after - stepped)

    # Same code before the step and after the return
    if abs(after - before) > band_up:
        raise measure.MeasureError("the levels before the step and after the return differ by more than "
                                   "the band, so the loop had not settled before the step or after the return")

    # Overshoot with each step's own pattern divided out
    count = LEVEL * PHASES
    corrected_up = measure.remove_pattern(values, measure.pattern_shares(values, first_before, count, PHASES))
    corrected_down = measure.remove_pattern(values, measure.pattern_shares(values, first_stepped, count, PHASES))
    first = ends <= down
    over_up = measure.overshoot(ends[first], corrected_up[first], up, before, stepped)
    over_down = measure.overshoot(ends, corrected_down, down, stepped, after)

    # Settling on modulation-cycle means
    early = spans <= down
    settle_up = measure.settle_time(stamps[early], spans[early], means[early], stepped, band_up, up)
    settle_down = measure.settle_time(stamps, spans, means, after, band_down, down)

    return {
        "overshoot_pct": max(over_up, over_down),
        "settle_us": max(settle_up, settle_down) * 1e6,
        "step_khz": (stepped - before) / 1e3,
    }


def startup(folder):
    """Time from the end of the supply ramp until the reference level stays settled."""
    table = waveform.read(os.path.join(folder, "startup.dat"), ["v(vdd)", "v(vref)"])
    time = table["time"]
    supply, level = table["v(vdd)"], table["v(vref)"]

    # Ramp end and final level
    ramp_end = measure.first_crossing(time, supply, 0.999 * supply[-1])
    tail = time >= time[-1] - 0.05 * (time[-1] - ramp_end)
    final = float(np.mean(level[tail]))
    if final <= 0:
        raise measure.MeasureError("the reference never started")

    ready = measure.settle_time(time, time, level, final, READY_BAND * final, ramp_end)
    return {"ready_us": ready * 1e6, "vref_v": final}


def line(folder):
    """Peak frequency error and time back within 1 % after a supply step and its return.

    Both are read on running modulation-cycle means of the first ring node
    against the level before the step, the worse of the step and the
    return. The level at the stepped supply differs from it by the loop's
    small supply sensitivity, which the 1 % band absorbs.
    """
    table = waveform.read(os.path.join(folder, "line.dat"), [RING, "v(supply)"])
    time = table["time"]
    edges = clock_edges(table, RING, RING_HYSTERESIS)

    # Step times from the supply
    supply = table["v(supply)"]
    middle = (supply.max() + supply.min()) / 2
    rising = supply[-1] < middle
    first = measure.first_crossing(time, supply, middle, "rise" if rising else "fall")
    second = measure.first_crossing(time, supply, middle, "fall" if rising else "rise")
    if not first < second:
        raise measure.MeasureError("the return comes before the step")

    # Level before the step
    starts, ends, _ = measure.window_frequency(edges, CYCLES)
    _, before = settled_level(starts, ends, starts[0], first, "before the step")

    # Error and settling after each step
    stamps, spans, means = modulation_means(edges)
    errors, settles = [], []
    for origin, until in ((first, second), (second, np.inf)):
        inside = (spans > origin) & (spans <= until)
        if not inside.any():
            raise measure.MeasureError("no modulation cycle after a step")
        errors.append(np.abs(means[inside] / before - 1).max() * 100)
        settles.append(measure.settle_time(stamps[inside], spans[inside], means[inside],
                                           before, LINE_BAND * before, origin))

    return {
        "error_pct": max(errors),
        "settle_us": max(settles) * 1e6,
        "error_step_pct": errors[0],
        "error_return_pct": errors[1],
        "f_before_mhz": before / 1e6,
    }


BENCHES = {"lock": lock, "ramp": ramp, "step": step, "startup": startup, "line": line, "power": power}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m taflo.post {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except (waveform.WaveformError, measure.MeasureError) as error:
        print(f"post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
