# ==============================================================================
# ring_bias.py    Layout recipe of the ring's bias network
# ==============================================================================

from amaxon.layout.floorplan import Recipe
from amaxon.layout.rows import mirror, pair_common_centroid

MIRROR_N = mirror("MBDL", ("MB",), "MBDR")
MIRROR_P = mirror("MPBDL", ("MPB",), "MPBDR")
PAIR     = pair_common_centroid(("P1A", "P1B"), ("P2A", "P2B"))

# The resistor array lies along the top, under the MIM grid, whose bottom
# row holds one unit of every MIM for its leg. Fingers of at most 123 um
# gave the smallest cell in a sweep from 110 um to 135 um. Shorter fingers
# widen the array, and longer ones add more height than they save in
# width. Six open rows fill the width. The longer search saves about
# 1500 um2 over 3000 steps, at some 35 s a build. Every multi-unit device
# outside the fixed mirror and pair rows is drawn as fingers, which keeps
# the cell about as wide as the two neuron columns below it.
RECIPE = Recipe(
    rows      = (("nmos", "pmos"),) * 6 + (
                 MIRROR_N + PAIR + ("nmos",),
                 MIRROR_P + ("nmos", "pmos"),
                 ("resistor",)),
    fixed     = (MIRROR_N, MIRROR_P, PAIR),
    caps      = (),
    substrate = "VSS",
    resistors = ("RS1", "RS2", "RTA", "RTB", "RSH", "R1", "RA", "RB", "R2", "RZ"),
    finger    = 123.0,
    grid      = (("C2", "CV", "CB", "CB1", "CR"),
                 ("C2", "C2", "CB", "CB1", "CR"),
                 ("C2", "C2", "CB", "CB1", "CR"),
                 ("C2", "C2", "CB", "CB", "CR"),
                 ("C2", None, "CB", "CB", None)),
    steps     = 20000,
    seeds     = (1, 2, 3),
    fingers   = ("PT", "PTT", "PTTC", "NT", "TT", "PF", "PFO", "PFOC", "NF",
                 "NS", "NSD", "PD", "PDC", "MBC", "MPBN", "MPBC", "AFB",
                 "AT", "VT", "MT", "TPL1", "TPL2", "TPL3", "TNI1", "TNI2",
                 "TNI3", "TNL1", "TNL2", "TNL3"),
)
