# ==============================================================================
# test_bias.py    Tests of the bias-network measurements
# ==============================================================================

import numpy as np
import pytest

from amaxon.measure import MeasureError
from amaxon.measure.bias import least_headroom, settled_window, value_at_fall

PERIOD  = 180e-6    # s, one rotation
RIPPLE  = 0.05      # V, half the peak to peak of the synthetic train
LEVEL   = 0.45      # V, settled mean
STEP    = 0.5e-6


# ------------------------------------------------------------------------------
# Synthetic pulse-train responses
# ------------------------------------------------------------------------------

def train(periods=30, drift=0.0):
    """A settled sine about LEVEL, plus drift in V per period."""
    time = np.arange(0.0, periods * PERIOD + STEP / 2, STEP)
    wave = LEVEL + RIPPLE * np.sin(2 * np.pi * time / PERIOD) \
        + drift * time / PERIOD
    return time, wave


# ------------------------------------------------------------------------------
# Settled window
# ------------------------------------------------------------------------------

def test_settled_mean_and_ripple_match_the_sine():
    mean, ripple = settled_window(*train(), PERIOD, 3, 1e-3)
    assert mean == pytest.approx(LEVEL, abs=1e-6)
    assert ripple == pytest.approx(2 * RIPPLE, rel=1e-3)


def test_drift_just_inside_the_limit_settles():
    # the means of two windows of 3 periods lie 3 periods of drift apart
    mean, _ = settled_window(*train(drift=0.99e-3 / 3), PERIOD, 3, 1e-3)
    assert mean > LEVEL


def test_drift_just_past_the_limit_is_not_settled():
    with pytest.raises(MeasureError, match="not settled"):
        settled_window(*train(drift=1.01e-3 / 3), PERIOD, 3, 1e-3)


def test_falling_drift_past_the_limit_is_not_settled():
    with pytest.raises(MeasureError, match="not settled"):
        settled_window(*train(drift=-1.01e-3 / 3), PERIOD, 3, 1e-3)


def test_run_shorter_than_two_windows_fails():
    with pytest.raises(MeasureError, match="shorter"):
        settled_window(*train(periods=5), PERIOD, 3, 1e-3)


@pytest.mark.parametrize("count", [0, 2.5, -1])
def test_count_must_be_whole_and_positive(count):
    with pytest.raises(MeasureError):
        settled_window(*train(), PERIOD, count, 1e-3)


def test_not_finite_sample_fails():
    time, wave = train()
    wave[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        settled_window(time, wave, PERIOD, 3, 1e-3)


def test_unequal_lengths_fail():
    time, wave = train()
    with pytest.raises(MeasureError, match="equal length"):
        settled_window(time, wave[:-1], PERIOD, 3, 1e-3)


def test_time_that_does_not_rise_fails():
    time, wave = train()
    time[200] = time[199]
    with pytest.raises(MeasureError, match="rise"):
        settled_window(time, wave, PERIOD, 3, 1e-3)


def test_garbled_period_fails():
    with pytest.raises(MeasureError, match="period"):
        settled_window(*train(), "rotation", 3, 1e-3)


# ------------------------------------------------------------------------------
# Value at a falling crossing
# ------------------------------------------------------------------------------

def rails():
    sweep = np.linspace(0.0, 1.0, 101)
    seed = 1.05 - 0.5 * sweep           # seed rail falls 0.5 V per V
    rest = 0.93 - 0.4 * sweep
    return sweep, seed, rest


def test_value_at_fall_interpolates_the_other_wave():
    sweep, seed, rest = rails()
    # seed = 0.80 at sweep 0.5, where rest = 0.73
    assert value_at_fall(sweep, seed, 0.80, rest) == pytest.approx(0.73, abs=1e-9)


def test_value_at_fall_takes_either_sweep_order():
    sweep, seed, rest = rails()
    forward = value_at_fall(sweep, seed, 0.8123, rest)
    backward = value_at_fall(sweep[::-1], seed[::-1], 0.8123, rest[::-1])
    assert forward == pytest.approx(backward)


def test_level_just_below_the_sweep_end_is_found():
    sweep, seed, rest = rails()
    assert value_at_fall(sweep, seed, 0.5501, rest) == pytest.approx(0.53008, abs=1e-6)


def test_level_just_past_the_sweep_end_fails():
    sweep, seed, rest = rails()
    with pytest.raises(MeasureError, match="never falls"):
        value_at_fall(sweep, seed, 0.5499, rest)


def test_wave_below_the_level_at_the_start_fails():
    sweep, seed, rest = rails()
    with pytest.raises(MeasureError, match="already below"):
        value_at_fall(sweep, seed, 1.06, rest)


def test_rising_wave_is_not_a_fall():
    sweep, seed, rest = rails()
    with pytest.raises(MeasureError):
        value_at_fall(sweep, seed[::-1], 0.8, rest)


def test_missing_level_fails():
    sweep, seed, rest = rails()
    with pytest.raises(MeasureError, match="level"):
        value_at_fall(sweep, seed, None, rest)


# ------------------------------------------------------------------------------
# Least headroom
# ------------------------------------------------------------------------------

def test_least_headroom_in_both_orders():
    assert least_headroom({"NS": 0.55, "NF": 0.31}) == ("NF", 0.31)
    assert least_headroom({"NF": 0.31, "NS": 0.55}) == ("NF", 0.31)


def test_least_headroom_counts_magnitude():
    assert least_headroom({"PF": -0.42, "NS": 0.5}) == ("PF", 0.42)
    assert least_headroom({"PF": -0.12, "NS": 0.5}) == ("PF", 0.12)


def test_least_headroom_without_devices_fails():
    with pytest.raises(MeasureError, match="no device"):
        least_headroom({})


@pytest.mark.parametrize("value", ["high", float("nan"), None])
def test_least_headroom_with_a_garbled_voltage_fails(value):
    with pytest.raises(MeasureError, match="NS"):
        least_headroom({"NF": 0.3, "NS": value})
