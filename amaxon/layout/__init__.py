# ==============================================================================
# __init__.py    Drawing helpers for Magic layouts
# ==============================================================================

from amaxon import AmaxonError


class LayoutError(AmaxonError):
    """A recipe, netlist or drawing that the generator cannot lay out."""
