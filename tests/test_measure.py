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

PEAK = cases.ringing(cases.PEAK, cases.RINGING)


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


def test_running_frequency_steps_by_stride():
    # Periods of 1 s for 12 cycles, then 2 s
    edges = np.concatenate((np.arange(13.0), 12 + 2 * np.arange(1.0, 13)))
    starts, ends, values = measure.running_frequency(edges, 12, 4)
    assert starts == pytest.approx([0, 4, 8, 12])
    assert ends == pytest.approx([12, 20, 28, 36])
    assert values == pytest.approx([1.0, 12 / 16, 12 / 20, 0.5])


def test_pattern_shares_follow_the_window_index():
    # Phase of window i is i mod 3, also when the span starts at window 4
    shares = np.array([0.02, -0.03, 0.01])
    values = 5.0 * (1 + shares[np.arange(12) % 3])
    found = measure.pattern_shares(values, 4, 6, 3)
    assert found == pytest.approx(shares, abs=1e-12)
    assert measure.remove_pattern(values, found) == pytest.approx(5.0)


@pytest.mark.parametrize("first, count", [(0, 5), (-1, 6), (8, 6), (0, 0)])
def test_pattern_shares_need_whole_patterns(first, count):
    with pytest.raises(measure.MeasureError):
        measure.pattern_shares(np.ones(12), first, count, 3)


def test_peak_deviation_takes_either_sign():
    for periods in ([1.0, 1.0, 0.9, 1.05, 1.05], [1.0, 1.0, 1.1, 0.95, 0.95]):
        edges = np.concatenate(([0.0], np.cumsum(periods)))
        assert measure.peak_deviation(edges, 5) == pytest.approx(10.0)
        assert measure.peak_deviation(edges, 2) == pytest.approx(0.0)
        with pytest.raises(measure.MeasureError):
            measure.peak_deviation(edges, 6)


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


# Whole benches on synthetic tables

def test_lock_known_answer(tmp_path):
    cases.lock_case(tmp_path / "lock.dat")
    figures = run("lock", tmp_path)

    # Final frequency: the analytic mean over the last 36 cycles, within
    # what the output's edge grid moves two edges 9 us apart
    span = post.MODULATION * post.FINAL / cases.LOCK_FINAL
    end = cases.LOCK_END - 1 / cases.LOCK_FINAL
    decay = np.exp(-(end - span - cases.ENABLE) / cases.LOCK_TAU) - np.exp(-(end - cases.ENABLE) / cases.LOCK_TAU)
    final = cases.LOCK_FINAL - (cases.LOCK_FINAL - cases.LOCK_START) * cases.LOCK_TAU / span * decay
    assert figures["f_mhz"] == pytest.approx(final / 1e6, rel=cases.OUTPUT_GRID / span + 1e-6)

    # Lock time: the first mean inside the band is at most one converter period late
    expected = cases.LOCK_TAU * math.log((cases.LOCK_FINAL - cases.LOCK_START) / (0.01 * cases.LOCK_FINAL)) * 1e6
    assert expected - 0.1 <= figures["lock_us"] <= expected + 1.05

    assert figures["p_uw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["ripple_pct"] == pytest.approx(100 * np.abs(cases.RIPPLE).max(), abs=0.002)


def test_lock_needs_the_ring_node(tmp_path):
    cases.lock_case(tmp_path / "lock.dat", ring=False)
    with pytest.raises(waveform.WaveformError, match="ring1"):
        run("lock", tmp_path)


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


@pytest.mark.parametrize("name, first, second", [
    ("step_peak_first.dat", PEAK, cases.FAST),
    ("step_peak_second.dat", cases.FAST, PEAK),
])
def test_step_reads_ringing_at_full_height(tmp_path, name, first, second):
    # A 35 % overshoot ringing at 85 kHz under the die's ripple pattern
    cases.step_case(tmp_path / "step.dat", first, second)
    figures = run("step", tmp_path)

    # One converter period passes the peak at sin(x)/x to 1 of its height
    x = cases.RINGING * post.CYCLES / cases.STEP_LOW
    assert 100 * cases.PEAK * math.sin(x) / x <= figures["overshoot_pct"] <= 100 * cases.PEAK
    assert figures["settle_us"] == pytest.approx(max(settle_of(*PEAK), settle_of(*cases.FAST)) * 1e6, abs=1.5)
    assert figures["step_khz"] == pytest.approx((cases.STEP_LOW - cases.STEP_HIGH) / 1e3, rel=1e-3)


def test_step_needs_two_modulation_cycles_before_the_step(tmp_path):
    cases.step_case(tmp_path / "step.dat", cases.FAST, cases.SLOW, up=5e-6)
    with pytest.raises(measure.MeasureError, match="before the step"):
        run("step", tmp_path)


@pytest.mark.parametrize("start_error, settled", [(0.001, True), (0.01, False)])
def test_step_needs_a_settled_level_before_the_step(tmp_path, start_error, settled):
    # The clock starts low and rises with a 5 us time constant: 1 % leaves
    # the level before the step about three bands low, 0.1 % a third of one
    cases.step_case(tmp_path / "step.dat", cases.FAST, cases.SLOW, start_error=start_error)
    if settled:
        assert run("step", tmp_path)["overshoot_pct"] == pytest.approx(overshoot_of(cases.FAST[0]), abs=1.0)
    else:
        with pytest.raises(measure.MeasureError, match="had not settled"):
            run("step", tmp_path)


def test_step_needs_two_modulation_cycles_after_the_return(tmp_path):
    cases.step_case(tmp_path / "step.dat", cases.FAST, cases.SLOW, end=cases.STEP_DOWN + 5e-6)
    with pytest.raises(measure.MeasureError, match="after the return"):
        run("step", tmp_path)


def test_startup_known_answer(tmp_path):
    cases.startup_case(tmp_path / "startup.dat")
    figures = run("startup", tmp_path)
    assert figures["ready_us"] == pytest.approx(cases.VREF_TAU * math.log(20) * 1e6, abs=0.2)
    assert figures["vref_v"] == pytest.approx(cases.VREF_FINAL, rel=1e-3)


# Bad inputs

@pytest.mark.parametrize("name, reason", [
    ("garbled.dat", "not a number"),
    ("short_row.dat", "rows do not match"),
    ("no_time.dat", "does not start with time"),
    ("backwards.dat", "time goes backwards"),
])
def test_bad_tables_fail(tmp_path, name, reason):
    shutil.copy(os.path.join(CASES, name), tmp_path / "lock.dat")
    with pytest.raises(waveform.WaveformError, match=reason):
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
    output = capsys.readouterr().out
    assert "f_mhz = 3.99" in output
    assert "ripple_pct = 0.30" in output
