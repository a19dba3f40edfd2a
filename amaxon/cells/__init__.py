# ==============================================================================
# __init__.py    Layout recipes of the cells
# ==============================================================================

import importlib

from amaxon.layout import LayoutError


def recipe(cell):
    """The Recipe in amaxon/cells/CELL.py."""
    name = f"amaxon.cells.{cell}"
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise LayoutError(f"no layout recipe for {cell} "
                          f"(amaxon/cells/{cell}.py)") from None
    return module.RECIPE
