# ----------------------------------------------------------------------------
# make_cases.py  Writes the synthetic waveform tables for the tests
# ----------------------------------------------------------------------------
"""Write waveform tables with known answers for the measurement tests.

    python3 tests/cases/make_cases.py FOLDER

The tests call these functions into a temporary folder, so no table is
committed. The answers follow from the formulas below and are recomputed
in the tests, not read back.
"""

import math
import os
import sys

import numpy as np

EDGE = 1e-9          # half of a 2 ns clock edge
SUPPLY = 1.8
RING = "v(x1.xoscillator.ring1)"

# Period ripple of a three-sigma die, as shares of the mean period: the
# mirror rotation holds one value per converter period of four cycles, and
# the chopper adds one that alternates every cycle. The largest deviation
# is negative (-0.30 %), the largest positive one +0.24 %.
ROTATION = (-0.0024, 0.0006, 0.0018)
CHOPPER = 0.0006
RIPPLE = np.repeat(ROTATION, 4) + CHOPPER * np.tile([1.0, -1.0], 6)

# Output buffer: a delay, and edges rounded to 0.1 ns, a mild form of the
# error that the simulator's time points put on the output's sub-ns edges
BUFFER = 2e-9
OUTPUT_GRID = 0.1e-9

# Lock case
ENABLE = 2e-6
LOCK_START = 3.0e6
LOCK_FINAL = 4.0e6
LOCK_TAU = 10e-6
LOCK_END = 100e-6
CURRENT = 2e-6

# Step case, with the deck's timing of about 15 us, 50 us and 50 us
CLOCK_START = 0.5e-6
STEP_UP = 15e-6
STEP_DOWN = 65e-6
STEP_END = 115e-6
STEP_HIGH = 4.0e6
STEP_LOW = 3.84e6
FAST = (0.5, 2 * math.pi * 50e3)      # damping, natural frequency
SLOW = (0.8, 2 * math.pi * 40e3)
RINGING = 2 * math.pi * 85e3          # damped frequency of the 35 % case
PEAK = 0.35
START_TAU = 5e-6                      # start from near lock, when asked

# Start-up case
RAMP_START = 1e-6
RAMP_END = 2e-6
VREF_FINAL = 0.46
VREF_TAU = 5e-6
STARTUP_END = 100e-6


def second_order(x, damping, natural):
    """Remaining share of a unit step of an underdamped second-order loop."""
    x = np.maximum(x, 0.0)
    damped = natural * math.sqrt(1 - damping**2)
    ratio = damping / math.sqrt(1 - damping**2)
    return np.exp(-damping * natural * x) * (np.cos(damped * x) + ratio * np.sin(damped * x))


def ringing(overshoot, damped):
    """Damping and natural frequency of a loop with this overshoot and ringing."""
    log = -math.log(overshoot)
    damping = log / math.sqrt(math.pi**2 + log**2)
    return damping, damped / math.sqrt(1 - damping**2)


def clock_edges(frequency, start, stop, ripple=None, grid=1e-9):
    """Half-cycle edge times of a clock whose frequency follows frequency(t).

    Each cycle starts with a rising edge. With ripple, cycle k from start
    lasts 1 + ripple[k mod len(ripple)] times as long, both halves alike,
    so periods between falling edges carry the mean of two neighbours.
    """
    time = np.arange(start, stop, grid)
    phase = np.concatenate(([0.0], np.cumsum(frequency(time[:-1]) * grid)))
    longest = 1.0 if ripple is None else 1 + max(ripple)
    cycles = int(phase[-1] / longest) - 1
    shares = np.ones(cycles) if ripple is None else 1 + np.resize(ripple, cycles)
    bounds = np.concatenate(([0.0], np.cumsum(shares)))
    halves = np.column_stack((bounds[:-1], bounds[:-1] + shares / 2)).ravel()
    return np.interp(halves, phase, time)


def square(edges, grid=0.0):
    """Vertices of a square wave, high after the first edge, with 2 ns edges."""
    if grid:
        edges = np.round(edges / grid) * grid
    points = [(0.0, 0.0), (edges[0] - 2 * EDGE, 0.0)]
    for k, t in enumerate(edges):
        high = k % 2 == 0
        points += [(t - EDGE, 0.0 if high else SUPPLY), (t + EDGE, SUPPLY if high else 0.0)]
    return points


def clock(frequency, start, stop, ripple=None):
    """Vertices of a square clock whose frequency follows frequency(t)."""
    return square(clock_edges(frequency, start, stop, ripple))


def write(path, stop, columns):
    """Write columns of (name, vertices) sampled on the union of their vertices."""
    times = sorted({t for _, points in columns for t, _ in points if 0 <= t <= stop} | {stop})
    times = np.array(times)
    table = [times]
    for _, points in columns:
        t, v = zip(*points)
        table.append(np.interp(times, t, v))
    with open(path, "w") as out:
        out.write(" time " + " ".join(n for n, _ in columns) + "\n")
        for row in np.column_stack(table):
            out.write(" " + " ".join(f"{x:.9e}" for x in row) + "\n")


def lock_frequency(t):
    return LOCK_FINAL - (LOCK_FINAL - LOCK_START) * np.exp(-(t - ENABLE) / LOCK_TAU)


def lock_case(path, ring=True):
    """Lock from EN with the ripple on every cycle; OUT lags the ring node."""
    edges = clock_edges(lock_frequency, ENABLE, LOCK_END, RIPPLE)
    output = edges + BUFFER
    steady = [(0.0, SUPPLY), (LOCK_END, SUPPLY)]
    columns = [("v(out)", square(output[output < LOCK_END - 2 * EDGE], OUTPUT_GRID))]
    if ring:
        columns.append((RING, square(edges)))
    write(path, LOCK_END, columns + [
        ("v(en)", [(0.0, 0.0), (ENABLE - EDGE, 0.0), (ENABLE + EDGE, SUPPLY), (LOCK_END, SUPPLY)]),
        ("v(vdd)", steady),
        ("i(vvdd)", [(0.0, -CURRENT), (LOCK_END, -CURRENT)]),
    ])


def step_case(path, first, second, ripple=RIPPLE, up=STEP_UP, end=STEP_END, start_error=0.0):
    """A step at up and its return at STEP_DOWN on the ring node, to end.

    first and second are (damping, natural) of the two responses. With
    start_error, the clock starts that share below its level and rises to
    it with START_TAU, as a loop still settling from its start.
    """
    def frequency(t):
        start = STEP_HIGH * (1 - start_error * np.exp(-(t - CLOCK_START) / START_TAU))
        stepped = STEP_LOW + (STEP_HIGH - STEP_LOW) * second_order(t - up, *first)
        returned = STEP_HIGH - (STEP_HIGH - STEP_LOW) * second_order(t - STEP_DOWN, *second)
        return np.where(t < up, start, np.where(t < STEP_DOWN, stepped, returned))

    write(path, end, [
        (RING, clock(frequency, CLOCK_START, end, ripple)),
        ("v(mark)", [(0.0, 0.0), (up - EDGE, 0.0), (up + EDGE, SUPPLY),
                     (STEP_DOWN - EDGE, SUPPLY), (STEP_DOWN + EDGE, 0.0), (end, 0.0)]),
    ])


def startup_case(path):
    samples = np.arange(RAMP_END, STARTUP_END, 0.1e-6)
    level = VREF_FINAL * (1 - np.exp(-(samples - RAMP_END) / VREF_TAU))
    write(path, STARTUP_END, [
        ("v(vdd)", [(0.0, 0.0), (RAMP_START, 0.0), (RAMP_END, SUPPLY), (STARTUP_END, SUPPLY)]),
        ("v(vref)", [(0.0, 0.0)] + list(zip(samples, level))),
    ])


if __name__ == "__main__":
    folder = sys.argv[1]
    lock_case(os.path.join(folder, "lock.dat"))
    step_case(os.path.join(folder, "step_fast_first.dat"), FAST, SLOW)
    step_case(os.path.join(folder, "step_slow_first.dat"), SLOW, FAST)
    step_case(os.path.join(folder, "step_peak_first.dat"), ringing(PEAK, RINGING), FAST)
    step_case(os.path.join(folder, "step_peak_second.dat"), FAST, ringing(PEAK, RINGING))
    startup_case(os.path.join(folder, "startup.dat"))
