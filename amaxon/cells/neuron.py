# ==============================================================================
# neuron.py    Layout recipe of the leaky neuron
# ==============================================================================

from amaxon.layout.floorplan import Recipe

# Seven rows open to either kind, so that the search can balance the long
# nMOS against the many short pMOS as the schematic changes. Wire on the
# membrane and spike nets is weighed against area, because its capacitance
# sets how far the extracted timing lies from the schematic's. The leak
# sink and the current limits of the pulse inverter are drawn as fingers.
# The longer search gives a smaller cell with less wire on those nets.
RECIPE = Recipe(
    rows      = (("nmos", "pmos"),) * 7,
    caps      = ("CM", "mim"),
    substrate = "VSS",
    probes    = ("MEM", "SPK", "X"),
    turn      = 6.0,
    short     = ("MEM", "SPKB", "PULSE", "X", "SPK", "Z1", "Z0", "S1G",
                 "S2G", "S1", "R1"),
    steps     = 13000,
    wire_cost = 8.0,
    reachable = True,
    fingers   = ("MLA", "MPL3", "MNL3"),
)
