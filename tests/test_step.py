# ----------------------------------------------------------------------------
# test_step.py  Settling looks of the step bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from taflo import post, step

EDGE = 50e-6
BEFORE = 4.0e6
AFTER = 4.16e6
TAU = 5e-6


def edges_of(frequency, stop, dt=1e-9):
    """Rising edges of a clock that follows a frequency against time."""
    time = np.arange(0, stop, dt)
    phase = np.cumsum(frequency(time)) * dt
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


def stepped(time):
    rise = (AFTER - BEFORE) * (1 - np.exp(-np.clip(time - EDGE, 0, None) / TAU))
    return BEFORE + np.where(time > EDGE, rise, 0.0)


def test_flat_clock_is_quiet():
    stamps, _, values = post.modulation_means(edges_of(lambda t: np.full_like(t, BEFORE), 40e-6))
    assert step.quiet(stamps, values, 40e-6, step.SMALLEST_BAND)


def test_creeping_clock_is_not_quiet():
    # 0.05 % over the quiet span, against 0.3 of a 0.025 % band
    creep = lambda t: BEFORE * (1 + 0.0005 * t / step.QUIET)
    stamps, _, values = post.modulation_means(edges_of(creep, 40e-6))
    assert not step.quiet(stamps, values, 40e-6, step.SMALLEST_BAND)


@pytest.mark.parametrize("now, done", [(60e-6, False), (75e-6, False), (90e-6, True)])
def test_edge_span_ends_after_settling_and_level(now, done):
    # Settling to 1 % of the step takes ln(100) time constants, 23 us
    stamps, ends, values = post.modulation_means(edges_of(stepped, now))
    assert step.edge_done(stamps, ends, values, EDGE, BEFORE, now) == done


def test_held_deck_leaves_out_control():
    from taflo.corner import without_control
    text = "title\nr1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.option klu\n.end\n"
    assert without_control(text) == "title\nr1 a 0 1k\n.option klu\n.end\n"
