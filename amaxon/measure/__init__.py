# ==============================================================================
# __init__.py    Measurements on simulation results
# ==============================================================================


class MeasureError(Exception):
    """A measurement that could not be made."""
