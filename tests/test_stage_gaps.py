# ==============================================================================
# test_stage_gaps.py    Stage-gap figures of the single-pulse window
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from amaxon.measure import MeasureError
from amaxon.measure.pulses import (Window, read_wrdata, rising_edges,
                                   single_pulse_window, stage_gap_spread)

ROOT      = Path(__file__).resolve().parents[1]
POST      = ROOT / "benches" / "startup" / "post.py"
CASES     = Path(__file__).parent / "cases" / "startup"
OUTPUTS   = [f"out{number}" for number in range(1, 7)]
THRESHOLD = 1.65
ROTATIONS = 20
COUNT     = 6 * ROTATIONS     # edges of a synthetic ring
GAP_HIGH  = 1.35              # median stage gaps, limits of the project rows
GAP_LOW   = 0.65

# A binary stage delay keeps every edge, gap and ratio of the hand-made rings
# exact, so that their figures can be compared with ==.
TD        = 2.0 ** -15        # s, about 30.5 us


def load_post():
    spec = importlib.util.spec_from_file_location("startup_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Hand-made rings
# ------------------------------------------------------------------------------

def ring(changes, neurons=None):
    """Window of a ring whose gaps are TD but for changes, index to share."""
    gaps = np.full(COUNT - 1, TD)
    for index, share in changes.items():
        gaps[index] = share * TD
    times = 64 * TD + np.concatenate(([0.0], np.cumsum(gaps)))
    if neurons is None:
        neurons = np.arange(COUNT) % 6 + 1
    edges = [times[neurons == neuron] for neuron in range(1, 7)]
    return single_pulse_window(edges, times[-1] + TD)


def test_known_gaps_give_their_shares_exactly():
    window = ring({40: 1.25, 75: 0.75})
    assert window.times.size == COUNT
    assert window.stage_delay == TD
    assert stage_gap_spread(window) == (1.25, 0.75)


@pytest.mark.parametrize("shares", [(1.3, 1.1, 0.9, 0.7), (0.7, 0.9, 1.1, 1.3)],
                         ids=["largest_first", "largest_last"])
def test_unequal_gaps_in_either_order(shares):
    window = ring(dict(zip([20, 45, 70, 95], shares)))
    assert window.times.size == COUNT
    high, low = stage_gap_spread(window)
    assert high == pytest.approx(1.3, rel=1e-12)
    assert low == pytest.approx(0.7, rel=1e-12)


def test_neuron_6_to_neuron_1_gap_is_judged():
    window = ring({5: 1.25, 11: 0.75})
    assert window.times.size == COUNT
    assert window.neurons[5] == 6 and window.neurons[11] == 6
    assert stage_gap_spread(window) == (1.25, 0.75)


def test_gaps_before_the_window_are_left_out():
    neurons = np.arange(COUNT) % 6 + 1
    neurons[6 * 3 + 2], neurons[6 * 3 + 3] = 4, 3
    window = ring({4: 1.45, 9: 0.55}, neurons)
    assert window.times.size < COUNT
    assert stage_gap_spread(window) == (1.0, 1.0)


@pytest.mark.parametrize("share, past", [(1.351, True), (1.349, False)])
def test_largest_gap_about_its_limit(share, past):
    high, low = stage_gap_spread(ring({50: share}))
    assert high == pytest.approx(share, rel=1e-12)
    assert (high > GAP_HIGH) == past
    assert low == 1.0


@pytest.mark.parametrize("share, past", [(0.649, True), (0.651, False)])
def test_least_gap_about_its_limit(share, past):
    high, low = stage_gap_spread(ring({50: share}))
    assert low == pytest.approx(share, rel=1e-12)
    assert (low < GAP_LOW) == past
    assert high == 1.0


# ------------------------------------------------------------------------------
# Windows that cannot be judged
# ------------------------------------------------------------------------------

def hand_window(times, neurons):
    return Window(times=np.array(times) * TD, neurons=np.array(neurons), size=6,
                  period=6 * TD, stage_delay=TD)


def test_window_out_of_ring_order_fails():
    with pytest.raises(MeasureError, match="step from each neuron"):
        stage_gap_spread(hand_window([0, 1, 2, 3], [1, 2, 4, 5]))


def test_window_of_one_edge_fails():
    with pytest.raises(MeasureError, match="step from each neuron"):
        stage_gap_spread(hand_window([0], [1]))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_post_figures_of_a_missing_file_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load_post().figures(tmp_path / "startup.data")


def test_post_figures_of_a_garbled_file_fail(tmp_path):
    path = tmp_path / "startup.data"
    names = ["time", *OUTPUTS, "sense", "ivdd"]
    rows = ["0 0 0 0 0 0 0 0 1e-6", "1e-6 0 0 0 0 0 0 0 1e-6",
            "2e-6 0 0 0 * 0 0 0 1e-6"]
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        load_post().figures(path)


# ------------------------------------------------------------------------------
# Extracted tt run
# ------------------------------------------------------------------------------

def test_post_figures_of_the_tt_run():
    found = dict(load_post().figures(CASES / "tt.data"))
    high, low = float(found["gap_high"]), float(found["gap_low"])
    assert high > 1 > low
    assert 0.5 <= low and high <= 1.5


def test_stage_gaps_of_the_tt_run_against_its_edges():
    columns = read_wrdata(CASES / "tt.data", OUTPUTS)
    time = columns["time"]
    edges = [rising_edges(time, columns[name], THRESHOLD) for name in OUTPUTS]
    window = single_pulse_window(edges, time[-1])
    assert window is not None
    high, low = stage_gap_spread(window)
    assert high > 1 > low
    assert 0.5 <= low and high <= 1.5

    # The same gaps again, from each neuron's own edges
    gaps = []
    for neuron, found in enumerate(edges):
        following = edges[(neuron + 1) % 6]
        for start in found[(found >= window.start) & (found < window.stop)]:
            gaps.append(following[np.searchsorted(following, start, side="right")]
                        - start)
    assert len(gaps) == window.times.size - 1
    median = np.median(gaps)
    assert median == pytest.approx(window.stage_delay, rel=1e-12)
    assert high == pytest.approx(max(gaps) / median, rel=1e-12)
    assert low == pytest.approx(min(gaps) / median, rel=1e-12)
