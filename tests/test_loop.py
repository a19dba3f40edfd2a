# ==============================================================================
# test_loop.py    Loop gain, crossover and phase margin
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from amaxon.measure import MeasureError
from amaxon.measure.loop import (crossover, dc_loop, gain_margin, read_response,
                                 ring_gain)

CASES = Path(__file__).resolve().parent / "cases" / "loop"
SWEEP = np.logspace(-1, 5, 601)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


# ------------------------------------------------------------------------------
# Hand cases
# ------------------------------------------------------------------------------

def test_two_pole_by_hand():
    # Poles at 1 Hz and 100 Hz, gain set so that unity falls on the second
    # pole: A = root 2 times root (1 + 100^2), margin 180 - atan(100) - 45
    gain = math.sqrt(2) * math.sqrt(1 + 100.0 ** 2)
    found = crossover(SWEEP, two_pole(SWEEP, gain, 1.0, 100.0))
    assert found.frequency == pytest.approx(100.0, rel=1e-3)
    assert found.margin == pytest.approx(45.573, abs=0.02)
    assert found.gain == pytest.approx(gain / math.sqrt(1 + 0.01), rel=1e-6)


@pytest.mark.parametrize("margin", [45.5, 44.5])
def test_integrator_with_delay_either_side_of_45(margin):
    # fc / jf crosses at fc with 90 degrees, and the delay takes 360 fc tau
    unity = 1e3
    delay = (90.0 - margin) / (360.0 * unity)
    found = crossover(SWEEP, unity / (1j * SWEEP), delay)
    assert found.frequency == pytest.approx(unity, rel=1e-6)
    assert found.margin == pytest.approx(margin, abs=0.01)
    assert (found.margin >= 45) == (margin > 45)


def test_dc_loop_sign_and_ring_gain():
    bias = -0.5 / (1 + 1j * SWEEP / 10.0)
    gain = ring_gain(0.745, 0.755, 0.80, 0.84)
    assert gain == pytest.approx(4.0)
    frequency, loop = dc_loop(SWEEP, bias, gain)
    assert loop[0].real == pytest.approx(2.0, rel=1e-3)
    found = crossover(frequency, loop)
    assert found.frequency == pytest.approx(10.0 * math.sqrt(3), rel=1e-3)
    assert found.margin == pytest.approx(180 - 60, abs=0.05)


# ------------------------------------------------------------------------------
# Sweeps that give no margin
# ------------------------------------------------------------------------------

def test_never_crosses_unity():
    with pytest.raises(MeasureError, match="not above 1"):
        crossover(SWEEP, two_pole(SWEEP, 0.5, 1.0, 100.0))


def test_never_falls_through_unity():
    with pytest.raises(MeasureError, match="never falls"):
        crossover(SWEEP, two_pole(SWEEP, 1e9, 1e6, 1e7))


def test_positive_feedback():
    with pytest.raises(MeasureError, match="not negative feedback"):
        crossover(SWEEP, -two_pole(SWEEP, 100.0, 1.0, 100.0))


def test_falling_frequency():
    with pytest.raises(MeasureError, match="rising"):
        crossover(SWEEP[::-1], two_pole(SWEEP, 100.0, 1.0, 100.0))


def test_not_finite():
    response = two_pole(SWEEP, 100.0, 1.0, 100.0)
    response[5] = np.nan
    with pytest.raises(MeasureError):
        crossover(SWEEP, response)


def test_equal_levels():
    with pytest.raises(MeasureError):
        ring_gain(0.75, 0.75, 0.8, 0.8)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_response(tmp_path):
    path = tmp_path / "response.txt"
    rows = [" frequency tre tim"] + [f" {f:.6e} {z.real:.9e} {z.imag:.9e}"
                                      for f, z in zip(SWEEP, two_pole(SWEEP, 10.0, 1.0, 100.0))]
    path.write_text("\n".join(rows) + "\n")
    frequency, response = read_response(path)
    assert frequency == pytest.approx(SWEEP, rel=1e-6)
    assert abs(response[0]) == pytest.approx(10.0 / math.sqrt(1.01), rel=1e-6)


@pytest.mark.parametrize("name", ["garbled.txt", "short_line.txt", "missing.txt"])
def test_bad_files(name):
    with pytest.raises(MeasureError):
        read_response(CASES / name)


# ------------------------------------------------------------------------------
# Gain margin
# ------------------------------------------------------------------------------

def test_gain_margin_of_delayed_integrator():
    # fc / jf with delay tau reaches -180 degrees at f = 1 / (4 tau), where
    # the gain is 4 fc tau
    unity, delay = 1e3, 0.1e-3
    frequency, margin = gain_margin(SWEEP, unity / (1j * SWEEP), delay)
    assert frequency == pytest.approx(2.5e3, rel=1e-4)
    assert margin == pytest.approx(-20 * math.log10(0.4), abs=0.01)


def test_gain_margin_needs_the_phase_to_fall():
    with pytest.raises(MeasureError, match="never falls"):
        gain_margin(SWEEP, two_pole(SWEEP, 100.0, 1.0, 100.0))
