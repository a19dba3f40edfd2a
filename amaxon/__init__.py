# ==============================================================================
# __init__.py    Magic layouts of analog cells on sky130A
# ==============================================================================


class AmaxonError(Exception):
    """An input or a tool run that the layout flow refuses."""
