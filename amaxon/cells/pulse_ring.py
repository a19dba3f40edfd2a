# ==============================================================================
# pulse_ring.py    Layout recipe of the six-neuron ring
# ==============================================================================

from amaxon.layout.assembly import Assembly

# The bias network spans the top, with its bias ports along its lower edge.
# The neurons run down the right column and back up the left one, so that
# each SENSE meets the next IN across the channel or the row boundary, and
# x1, the only neuron on VB1, sits under the VB1 port at the right.
RECIPE = Assembly(
    top       = "xbias",
    columns   = (("x6", "x5", "x4"),
                 ("x1", "x2", "x3")),
    channel   = 8.0,
    substrate = "VSS",
    bias      = ("VB1", "NB", "PB", "VB", "VDD", "IBIAS"),
)
