# ==============================================================================
# test_convergence.py    Startup figures compared across solver settings
# ==============================================================================

import numpy as np
import pytest

from amaxon.measure import MeasureError
from amaxon.measure.convergence import (LIMIT, compare, period, read_run,
                                        spike_widths, stage_gaps, supply)

HIGH      = 3.3
LEVEL     = 1.65
RAMP_END  = 100e-6
EDGE      = 10e-9      # s, half the rise time of a stand-in spike
GAP       = 30e-6
WIDTH     = 48e-6
CURRENT   = 1.2e-6


def ring(gaps=(GAP,) * 6, widths=(WIDTH,) * 6, rotations=14, start=1.5e-3,
         current=CURRENT):
    """Time, six OUT waves and a supply current of an even ring.

    Each spike is a trapezoid whose edges cross LEVEL exactly at the
    given times, so that interpolated edges come back unchanged.
    """
    rises = [[] for _ in gaps]
    t = start
    for _ in range(rotations):
        for neuron, gap in enumerate(gaps):
            rises[neuron].append(t)
            t += gap
    knots = {0.0, t + 2 * WIDTH}
    for neuron, times in enumerate(rises):
        for rise in times:
            fall = rise + widths[neuron]
            knots |= {rise - EDGE, rise + EDGE, fall - EDGE, fall + EDGE}
    time = np.array(sorted(knots))
    outputs = []
    for neuron, times in enumerate(rises):
        wave = np.zeros_like(time)
        for rise in times:
            fall = rise + widths[neuron]
            wave += np.interp(time, [rise - EDGE, rise + EDGE, fall - EDGE,
                                     fall + EDGE], [0, HIGH, HIGH, 0],
                              left=0, right=0)
        outputs.append(wave)
    return time, outputs, np.full_like(time, current)


def run_of(**changes):
    time, outputs, current = ring(**changes)
    return read_run(time, outputs, current, RAMP_END, LEVEL)


# ------------------------------------------------------------------------------
# Figures against hand values
# ------------------------------------------------------------------------------

def test_even_ring_figures_by_hand():
    run = run_of()
    count = len(run.edges) - 1
    assert period(run, count) == pytest.approx(6 * GAP, rel=1e-9)
    assert stage_gaps(run, count) == pytest.approx([GAP] * 6, rel=1e-9)
    assert spike_widths(run, count) == pytest.approx([WIDTH] * 6, rel=1e-9)
    assert supply(run, count) == pytest.approx(CURRENT, rel=1e-9)


def test_settle_counts_whole_periods_from_the_ramp_end():
    # The window opens at the first edge, 1.4 ms after the ramp's end
    run = run_of()
    assert run.settle == int((1.5e-3 - RAMP_END) // (6 * GAP))


def test_slow_stage_shows_in_its_own_gap():
    gaps = (GAP, GAP, 1.2 * GAP, GAP, GAP, GAP)
    run = run_of(gaps=gaps)
    found = stage_gaps(run, len(run.edges) - 1)
    assert found == pytest.approx(gaps, rel=1e-9)


def test_rows_start_at_neuron_one():
    run = run_of()
    assert np.all(np.diff(run.edges, axis=1) > 0)
    assert run.edges[0, 0] == pytest.approx(1.5e-3, abs=1e-12)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_identical_runs_pass():
    verdict = compare(run_of(), run_of())
    assert verdict.passed
    assert max(verdict.moves.values()) == 0


@pytest.mark.parametrize("scale, passed", [(1 + 0.8 * LIMIT, True),
                                           (1 + 1.2 * LIMIT, False)])
def test_period_move_near_the_limit_in_both_orders(scale, passed):
    slow = run_of(gaps=(GAP * scale,) * 6)
    for first, second in ((run_of(), slow), (slow, run_of())):
        verdict = compare(first, second)
        assert verdict.passed is passed
        assert verdict.moves["period"] == pytest.approx(
            abs(scale - 1) / (scale if first is slow else 1), rel=1e-6)


@pytest.mark.parametrize("scale, passed", [(1 + 0.8 * LIMIT, True),
                                           (1 + 1.2 * LIMIT, False)])
def test_one_stage_gap_near_the_limit(scale, passed):
    # The stage after a slow one is shortened, so the period holds
    gaps = (GAP, GAP * scale, GAP * (2 - scale), GAP, GAP, GAP)
    verdict = compare(run_of(), run_of(gaps=gaps))
    assert verdict.passed is passed
    assert verdict.moves["period"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale, passed", [(1 + 0.8 * LIMIT, True),
                                           (1 + 1.2 * LIMIT, False)])
def test_one_spike_width_near_the_limit(scale, passed):
    widths = (WIDTH,) * 5 + (WIDTH * scale,)
    for first, second in ((run_of(), run_of(widths=widths)),
                          (run_of(widths=widths), run_of())):
        assert compare(first, second).passed is passed


@pytest.mark.parametrize("scale, passed", [(1 + 0.8 * LIMIT, True),
                                           (1 + 1.2 * LIMIT, False)])
def test_supply_near_the_limit(scale, passed):
    verdict = compare(run_of(), run_of(current=CURRENT * scale))
    assert verdict.passed is passed
    assert verdict.moves["supply"] == pytest.approx(scale - 1, rel=1e-6)


def test_settle_one_rotation_apart_fails():
    later = run_of(start=1.5e-3 + 6 * GAP)
    verdict = compare(run_of(), later)
    assert verdict.settle[1] == verdict.settle[0] + 1
    assert not verdict.passed


def test_compares_the_rotations_both_runs_hold():
    # Fourteen OUT1 edges bound thirteen whole rotations
    for first, second in ((14, 20), (20, 14)):
        verdict = compare(run_of(rotations=first), run_of(rotations=second))
        assert verdict.count == 13


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

def test_ring_without_a_window_gives_no_run():
    assert run_of(rotations=9) is None
    with pytest.raises(MeasureError, match="no single-pulse window"):
        compare(run_of(), None)


def test_wave_that_is_not_finite_is_refused():
    time, outputs, current = ring()
    outputs[2][100] = np.nan
    with pytest.raises(MeasureError):
        read_run(time, outputs, current, RAMP_END, LEVEL)


def test_waves_of_unequal_length_are_refused():
    time, outputs, current = ring()
    with pytest.raises(MeasureError):
        read_run(time, outputs, current[:-1], RAMP_END, LEVEL)


def test_limit_that_is_not_a_number_is_refused():
    with pytest.raises(MeasureError):
        compare(run_of(), run_of(), limit="half a percent")
