# ==============================================================================
# resistors.py    Serpentine xhigh_po resistors and their array
# ==============================================================================

import math
from dataclasses import dataclass

from amaxon.layout import LayoutError
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import Pin, View, read_mag
from amaxon.layout.geometry import GRID, Rect, bounding, connected_groups

# ------------------------------------------------------------------------------
# Segment cross-section, nm
# ------------------------------------------------------------------------------

# Bodies 0.35 um wide keep 0.48 um from each other's poly (poly.9 of the
# KLayout deck), which Magic's own rules (0.21 um) do not ask for
WIDTH        = 350
PITCH        = 830
HEAD         = 2160    # poly contact beyond each end of the body (licon.1c)
HEAD_METAL   = 250     # metal1 over a head
METAL_INSET  = 25      # head metal1 from the body end
METAL_LENGTH = 2105
BODY_SHORT   = 160     # drawn body under the generator's l
MARGIN       = 1000    # array box beyond its poly

GENERATOR = "sky130_fd_pr__res_xhigh_po_0p35"
SETTINGS  = {"guard": 0, "nx": 1, "m": 1}


def segment_overrides(length_nm):
    """Generator parameters of one straight segment of length_nm."""
    return {"l": length_nm / 1000, **SETTINGS}


# ------------------------------------------------------------------------------
# Serpentine
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Serpentine:
    """A resistor drawn as straight segments in series, side by side.

    Segments are joined head to head on metal1, first at the bottom.
    Terminal R0 is the top head of the first segment, R1 the free head
    of the last, which is at the top when the count is even.
    """

    name:     str
    length:   int      # total of the generator lengths, nm
    segments: int
    pitch:    int = PITCH

    def __post_init__(self):
        if not isinstance(self.segments, int) or self.segments < 1:
            raise LayoutError(f"{self.name}: segment count "
                              f"{self.segments!r} is not a positive "
                              "whole number")
        if self.pitch < PITCH or self.pitch % GRID:
            raise LayoutError(f"{self.name}: pitch {self.pitch} nm is "
                              f"under {PITCH} nm or off the grid")
        if self.segment <= BODY_SHORT + 500:
            raise LayoutError(f"{self.name}: segments of {self.segment} nm "
                              "are too short to draw")

    @classmethod
    def of(cls, name, length_um, segments, pitch=PITCH):
        if not isinstance(length_um, (int, float)) or length_um <= 0 \
                or not math.isfinite(length_um):
            raise LayoutError(f"{name}: length {length_um!r} um is not a "
                              "positive number")
        return cls(name, round(length_um * 1000), segments, pitch)

    @property
    def segment(self):
        """Generator length of each segment, nm.

        A multiple of two grid steps keeps the centred body's ends on the
        grid.
        """
        return round(self.length / self.segments / (2 * GRID)) * 2 * GRID

    @property
    def drawn_length(self):
        return self.segment * self.segments

    @property
    def body(self):
        return self.segment - BODY_SHORT

    @property
    def width(self):
        """x extent of the poly from the first body's left edge."""
        return (self.segments - 1) * self.pitch + WIDTH

    @property
    def height(self):
        return self.body + 2 * HEAD

    def centre_x(self, index):
        return index * self.pitch

    def head(self, index, top):
        """Metal1 over a head of segment index, centred at y = 0."""
        x = self.centre_x(index)
        edge = self.body // 2 + METAL_INSET
        if top:
            return Rect(x - HEAD_METAL // 2, edge,
                        x + HEAD_METAL // 2, edge + METAL_LENGTH)
        return Rect(x - HEAD_METAL // 2, -edge - METAL_LENGTH,
                    x + HEAD_METAL // 2, -edge)

    def joins(self):
        """Metal1 bars between successive segments, bottom first."""
        bars = []
        for index in range(self.segments - 1):
            top = index % 2 == 1
            bars.append(self.head(index, top).union(self.head(index + 1,
                                                              top)))
        return bars

    def ends(self):
        """Metal1 of terminals R0 and R1."""
        return (self.head(0, True),
                self.head(self.segments - 1, self.segments % 2 == 0))

    def draw(self, canvas, cell, x, y):
        """Segments of cell and their joins, the first centred at (x, y)."""
        for index in range(self.segments):
            canvas.place(cell, f"{self.name}_{index}",
                         x + self.centre_x(index), y)
        for bar in self.joins():
            canvas.paint("metal1", bar.moved(x, y))
        return [rect.moved(x, y) for rect in self.ends()]


def split(length_um, longest_um):
    """Even count of segments no longer than longest_um for length_um."""
    if longest_um <= 0:
        raise LayoutError(f"segment length {longest_um} um is not positive")
    return 2 * max(1, math.ceil(length_um / (2 * longest_um)))


def check_segment(path, serpentine):
    """Refuse a generated segment whose heads lie off the assumed place."""
    heads = sorted(connected_groups(read_mag(path).get("metal1", [])),
                   key=lambda rect: rect.y0)
    expected = [serpentine.head(0, False), serpentine.head(0, True)]
    if heads != expected:
        raise LayoutError(f"{path}: segment heads {heads}, expected "
                          f"{expected}")


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

@dataclass
class Array:
    """Serpentines side by side at one pitch, their tops level."""

    name:         str
    serpentines:  list
    canvas:       Canvas
    view:         View
    nets:         dict


def draw_array(name, serpentines, nets, cells):
    """The array cell, with every serpentine's R0 and R1 as pins on top.

    nets maps each serpentine name to its netlist nets, and cells to the
    generated cell of its segment. Every serpentine has an even count,
    so that both of its ends come out at the top.
    """
    if not serpentines:
        raise LayoutError(f"{name}: no resistor to draw")
    for serpentine in serpentines:
        if serpentine.segments % 2:
            raise LayoutError(f"{serpentine.name}: {serpentine.segments} "
                              "segments leave an end at the bottom")
        if serpentine.name not in nets or serpentine.name not in cells:
            raise LayoutError(f"{serpentine.name}: no nets or cell")

    canvas = Canvas(name)
    top = max(serpentine.height for serpentine in serpentines) // 2
    x, pins, shapes, pin_nets = 0, [], [], {}
    for serpentine in serpentines:
        y = top - serpentine.height // 2
        ends = serpentine.draw(canvas, cells[serpentine.name], x, y)
        for terminal, rect in zip(("R0", "R1"), ends):
            label = f"{serpentine.name}.{terminal}"
            pins.append(Pin(label, "metal1", rect,
                            (rect.centre[0], rect.y1 - 160)))
            pin_nets[label] = nets[serpentine.name][terminal]
        shapes.append(Rect(x - WIDTH // 2, y - serpentine.height // 2,
                           x - WIDTH // 2 + serpentine.width,
                           y + serpentine.height // 2))
        x += serpentine.segments * serpentine.pitch

    box = bounding(shapes).grown(MARGIN)
    return Array(name, serpentines, canvas, View(name, box, tuple(pins)),
                 pin_nets)
