# ==============================================================================
# neuron.py    Layout recipe of the leaky neuron
# ==============================================================================

from amaxon.layout.floorplan import Recipe

RECIPE = Recipe(
    rows      = (("nmos",),
                 ("pmos", "mim")),
    substrate = "VSS",
    probes    = ("MEM", "SPK", "X"),
)
