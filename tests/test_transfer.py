# ==============================================================================
# test_transfer.py    Tests of the transfer-curve measurement
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from amaxon.measure import MeasureError
from amaxon.measure.transfer import (bisection_steps, find_regions,
                                     ramp_slope, ratio, read_sweep,
                                     rising_crossing, self_firing_point,
                                     shortest_firing_delay)

CASES     = Path(__file__).parent / "cases" / "transfer"

MIDPOINT  = 0.9     # V, switching point of the synthetic curves
SWING     = 0.9     # V, half the output swing
SHARPNESS = 40.0    # 1/V, peak slope SWING * SHARPNESS = 36
STEP      = 1e-4    # V


# ------------------------------------------------------------------------------
# Synthetic curves
# ------------------------------------------------------------------------------

def tanh_curve(amplitude=SWING, sharpness=SHARPNESS, start=0.0, stop=1.8,
               step=STEP):
    vin = np.linspace(start, stop, round((stop - start) / step) + 1)
    return vin, MIDPOINT + amplitude * np.tanh(sharpness * (vin - MIDPOINT))


def edge_offset(amplitude=SWING, sharpness=SHARPNESS, level=1.0):
    # slope a*b/cosh(u)^2 equals level where cosh(u) = sqrt(a*b/level)
    return math.acosh(math.sqrt(amplitude * sharpness / level)) / sharpness


# ------------------------------------------------------------------------------
# Regions
# ------------------------------------------------------------------------------

def test_tanh_width_closed_form():
    result = find_regions(*tanh_curve())
    offset = edge_offset()

    assert result.gain_width_mv == pytest.approx(2e3 * offset, rel=5e-3)
    assert result.gain[0] == pytest.approx(MIDPOINT - offset, abs=STEP)
    assert result.gain[1] == pytest.approx(MIDPOINT + offset, abs=STEP)
    assert result.attenuation == (0.0, result.gain[0])
    assert result.saturation == (result.gain[1], 1.8)


def test_slope_matches_hand_calculation():
    result = find_regions(*tanh_curve())

    # a*b = 0.9 V * 40/V
    assert result.gain_at(MIDPOINT) == pytest.approx(36.0, rel=1e-3)
    assert result.peak_slope == pytest.approx(36.0, rel=1e-3)
    assert result.peak_vin == pytest.approx(MIDPOINT, abs=STEP)


def test_gain_at_outside_sweep_raises():
    result = find_regions(*tanh_curve())

    with pytest.raises(MeasureError):
        result.gain_at(1.9)
    with pytest.raises(MeasureError):
        result.gain_at(float("nan"))


def test_peak_slope_just_above_one_found():
    sharpness = 10.0
    amplitude = 1.02 / sharpness
    result = find_regions(*tanh_curve(amplitude, sharpness, 0.5, 1.3))

    assert result.peak_slope == pytest.approx(1.02, rel=1e-4)
    assert result.gain_width_mv == pytest.approx(
        2e3 * edge_offset(amplitude, sharpness), rel=5e-3)


def test_peak_slope_just_below_one_raises():
    sharpness = 10.0
    with pytest.raises(MeasureError, match="never exceeds 1"):
        find_regions(*tanh_curve(0.98 / sharpness, sharpness, 0.5, 1.3))


@pytest.mark.parametrize("margin, located", [(2, True), (-2, False)])
def test_low_edge_near_sweep_start(margin, located):
    edge = MIDPOINT - edge_offset()
    curve = tanh_curve(start=edge - margin * STEP, stop=1.8)

    if located:
        assert find_regions(*curve).gain[0] == pytest.approx(edge, abs=STEP)
    else:
        with pytest.raises(MeasureError, match="sweep start"):
            find_regions(*curve)


@pytest.mark.parametrize("margin, located", [(2, True), (-2, False)])
def test_high_edge_near_sweep_end(margin, located):
    edge = MIDPOINT + edge_offset()
    curve = tanh_curve(start=0.0, stop=edge + margin * STEP)

    if located:
        assert find_regions(*curve).gain[1] == pytest.approx(edge, abs=STEP)
    else:
        with pytest.raises(MeasureError, match="sweep end"):
            find_regions(*curve)


def test_descending_sweep_gives_same_result():
    vin, vout = tanh_curve()
    assert find_regions(vin[::-1], vout[::-1]) == find_regions(vin, vout)


def test_non_uniform_steps():
    coarse_low = np.arange(0.0, 0.8, 1e-3)
    fine = np.arange(0.8, 1.0, 5e-5)
    coarse_high = np.arange(1.0, 1.8 + 1e-9, 1e-3)
    vin = np.concatenate([coarse_low, fine, coarse_high])
    vout = MIDPOINT + SWING * np.tanh(SHARPNESS * (vin - MIDPOINT))

    result = find_regions(vin, vout)
    assert result.gain_width_mv == pytest.approx(2e3 * edge_offset(), rel=5e-3)


@pytest.mark.parametrize("heights", [(4.0, 8.0), (8.0, 4.0)])
def test_two_humps_pick_steepest(heights):
    centres = (0.6, 1.2)
    vin = np.arange(0.0, 1.8 + 1e-9, STEP)
    vout = 0.2 * vin
    for height, centre in zip(heights, centres):
        vout = vout + height / SHARPNESS * np.tanh(SHARPNESS * (vin - centre))
    steep = centres[heights.index(max(heights))]
    shallow = centres[heights.index(min(heights))]

    result = find_regions(vin, vout)
    assert result.gain[0] < steep < result.gain[1]
    assert not result.gain[0] < shallow < result.gain[1]
    assert result.peak_vin == pytest.approx(steep, abs=STEP)
    assert result.peak_slope == pytest.approx(8.2, rel=1e-3)


def test_duplicate_vin_raises():
    vin, vout = tanh_curve()
    vin = np.insert(vin, 100, vin[100])
    vout = np.insert(vout, 100, vout[100])
    with pytest.raises(MeasureError, match="more than once"):
        find_regions(vin, vout)


@pytest.mark.parametrize("vin, vout", [
    ([0.0, 0.1], [0.0, 0.5]),
    ([0.0, 0.1, 0.2], [0.0, 0.5]),
    ([0.0, 0.1, 0.2], [0.0, float("nan"), 0.5]),
])
def test_bad_arrays_raise(vin, vout):
    with pytest.raises(MeasureError):
        find_regions(vin, vout)


# ------------------------------------------------------------------------------
# Self-firing point
# ------------------------------------------------------------------------------

def test_self_firing_point_closed_form():
    result = find_regions(*tanh_curve())
    expected = MIDPOINT - edge_offset(level=3.0)
    assert self_firing_point(result, 3.0) == pytest.approx(expected, abs=STEP)


def test_self_firing_bound_near_peak():
    result = find_regions(*tanh_curve())

    assert self_firing_point(result, 35.9) == pytest.approx(MIDPOINT, abs=0.01)
    with pytest.raises(MeasureError, match="below the self-firing bound"):
        self_firing_point(result, 36.1)


def test_self_firing_bound_not_above_one_raises():
    with pytest.raises(MeasureError):
        self_firing_point(find_regions(*tanh_curve()), 1.0)


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_read_one_vector():
    vin, vout = read_sweep(CASES / "sweep_spk.txt")
    assert vin.size == 61
    assert (vin[0], vin[-1]) == pytest.approx((0.6, 1.2))

    result = find_regions(vin, vout)
    assert result.gain_width_mv == pytest.approx(
        2e3 * edge_offset(SWING, 10.0), rel=5e-3)


def test_read_two_vectors_takes_first_as_vin():
    vin, vout = read_sweep(CASES / "sweep_mem_spk.txt")
    assert vin.tolist() == [0.0, 0.095, 0.19, 0.285]
    assert vout.tolist() == [1.8, 1.7, 1.2, 0.2]


@pytest.mark.parametrize("name", [
    "absent.txt",
    "empty.txt",
    "garbled.txt",
    "nan.txt",
    "short_line.txt",
    "too_few.txt",
    "scale_mismatch.txt",
    "single_scale.txt",
    "vecnames.txt",
])
def test_bad_sweep_file_raises(name):
    with pytest.raises(MeasureError):
        read_sweep(CASES / name)


# ------------------------------------------------------------------------------
# Readiness search
# ------------------------------------------------------------------------------

THRESHOLD = 2.37e-6    # s


class StubNeuron:
    def __init__(self, threshold=THRESHOLD, undecided_at=None):
        self.threshold = threshold
        self.undecided_at = undecided_at
        self.calls = 0

    def __call__(self, delay):
        self.calls += 1
        if self.undecided_at == self.calls:
            return None
        return delay >= self.threshold


def test_bisection_finds_threshold():
    neuron = StubNeuron()
    delay = shortest_firing_delay(neuron, 0.0, 10e-6, 30)

    assert THRESHOLD <= delay <= THRESHOLD + 10e-6 / 2**30
    assert neuron.calls == 32


@pytest.mark.parametrize("low, high", [
    (0.0, 1e-6),
    (3e-6, 10e-6),
    (10e-6, 0.0),
])
def test_wrong_bracket_raises(low, high):
    with pytest.raises(MeasureError):
        shortest_firing_delay(StubNeuron(), low, high, 10)


@pytest.mark.parametrize("undecided_at", [1, 2, 5])
def test_undecided_run_raises(undecided_at):
    with pytest.raises(MeasureError, match="undecided"):
        shortest_firing_delay(StubNeuron(undecided_at=undecided_at), 0.0, 10e-6, 10)


def test_non_boolean_verdict_raises():
    with pytest.raises(MeasureError):
        shortest_firing_delay(lambda delay: "spike", 0.0, 10e-6, 10)


def test_bisection_steps_reach_resolution():
    neuron = StubNeuron()
    steps = bisection_steps(10e-6, 0.1e-6)
    delay = shortest_firing_delay(neuron, 0.0, 10e-6, steps)

    assert THRESHOLD <= delay <= THRESHOLD + 0.1e-6


# ------------------------------------------------------------------------------
# Firing point
# ------------------------------------------------------------------------------

def test_rising_crossing_hand_interpolation():
    # 0.5 V lies 3/4 of the way from 0.2 V to 0.6 V
    vin = [0.0, 0.1, 0.2, 0.3]
    vout = [0.1, 0.2, 0.6, 0.9]
    assert rising_crossing(vin, vout, 0.5) == pytest.approx(0.175, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_rising_crossing_takes_lowest_of_two(order):
    vin = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    vout = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert rising_crossing(vin[::order], vout[::order], 0.5) == \
        pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("offset, found", [(-1e-9, True), (1e-9, False)])
def test_rising_crossing_level_near_maximum(offset, found):
    vin = [0.0, 0.1, 0.2]
    vout = [0.0, 1.0, 0.5]
    if found:
        assert rising_crossing(vin, vout, 1.0 + offset) == pytest.approx(0.1, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="never rises"):
            rising_crossing(vin, vout, 1.0 + offset)


@pytest.mark.parametrize("offset, found", [(1e-9, True), (0.0, False), (-1e-9, False)])
def test_rising_crossing_level_near_start(offset, found):
    vin = [0.0, 0.1, 0.2]
    vout = [0.4, 1.0, 1.2]
    if found:
        assert rising_crossing(vin, vout, 0.4 + offset) == pytest.approx(0.0, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="already"):
            rising_crossing(vin, vout, 0.4 + offset)


@pytest.mark.parametrize("vin, vout, level", [
    ([0.0, 0.1, 0.2], [0.0, float("nan"), 1.0], 0.5),
    ([0.0, float("inf"), 0.2], [0.0, 0.5, 1.0], 0.5),
    ([0.0, 0.1, 0.2], [0.0, 1.0], 0.5),
    ([0.0], [0.0], 0.5),
    ([0.0, 0.1, 0.2], [0.0, 0.5, 1.0], float("nan")),
    ([0.0, 0.1, 0.2], [0.0, 0.5, 1.0], float("inf")),
])
def test_rising_crossing_bad_input_raises(vin, vout, level):
    with pytest.raises(MeasureError):
        rising_crossing(vin, vout, level)


# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

def test_ratio_hand_calculation():
    assert ratio(30.5e-6, 30.0e-6) == pytest.approx(1.016667, rel=1e-6)


@pytest.mark.parametrize("value, reference, expected", [(2.0, 8.0, 0.25), (8.0, 2.0, 4.0)])
def test_ratio_both_orders(value, reference, expected):
    assert ratio(value, reference) == expected


@pytest.mark.parametrize("value, reference", [(1e-300, 1.0), (1.0, 1e-300)])
def test_ratio_smallest_operands_accepted(value, reference):
    assert ratio(value, reference) == value / reference


@pytest.mark.parametrize("value, reference", [
    (0.0, 1.0),
    (1.0, 0.0),
    (-1.0, 1.0),
    (1.0, -1.0),
    (float("nan"), 1.0),
    (1.0, float("inf")),
])
def test_ratio_bad_operand_raises(value, reference):
    with pytest.raises(MeasureError):
        ratio(value, reference)


# ------------------------------------------------------------------------------
# Bisection steps
# ------------------------------------------------------------------------------

def test_bisection_steps_hand_calculation():
    # 1/8 is above 0.1 and 1/16 below
    assert bisection_steps(1.0, 0.1) == 4


@pytest.mark.parametrize("span, steps", [
    (0.25, 0),
    (math.nextafter(0.25, 1.0), 1),
    (0.5, 1),
    (math.nextafter(0.5, 1.0), 2),
])
def test_bisection_steps_at_powers_of_two(span, steps):
    assert bisection_steps(span, 0.25) == steps
    assert span / 2**steps <= 0.25


@pytest.mark.parametrize("span, resolution", [
    (0.0, 0.1),
    (-1.0, 0.1),
    (1.0, 0.0),
    (1.0, -0.1),
    (float("nan"), 0.1),
    (float("inf"), 0.1),
    (1.0, float("nan")),
])
def test_bisection_steps_bad_input_raises(span, resolution):
    with pytest.raises(MeasureError):
        bisection_steps(span, resolution)


# ------------------------------------------------------------------------------
# Recovery ramp
# ------------------------------------------------------------------------------

RAMP_TIME = np.arange(11) * 1e-6        # s
RAMP_WAVE = 0.4 + 2500.0 * RAMP_TIME    # V, 2.5 V/ms


def test_ramp_slope_exact_line():
    assert ramp_slope(RAMP_TIME, RAMP_WAVE, 0.0, 10e-6) == pytest.approx(2500.0, rel=1e-9)


def test_ramp_slope_descending_time():
    assert ramp_slope(RAMP_TIME[::-1], RAMP_WAVE[::-1], 0.0, 10e-6) == \
        pytest.approx(2500.0, rel=1e-9)


def test_ramp_slope_ignores_finite_samples_outside_window():
    wave = RAMP_WAVE.copy()
    wave[[0, 1, 9, 10]] = [3.3, -1.0, 0.0, 9.0]
    slope = ramp_slope(RAMP_TIME, wave, RAMP_TIME[2], RAMP_TIME[8])
    assert slope == pytest.approx(2500.0, rel=1e-9)


def test_ramp_slope_garbled_sample_outside_window_raises():
    wave = RAMP_WAVE.copy()
    wave[1] = float("nan")
    with pytest.raises(MeasureError):
        ramp_slope(RAMP_TIME, wave, RAMP_TIME[2], RAMP_TIME[8])


@pytest.mark.parametrize("last, found", [(6, True), (5, False)])
def test_ramp_slope_point_count(last, found):
    if found:
        slope = ramp_slope(RAMP_TIME, RAMP_WAVE, RAMP_TIME[2], RAMP_TIME[last])
        assert slope == pytest.approx(2500.0, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="at least 5"):
            ramp_slope(RAMP_TIME, RAMP_WAVE, RAMP_TIME[2], RAMP_TIME[last])


@pytest.mark.parametrize("time, wave, start, stop", [
    (RAMP_TIME, RAMP_WAVE[:-1], 0.0, 10e-6),
    (RAMP_TIME, np.where(RAMP_TIME == RAMP_TIME[4], np.nan, RAMP_WAVE), 0.0, 10e-6),
    (RAMP_TIME, np.where(RAMP_TIME == RAMP_TIME[4], np.inf, RAMP_WAVE), 0.0, 10e-6),
    (RAMP_TIME, RAMP_WAVE, 10e-6, 0.0),
    (RAMP_TIME, RAMP_WAVE, 5e-6, 5e-6),
    (RAMP_TIME, RAMP_WAVE, float("nan"), 10e-6),
    (RAMP_TIME, RAMP_WAVE, 0.0, float("inf")),
])
def test_ramp_slope_bad_input_raises(time, wave, start, stop):
    with pytest.raises(MeasureError):
        ramp_slope(time, wave, start, stop)


def test_ramp_slope_nan_time_raises():
    time = np.where(RAMP_TIME == RAMP_TIME[4], np.nan, RAMP_TIME)
    with pytest.raises(MeasureError):
        ramp_slope(time, RAMP_WAVE, 0.0, 10e-6)


# ------------------------------------------------------------------------------
# Missing figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: ratio(None, 1.0),
    lambda: bisection_steps(None, 0.1),
    lambda: rising_crossing([0.0, 0.1, 0.2], [0.0, 0.5, 1.0], None),
    lambda: ramp_slope(RAMP_TIME, RAMP_WAVE, None, 10e-6),
], ids=["ratio", "bisection_steps", "rising_crossing", "ramp_slope"])
def test_missing_figure_raises(call):
    with pytest.raises(MeasureError):
        call()
