# ==============================================================================
# ring.py    P-tap guard ring around a cell
# ==============================================================================

from typing import NamedTuple

from amaxon.layout import LayoutError
from amaxon.layout.geometry import Rect

# Ring cross-section, nm
WIDTH         = 600
CONTACT       = 170
CORNER_MARGIN = 200
IMPLANT       = 125     # p+ implant that the GDS grows around the tap
TAP_SPACE     = 270     # between two taps that do not merge (diff/tap.3)


class Sides(NamedTuple):
    bottom: Rect
    top:    Rect
    left:   Rect
    right:  Rect


def sides(inner, width):
    """The four sides of a ring of the given width around inner."""
    outer = inner.grown(width)
    return Sides(bottom = Rect(outer.x0, outer.y0, outer.x1, inner.y0),
                 top    = Rect(outer.x0, inner.y1, outer.x1, outer.y1),
                 left   = Rect(outer.x0, inner.y0, inner.x0, inner.y1),
                 right  = Rect(inner.x1, inner.y0, outer.x1, inner.y1))


def contact_strip(side, inner):
    """A contact strip along the middle of a side, short of the corners."""
    x, y = side.centre
    if side.width > side.height:
        return Rect(inner.x0 + CORNER_MARGIN, y - CONTACT // 2,
                    inner.x1 - CORNER_MARGIN, y - CONTACT // 2 + CONTACT)
    return Rect(x - CONTACT // 2, inner.y0 + CORNER_MARGIN,
                x - CONTACT // 2 + CONTACT, inner.y1 - CORNER_MARGIN)


def draw_ring(canvas, inner, width=WIDTH):
    """Tap, contacts, local interconnect and metal1 all round inner.

    Returns the sides, each of which is also the ring's metal1 there.
    """
    if width < CONTACT + 2 * 130:
        raise LayoutError(f"a ring {width} nm wide cannot enclose its "
                          "contacts")
    ring = sides(inner, width)
    for side in ring:
        canvas.paint("psubdiff", side)
        canvas.paint("locali", side)
        canvas.paint("metal1", side)

        # Contacts
        strip = contact_strip(side, inner)
        canvas.paint("psubdiffcont", strip)
        canvas.paint("viali", strip)
    return ring


def bridge(canvas, inner, box):
    """Fill the gap between the ring and a cell ring that stands too close.

    box is the outer edge of a cell's own p-tap ring inside inner. A side
    of it nearer than TAP_SPACE to the ring, and not touching it, is
    joined to the ring with tap, local interconnect and metal1 along the
    whole side. Returns the rects painted.
    """
    gaps = (Rect(inner.x0, box.y0, box.x0, box.y1),
            Rect(box.x1, box.y0, inner.x1, box.y1),
            Rect(box.x0, inner.y0, box.x1, box.y0),
            Rect(box.x0, box.y1, box.x1, inner.y1))
    filled = []
    for gap in gaps:
        across = min(gap.width, gap.height)
        if 0 < across < TAP_SPACE:
            for layer in ("psubdiff", "locali", "metal1"):
                canvas.paint(layer, gap)
            filled.append(gap)
    return filled
