# ==============================================================================
# __init__.py    Measurements on simulation results
# ==============================================================================

import math

import numpy as np


class MeasureError(Exception):
    """A measurement that could not be made."""


def number(value, name):
    """value as a finite float, or MeasureError naming it."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def waves(*arrays):
    """Finite one-dimensional float arrays of one length, at least 2 points."""
    try:
        found = [np.asarray(array, dtype=float) for array in arrays]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"not a numeric wave ({error})") from None
    shape = found[0].shape
    if found[0].ndim != 1 or found[0].size < 2 or \
            any(array.shape != shape for array in found):
        raise MeasureError("waves must be one-dimensional, of equal length "
                           "and at least 2 points")
    if not all(np.isfinite(array).all() for array in found):
        raise MeasureError("a wave holds a value that is not finite")
    return found
