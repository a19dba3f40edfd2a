# ==============================================================================
# transfer.py    Transfer-curve regions and neuron readiness
# ==============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from amaxon.measure import MeasureError


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Return (vin, vout) from an ngspice wrdata file.

    One vector (x y) gives vin = x. Two vectors (x a x b) give vin = a and
    vout = b, and both scale columns must agree.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read sweep ({error})") from error

    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue

        if width is None:
            if len(words) not in (2, 4):
                raise MeasureError(f"{path}:{number}: {len(words)} columns, "
                                   "expected 2 (x y) or 4 (x a x b)")
            width = len(words)
        elif len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, "
                               f"expected {width}")

        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in "
                               f"{line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite in "
                               f"{line.strip()!r}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} points, at least 3 needed")

    table = np.array(rows)
    if width == 2:
        return table[:, 0], table[:, 1]

    if not np.array_equal(table[:, 0], table[:, 2]):
        raise MeasureError(f"{path}: scale columns 1 and 3 differ")
    return table[:, 1], table[:, 3]


# ------------------------------------------------------------------------------
# Regions by slope
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class TransferRegions:
    attenuation:   tuple[float, float]
    gain:          tuple[float, float]
    saturation:    tuple[float, float]
    gain_width_mv: float
    peak_slope:    float
    peak_vin:      float
    vin:           np.ndarray = field(repr=False, compare=False)
    slope:         np.ndarray = field(repr=False, compare=False)
    gain_first:    int        = field(repr=False)
    gain_last:     int        = field(repr=False)

    def gain_at(self, v):
        """Slope dvout/dvin at v, interpolated between sweep points."""
        v = float(v)
        if not (math.isfinite(v) and self.vin[0] <= v <= self.vin[-1]):
            raise MeasureError(f"{v} V is outside the sweep "
                               f"({self.vin[0]} V to {self.vin[-1]} V)")
        return float(np.interp(v, self.vin, self.slope))


def _crossing(vin, slope, left, right, level):
    fraction = (level - slope[left]) / (slope[right] - slope[left])
    return float(vin[left] + fraction * (vin[right] - vin[left]))


def find_regions(vin, vout):
    """Split a DC transfer curve into attenuation, gain and saturation."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)

    # Input checks
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise MeasureError(f"vin {vin.shape} and vout {vout.shape} must be "
                           "one-dimensional and of equal length")
    if vin.size < 3:
        raise MeasureError(f"{vin.size} points, at least 3 needed")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()):
        raise MeasureError("sweep holds a value that is not finite")

    # Sort and slope
    order = np.argsort(vin, kind="stable")
    vin = vin[order]
    vout = vout[order]
    repeated = np.flatnonzero(np.diff(vin) == 0)
    if repeated.size:
        raise MeasureError(f"vin {vin[repeated[0]]} V appears more than once")

    slope = np.gradient(vout, vin)
    vin.setflags(write=False)
    slope.setflags(write=False)

    # Gain region around the steepest point
    peak = int(np.argmax(slope))
    if slope[peak] <= 1:
        raise MeasureError(f"slope never exceeds 1 (peak {slope[peak]:.4g} "
                           f"at {vin[peak]} V)")

    first = peak
    while first > 0 and slope[first - 1] > 1:
        first -= 1
    last = peak
    while last < slope.size - 1 and slope[last + 1] > 1:
        last += 1
    if first == 0:
        raise MeasureError(f"gain region reaches the sweep start at "
                           f"{vin[0]} V, so its low edge is not located")
    if last == slope.size - 1:
        raise MeasureError(f"gain region reaches the sweep end at "
                           f"{vin[-1]} V, so its high edge is not located")

    # Edges where the slope crosses 1
    low = _crossing(vin, slope, first - 1, first, 1.0)
    high = _crossing(vin, slope, last, last + 1, 1.0)

    return TransferRegions(
        attenuation   = (float(vin[0]), low),
        gain          = (low, high),
        saturation    = (high, float(vin[-1])),
        gain_width_mv = (high - low) * 1e3,
        peak_slope    = float(slope[peak]),
        peak_vin      = float(vin[peak]),
        vin           = vin,
        slope         = slope,
        gain_first    = first,
        gain_last     = last,
    )


def self_firing_point(result, bound):
    """Lowest vin in the gain region where the slope reaches bound."""
    bound = float(bound)
    if not (math.isfinite(bound) and bound > 1):
        raise MeasureError(f"self-firing bound {bound} must be above 1")

    region = result.slope[result.gain_first:result.gain_last + 1]
    reached = np.flatnonzero(region >= bound)
    if not reached.size:
        raise MeasureError(f"slope peaks at {result.peak_slope:.4g}, below "
                           f"the self-firing bound {bound:.4g}")

    index = result.gain_first + int(reached[0])
    return _crossing(result.vin, result.slope, index - 1, index, bound)


# ------------------------------------------------------------------------------
# Readiness search
# ------------------------------------------------------------------------------

def _verdict(fires, delay):
    outcome = fires(delay)
    if outcome is None:
        raise MeasureError(f"run at delay {delay:.6g} was undecided")
    if not isinstance(outcome, (bool, np.bool_)):
        raise MeasureError(f"run at delay {delay:.6g} returned {outcome!r}, "
                           "not True or False")
    return bool(outcome)


def shortest_firing_delay(fires, low, high, steps):
    """Bisect the KICK delay between a miss at low and a spike at high."""
    low = float(low)
    high = float(high)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise MeasureError(f"bracket {low:.6g} to {high:.6g} is not an "
                           "increasing pair of finite delays")
    whole = isinstance(steps, (int, np.integer)) and not isinstance(steps, bool)
    if not whole or steps < 0:
        raise MeasureError(f"step count {steps!r} must be a whole number "
                           "of at least 0")

    # Bracket check
    if not _verdict(fires, high):
        raise MeasureError(f"bracket does not hold: no spike at the upper "
                           f"delay {high:.6g}")
    if _verdict(fires, low):
        raise MeasureError(f"bracket does not hold: spike already at the "
                           f"lower delay {low:.6g}")

    # Bisection
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if _verdict(fires, middle):
            high = middle
        else:
            low = middle
    return high


# ------------------------------------------------------------------------------
# Firing point, ratios and ramps
# ------------------------------------------------------------------------------

def _numbers(*values):
    try:
        return [np.asarray(value, dtype=float) for value in values]
    except (TypeError, ValueError):
        raise MeasureError(f"not numbers: {values!r}") from None


def rising_crossing(vin, vout, level):
    """Lowest vin at which vout rises through level, interpolated."""
    vin, vout, level = _numbers(vin, vout, level)
    level = float(level)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 2:
        raise MeasureError("crossing needs two equal one-dimensional arrays "
                           "of at least 2 points")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()
            and math.isfinite(level)):
        raise MeasureError("crossing input holds a value that is not finite")

    order = np.argsort(vin, kind="stable")
    vin, vout = vin[order], vout[order]
    above = vout >= level
    if above[0]:
        raise MeasureError(f"output already at or above {level} V at the "
                           f"sweep start ({vin[0]} V)")
    found = np.flatnonzero(~above[:-1] & above[1:])
    if not found.size:
        raise MeasureError(f"output never rises through {level} V")

    index = int(found[0])
    fraction = (level - vout[index]) / (vout[index + 1] - vout[index])
    return float(vin[index] + fraction * (vin[index + 1] - vin[index]))


def ratio(value, reference):
    """value / reference for two positive, finite figures."""
    value, reference = (float(figure) for figure in _numbers(value, reference))
    for figure in (value, reference):
        if not (math.isfinite(figure) and figure > 0):
            raise MeasureError(f"ratio of {value!r} to {reference!r}: both "
                               "must be positive and finite")
    return value / reference


def bisection_steps(span, resolution):
    """Halvings that take a bracket of span to at most resolution."""
    span, resolution = (float(figure) for figure in _numbers(span, resolution))
    if not (math.isfinite(span) and math.isfinite(resolution)
            and span > 0 and resolution > 0):
        raise MeasureError(f"bracket {span!r} and resolution {resolution!r} "
                           "must be positive and finite")
    if span <= resolution:
        return 0
    return math.ceil(math.log2(span / resolution))


def ramp_slope(time, wave, start, stop):
    """Least-squares slope of wave between two times, in V/s."""
    time, wave, start, stop = _numbers(time, wave, start, stop)
    start, stop = float(start), float(stop)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError("ramp needs two equal one-dimensional arrays")
    if not (np.isfinite(time).all() and np.isfinite(wave).all()):
        raise MeasureError("ramp input holds a value that is not finite")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"ramp window {start!r} to {stop!r} is not an "
                           "increasing pair of finite times")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 5:
        raise MeasureError(f"ramp window {start:.6g} s to {stop:.6g} s holds "
                           f"{int(inside.sum())} points, at least 5 needed")
    return float(np.polyfit(time[inside], wave[inside], 1)[0])
