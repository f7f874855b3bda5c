# ----------------------------------------------------------------------------
# post.py  Figures of the loop benches from their tables
# ----------------------------------------------------------------------------
"""Print the figures of a loop bench from the table its deck wrote.

    python3 -m taflo.post lock|step|startup [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as 'name = value';
any missing or garbled input ends the run with a non-zero status.
"""

import os
import sys

import numpy as np

from taflo import measure, waveform

CYCLES = 4          # VCO cycles per converter period
AVERAGE = 10        # converter periods in a final-value average
LOCK_BAND = 0.01    # lock: share of the final frequency
STEP_BAND = 0.01    # step: share of the step
READY_BAND = 0.05   # start-up: share of the final reference level
SMOOTH = 4          # step: converter periods in one reading
RING = "v(x1.xoscillator.ring1)"
RING_HYSTERESIS = 0.3   # volts either side of the middle of the ring's swing


def clock_edges(table, name="v(out)", hysteresis=0.0):
    """Rising edges of a clock at half its swing."""
    clock = table[name]
    return measure.crossings(table["time"], clock, (clock.max() + clock.min()) / 2, "rise", hysteresis)


def lock(folder):
    """Locked frequency, lock time from EN and power after lock."""
    table = waveform.read(os.path.join(folder, "lock.dat"), ["v(out)", "v(en)", "v(vdd)", "i(vvdd)"])
    time = table["time"]
    edges = clock_edges(table)

    # Final frequency and power
    count = CYCLES * AVERAGE
    frequency = measure.mean_frequency(edges, count)
    power = measure.mean_power(time, table["v(vdd)"], table["i(vvdd)"], edges[-1 - count], edges[-1])

    # Lock time from EN
    enable = measure.first_crossing(time, table["v(en)"], table["v(vdd)"][-1] / 2)
    starts, ends, values = measure.window_frequency(edges, CYCLES)
    locked = measure.settle_time(starts, ends, values, frequency, LOCK_BAND * frequency, enable)

    return {"f_mhz": frequency / 1e6, "lock_us": locked * 1e6, "p_uw": power * 1e6}


def step(folder):
    """Overshoot and settling of a code step and its return, the worse of the two.

    Periods are timed on the first ring node, whose 20 ns edges the
    simulator resolves to tens of ps, where the output's sub-ns edges fall
    between time points and add about 0.08 % of period noise. The ring
    node has the same cycles as the output. Overshoot is read on single
    converter periods. Settling is read on the
    mean of SMOOTH consecutive periods, which keeps the simulator's
    period-to-period noise (about 0.01 %) well inside the band of 1 % of a
    four-code step (0.04 %).
    """
    table = waveform.read(os.path.join(folder, "step.dat"), [RING, "v(mark)"])
    time = table["time"]
    edges = clock_edges(table, RING, RING_HYSTERESIS)
    starts, ends, values = measure.window_frequency(edges, CYCLES)
    middles, spans, smoothed = measure.smooth(starts, ends, values, SMOOTH)

    # Step times from the marker
    mark = table["v(mark)"]
    level = (mark.max() + mark.min()) / 2
    up = measure.first_crossing(time, mark, level, "rise")
    down = measure.first_crossing(time, mark, level, "fall")
    if not up < down:
        raise measure.MeasureError("the return step comes before the step")

    # Settled levels before each step and at the end
    count = CYCLES * AVERAGE
    before = measure.mean_frequency(edges, count, until=up)
    stepped = measure.mean_frequency(edges, count, until=down)
    after = measure.mean_frequency(edges, count)

    # Each direction on its own windows
    first = ends <= down
    early = spans <= down
    over_up = measure.overshoot(ends[first], values[first], up, before, stepped)
    over_down = measure.overshoot(ends, values, down, stepped, after)
    band_up = STEP_BAND * abs(stepped - before)
    band_down = STEP_BAND * abs(after - stepped)
    settle_up = measure.settle_time(middles[early], spans[early], smoothed[early], stepped, band_up, up)
    settle_down = measure.settle_time(middles, spans, smoothed, after, band_down, down)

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


BENCHES = {"lock": lock, "step": step, "startup": startup}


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
