# ==============================================================================
# bias.py    Bias-network figures from sweeps and pulse trains
# ==============================================================================

import numpy as np

from amaxon.measure import MeasureError, number, waves


# ------------------------------------------------------------------------------
# Pulse trains
# ------------------------------------------------------------------------------

def settled_window(time, wave, period, count, tolerance):
    """(mean, peak to peak) of wave over its last count periods.

    The mean over the count periods before must lie within tolerance of
    it, or the wave has not settled and no figure is given.
    """
    time, wave = waves(time, wave)
    period = number(period, "period")
    tolerance = number(tolerance, "tolerance")
    if period <= 0 or tolerance < 0:
        raise MeasureError("period must be positive and tolerance not negative")
    if int(count) != count or count < 1:
        raise MeasureError(f"count must be a whole number of periods: {count!r}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")

    end = time[-1]
    span = count * period
    if end - time[0] < 2 * span:
        raise MeasureError(f"run of {end - time[0]:.3g} s is shorter than "
                           f"two windows of {span:.3g} s")

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise MeasureError("window holds fewer than 2 points")
        return float(np.trapezoid(wave[inside], time[inside])
                     / (time[inside][-1] - time[inside][0])), wave[inside]

    last, samples = mean(end - span, end)
    before, _ = mean(end - 2 * span, end - span)
    if abs(last - before) > tolerance:
        raise MeasureError(f"not settled: mean moved {abs(last - before):.3g} "
                           f"between the last two windows, more than "
                           f"{tolerance:.3g}")
    return last, float(np.ptp(samples))


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def value_at_fall(sweep, wave, level, other):
    """other at the lowest sweep point where wave falls through level.

    Used for VSEED: the seed rail wave falls through the seed's
    self-firing point as the integrator voltage (sweep) rises, and other
    is the ordinary rest level there.
    """
    sweep, wave, other = waves(sweep, wave, other)
    level = number(level, "level")
    order = np.argsort(sweep, kind="stable")
    sweep, wave, other = sweep[order], wave[order], other[order]

    below = wave < level
    if below[0]:
        raise MeasureError(f"wave already below {level} at the sweep start")
    found = np.flatnonzero(~below[:-1] & below[1:])
    if not found.size:
        raise MeasureError(f"wave never falls through {level}")

    index = int(found[0])
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return float(other[index] + fraction * (other[index + 1] - other[index]))


def least_headroom(voltages):
    """(name, volts) of the device with the least voltage across it."""
    if not voltages:
        raise MeasureError("no device voltages given")
    named = [(name, abs(number(value, f"voltage of {name}")))
             for name, value in voltages.items()]
    return min(named, key=lambda item: item[1])
