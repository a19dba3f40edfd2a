# ==============================================================================
# neuron.py    Layout recipe of the leaky neuron
# ==============================================================================

from amaxon.layout.floorplan import Recipe

# Five rows open to either kind, so that the search can balance the long
# nMOS against the many short pMOS as the schematic changes
RECIPE = Recipe(
    rows      = (("nmos", "pmos"),) * 5,
    caps      = ("CM", "mim"),
    substrate = "VSS",
    probes    = ("MEM", "SPK", "X"),
    turn      = 6.0,
)
