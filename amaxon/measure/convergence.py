# ==============================================================================
# convergence.py    Startup figures under two solver settings compared
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from amaxon.measure import MeasureError, number, waves
from amaxon.measure.pulses import (falling_edges, mean_between,
                                   rising_edges, settle_rotations,
                                   single_pulse_window)

LIMIT = 0.005      # largest relative move of a figure


@dataclass(frozen=True, eq=False)
class Run:
    """One startup run, with its rising edges in whole rotations from the
    first OUT1 edge of its single-pulse window."""

    time:    np.ndarray
    outputs: list          # OUT waves in ring order
    current: np.ndarray    # A, drawn supply current
    level:   float         # V, edge threshold
    settle:  int           # rotations from the ramp's end to the window
    edges:   np.ndarray    # s, rising edges, one row a rotation


def read_run(time, outputs, current, ramp_end, level):
    """The Run of one startup run, or None when it reaches no window."""
    time, current, *outputs = waves(time, current, *outputs)
    level = number(level, "level")
    edges = [rising_edges(time, wave, level) for wave in outputs]
    window = single_pulse_window(edges, time[-1])
    if window is None:
        return None
    size = window.size
    first = int(np.flatnonzero(window.neurons == 1)[0])
    rows = (window.times.size - first) // size
    table = window.times[first:first + rows * size].reshape(rows, size)
    return Run(time, outputs, current, level,
               settle_rotations(window, ramp_end), table)


# ------------------------------------------------------------------------------
# Figures over aligned rotations
# ------------------------------------------------------------------------------

def period(run, count):
    """Median rotation period over count rotations."""
    return float(np.median(np.diff(run.edges[:count + 1, 0])))


def stage_gaps(run, count):
    """Median gap of each stage, neuron 1 to 2 first and 6 to 1 last."""
    table = run.edges[:count + 1]
    inner = np.median(np.diff(table[:count], axis=1), axis=0)
    wrap = np.median(table[1:, 0] - table[:-1, -1])
    return np.concatenate([inner, [wrap]])


def spike_widths(run, count):
    """Median spike width of each output over count rotations."""
    found = []
    for index, wave in enumerate(run.outputs):
        rises = run.edges[:count, index]
        falls = falling_edges(run.time, wave, run.level)
        after = np.searchsorted(falls, rises, side="right")
        if np.any(after >= falls.size):
            raise MeasureError(f"OUT{index + 1} is still high at the end of "
                               "the run")
        found.append(float(np.median(falls[after] - rises)))
    return np.array(found)


def supply(run, count):
    """Mean supply current over count rotations."""
    ones = run.edges[:count + 1, 0]
    return mean_between(run.time, run.current, ones[0], ones[-1])


FIGURES = {
    "period":       period,
    "stage_gaps":   stage_gaps,
    "spike_widths": spike_widths,
    "supply":       supply,
}


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    passed: bool
    settle: tuple     # (reference, finer)
    moves:  dict      # figure to its largest relative move
    count:  int       # rotations compared


def relative_move(reference, other):
    reference = np.atleast_1d(np.asarray(reference, dtype=float))
    other = np.atleast_1d(np.asarray(other, dtype=float))
    if np.any(reference == 0):
        raise MeasureError("a reference figure is zero")
    return float((np.abs(other - reference) / np.abs(reference)).max())


def compare(reference, finer, limit=LIMIT):
    """Verdict of a run against the same run with tighter settings.

    The settle counts must be equal, and the period, stage gaps, spike
    widths and supply current must each move by less than limit, over
    the whole rotations that both runs hold from their first OUT1 edge.
    """
    limit = number(limit, "limit")
    if reference is None or finer is None:
        raise MeasureError("a run reached no single-pulse window")
    count = min(len(reference.edges), len(finer.edges)) - 1
    if count < 1:
        raise MeasureError("the runs share no whole rotation")
    moves = {name: relative_move(measure(reference, count),
                                 measure(finer, count))
             for name, measure in FIGURES.items()}
    settle = (reference.settle, finer.settle)
    passed = settle[0] == settle[1] and \
        all(move < limit for move in moves.values())
    return Verdict(passed, settle, moves, count)
