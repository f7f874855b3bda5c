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

# Lock case
ENABLE = 2e-6
LOCK_START = 3.0e6
LOCK_FINAL = 4.0e6
LOCK_TAU = 10e-6
LOCK_END = 100e-6
CURRENT = 2e-6

# Step case
STEP_UP = 20e-6
STEP_DOWN = 80e-6
STEP_END = 140e-6
STEP_HIGH = 4.0e6
STEP_LOW = 3.84e6
FAST = (0.5, 2 * math.pi * 50e3)      # damping, natural frequency
SLOW = (0.8, 2 * math.pi * 40e3)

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


def clock(frequency, start, stop, grid=1e-9):
    """Vertices of a square clock whose frequency follows frequency(t)."""
    time = np.arange(start, stop, grid)
    phase = np.concatenate(([0.0], np.cumsum(frequency(time[:-1]) * grid)))
    halves = np.arange(1, int(phase[-1] * 2))
    edges = np.interp(halves / 2, phase, time)
    points = [(0.0, 0.0), (start, 0.0)]
    for k, t in zip(halves, edges):
        high = k % 2 == 1
        points += [(t - EDGE, 0.0 if high else SUPPLY), (t + EDGE, SUPPLY if high else 0.0)]
    return points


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


def lock_case(path):
    def frequency(t):
        return LOCK_FINAL - (LOCK_FINAL - LOCK_START) * np.exp(-(t - ENABLE) / LOCK_TAU)

    steady = [(0.0, SUPPLY), (LOCK_END, SUPPLY)]
    write(path, LOCK_END, [
        ("v(out)", clock(frequency, ENABLE, LOCK_END)),
        ("v(en)", [(0.0, 0.0), (ENABLE - EDGE, 0.0), (ENABLE + EDGE, SUPPLY), (LOCK_END, SUPPLY)]),
        ("v(vdd)", steady),
        ("i(vvdd)", [(0.0, -CURRENT), (LOCK_END, -CURRENT)]),
    ])


def step_case(path, first, second):
    def frequency(t):
        up = STEP_LOW + (STEP_HIGH - STEP_LOW) * second_order(t - STEP_UP, *first)
        down = STEP_HIGH - (STEP_HIGH - STEP_LOW) * second_order(t - STEP_DOWN, *second)
        return np.where(t < STEP_UP, STEP_HIGH, np.where(t < STEP_DOWN, up, down))

    write(path, STEP_END, [
        ("v(x1.xoscillator.ring1)", clock(frequency, 0.5e-6, STEP_END)),
        ("v(mark)", [(0.0, 0.0), (STEP_UP - EDGE, 0.0), (STEP_UP + EDGE, SUPPLY),
                     (STEP_DOWN - EDGE, SUPPLY), (STEP_DOWN + EDGE, 0.0), (STEP_END, 0.0)]),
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
    startup_case(os.path.join(folder, "startup.dat"))
