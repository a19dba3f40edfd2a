# ==============================================================================
# loop.py    Loop gain, crossover and phase margin
# ==============================================================================

import numpy as np

from amaxon.measure import MeasureError, number, waves
from amaxon.measure.pulses import read_wrdata

# A return ratio whose phase lies further than this from zero at the lowest
# frequency is taken as positive feedback or a reversed break.
LOW_PHASE_LIMIT = 135.0    # deg


class Crossing:
    """Unity crossing of a return ratio."""

    def __init__(self, frequency, margin, gain):
        self.frequency = frequency
        self.margin    = margin
        self.gain      = gain

    def __repr__(self):
        return (f"Crossing(frequency={self.frequency:.6g}, "
                f"margin={self.margin:.4g}, gain={self.gain:.6g})")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_response(path, real="tre", imaginary="tim"):
    """(frequency, complex response) from an ngspice wrdata file of an .ac
    run that holds the real and imaginary parts as two vectors."""
    columns = read_wrdata(path, [real, imaginary], scale="frequency")
    frequency = columns["frequency"]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    return frequency, columns[real] + 1j * columns[imaginary]


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def _sweep(frequency, response):
    try:
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"response is not numeric ({error})") from None
    frequency, real, imaginary = waves(frequency, response.real, response.imag)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return frequency, real + 1j * imaginary


def phase_deg(frequency, response, delay=0.0):
    """Unwrapped phase in degrees, with a pure delay in seconds added.

    The delay is added after unwrapping, since its phase can turn by more
    than half a cycle between two points of a coarse sweep.
    """
    frequency, response = _sweep(frequency, response)
    delay = number(delay, "delay")
    phase = np.degrees(np.unwrap(np.angle(response)))
    return phase - 360.0 * frequency * delay


def crossover(frequency, response, delay=0.0):
    """First fall of |response| through 1 and the phase margin there.

    response is the return ratio, positive at the lowest frequency for
    negative feedback. The crossing is interpolated in log frequency and
    log magnitude, and the phase linearly in log frequency.
    """
    frequency, response = _sweep(frequency, response)
    phase = phase_deg(frequency, response, delay)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")
    if abs(phase[0]) > LOW_PHASE_LIMIT:
        raise MeasureError(f"phase at the lowest frequency is {phase[0]:.1f} deg, "
                           f"not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.4g} at the lowest frequency "
                           f"is not above 1")

    above = magnitude > 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not falls.size:
        raise MeasureError("loop gain never falls through 1 in the sweep")
    index = int(falls[0])
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    span = np.log(frequency[index + 1] / frequency[index])
    found = frequency[index] * np.exp(fraction * span)
    angle = phase[index] + fraction * (phase[index + 1] - phase[index])
    return Crossing(float(found), float(180.0 + angle), float(magnitude[0]))


def gain_margin(frequency, response, delay=0.0):
    """(frequency, gain margin in dB) where the phase first falls through
    -180 degrees, or MeasureError when it never does in the sweep."""
    frequency, response = _sweep(frequency, response)
    phase = phase_deg(frequency, response, delay) + 180.0
    falls = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if not falls.size:
        raise MeasureError("phase never falls through -180 deg in the sweep")
    index = int(falls[0])
    fraction = phase[index] / (phase[index] - phase[index + 1])
    span = np.log(frequency[index + 1] / frequency[index])
    found = frequency[index] * np.exp(fraction * span)
    magnitude = np.exp(np.interp(np.log(found), np.log(frequency), np.log(np.abs(response))))
    return float(found), float(-20.0 * np.log10(magnitude))


# ------------------------------------------------------------------------------
# Dc-level loop
# ------------------------------------------------------------------------------

def ring_gain(low_level, high_level, low_mean, high_mean):
    """Change of SENSE's mean per volt of VB, from two runs."""
    low_level, high_level = number(low_level, "low level"), number(high_level, "high level")
    low_mean, high_mean = number(low_mean, "low mean"), number(high_mean, "high mean")
    if high_level <= low_level:
        raise MeasureError("the high level must lie above the low level")
    return (high_mean - low_mean) / (high_level - low_level)


def dc_loop(frequency, bias, ring):
    """Return ratio of the dc-level loop broken at the SENSE input.

    bias is the response from SENSE to VB, which falls as SENSE rises, and
    ring the change of SENSE's mean per volt of VB.
    """
    frequency, bias = _sweep(frequency, bias)
    return frequency, -bias * number(ring, "ring gain")
