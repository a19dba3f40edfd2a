# ==============================================================================
# test_transfer.py    Tests of the transfer-curve measurement
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from amaxon.measure import MeasureError
from amaxon.measure.transfer import (find_regions, read_sweep,
                                     self_firing_point, shortest_firing_delay)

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
