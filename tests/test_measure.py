# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the loop bench measurements
# ----------------------------------------------------------------------------
import math
import os
import shutil
import sys

import numpy as np
import pytest

from taflo import measure, post, waveform

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
sys.path.insert(0, CASES)
import make_cases as cases  # noqa: E402


def run(bench, folder):
    return post.BENCHES[bench](str(folder))


def settle_of(damping, natural, band=0.01):
    """Last time the analytic second-order step leaves the band."""
    x = np.arange(0, 200e-6, 1e-9)
    outside = np.abs(cases.second_order(x, damping, natural)) > band
    return x[np.flatnonzero(outside)[-1]]


def overshoot_of(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


# Primitives

def test_crossings_rise_and_fall_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_window_frequency_counts_whole_cycles():
    edges = np.arange(0, 41) * 250e-9
    starts, ends, values = measure.window_frequency(edges, 4)
    assert len(values) == 10
    assert values == pytest.approx(4e6)
    assert ends - starts == pytest.approx(1e-6)


def test_mean_power_sign():
    time = np.linspace(0, 1e-6, 11)
    supply = np.full(11, 1.8)
    delivering = np.full(11, -2e-6)
    assert measure.mean_power(time, supply, delivering, 0, 1e-6) == pytest.approx(3.6e-6)
    assert measure.mean_power(time, supply, -delivering, 0, 1e-6) == pytest.approx(-3.6e-6)


def test_settle_fails_when_last_window_is_outside():
    starts = np.arange(5.0)
    values = np.array([0.0, 1.0, 1.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.settle_time(starts, starts + 1, values, 1.0, 0.1, 0.0)


def test_step_overshoot_follows_direction():
    ends = np.arange(1.0, 7.0)
    falling = np.array([4.0, 3.7, 3.9, 3.85, 3.84, 3.84])
    assert measure.overshoot(ends, falling, 0.5, 4.0, 3.84) == pytest.approx(100 * 0.14 / 0.16)
    rising = 7.84 - falling
    assert measure.overshoot(ends, rising, 0.5, 3.84, 4.0) == pytest.approx(100 * 0.14 / 0.16)
    assert measure.overshoot(ends, falling, 0.5, 3.84, 4.0) == 0.0


def test_smooth_averages_and_stamps_the_middle():
    starts = np.arange(6.0)
    middles, spans, values = measure.smooth(starts, starts + 1, np.array([1.0, 3, 5, 7, 9, 11]), 4)
    assert values == pytest.approx([4.0, 6.0, 8.0])
    assert middles == pytest.approx([2.0, 3.0, 4.0])
    assert spans == pytest.approx([4.0, 5.0, 6.0])


# Whole benches on synthetic tables

def test_lock_known_answer(tmp_path):
    cases.lock_case(tmp_path / "lock.dat")
    figures = run("lock", tmp_path)
    assert figures["f_mhz"] == pytest.approx(4.0, rel=2e-4)
    expected = cases.LOCK_TAU * math.log((cases.LOCK_FINAL - cases.LOCK_START) / (0.01 * cases.LOCK_FINAL))
    assert figures["lock_us"] == pytest.approx(expected * 1e6, abs=1.0)
    assert figures["p_uw"] == pytest.approx(3.6, rel=1e-3)


@pytest.mark.parametrize("name, first, second", [
    ("step_fast_first.dat", cases.FAST, cases.SLOW),
    ("step_slow_first.dat", cases.SLOW, cases.FAST),
])
def test_step_takes_the_worse_direction(tmp_path, name, first, second):
    cases.step_case(tmp_path / "step.dat", first, second)
    figures = run("step", tmp_path)
    worst_overshoot = max(overshoot_of(first[0]), overshoot_of(second[0]))
    worst_settle = max(settle_of(*first), settle_of(*second))
    assert figures["overshoot_pct"] == pytest.approx(worst_overshoot, abs=1.0)
    assert figures["settle_us"] == pytest.approx(worst_settle * 1e6, abs=1.5)
    assert figures["step_khz"] == pytest.approx((cases.STEP_LOW - cases.STEP_HIGH) / 1e3, rel=1e-3)


def test_startup_known_answer(tmp_path):
    cases.startup_case(tmp_path / "startup.dat")
    figures = run("startup", tmp_path)
    assert figures["ready_us"] == pytest.approx(cases.VREF_TAU * math.log(20) * 1e6, abs=0.2)
    assert figures["vref_v"] == pytest.approx(cases.VREF_FINAL, rel=1e-3)


# Bad inputs

@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_time.dat", "backwards.dat"])
def test_bad_tables_fail(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "lock.dat")
    with pytest.raises(waveform.WaveformError):
        run("lock", tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        run("lock", tmp_path)


def test_clock_without_edges_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "flat_clock.dat"), tmp_path / "lock.dat")
    with pytest.raises(measure.MeasureError):
        run("lock", tmp_path)


def test_missing_vector_fails(tmp_path):
    cases.startup_case(tmp_path / "lock.dat")
    with pytest.raises(waveform.WaveformError):
        run("lock", tmp_path)


def test_command_line_exit_status(tmp_path, capsys):
    assert post.main(["post", "lock", str(tmp_path)]) == 1
    cases.lock_case(tmp_path / "lock.dat")
    assert post.main(["post", "lock", str(tmp_path)]) == 0
    assert "f_mhz = 3.99" in capsys.readouterr().out
