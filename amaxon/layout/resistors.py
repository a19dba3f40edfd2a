# ==============================================================================
# resistors.py    Snake xhigh_po resistors and their array
# ==============================================================================

import math
from dataclasses import dataclass

from amaxon.layout import LayoutError
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import Pin, View, read_mag
from amaxon.layout.geometry import GRID, Rect, bounding, connected_groups

# ------------------------------------------------------------------------------
# Snake cross-section, nm
# ------------------------------------------------------------------------------

# Bodies 0.35 um wide keep 0.48 um from each other's poly (poly.9 of the
# KLayout deck), which Magic's own rules (0.21 um) do not ask for. The
# generator's snake keeps the same pitch between its fingers.
WIDTH        = 350
PITCH        = 830
HEAD         = 2160    # poly contact at each end (licon.1c)
CLEARANCE    = 520     # body beyond the finger at each end
VIA_WIDTH    = 190
VIA_INSET    = 85      # viali from the body end
VIA_LENGTH   = 1985
HEAD_METAL   = 250     # metal1 over a head
METAL_INSET  = 25      # head metal1 from the body end
METAL_LENGTH = 2105
MARGIN       = 1000    # array box beyond its poly

# Magic extracts each end 80 nm longer than drawn, as it does a straight
# resistor, and counts each corner square of a bend as half a square.
END_EXTRA    = 80

GENERATOR = "sky130_fd_pr__res_xhigh_po_0p35"
SETTINGS  = {"snake": 1, "guard": 0, "m": 1}


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def centreline(finger, fingers):
    """Centreline length in nm of a snake of fingers of finger nm each.

    Each bend leaves one width of its two fingers and crosses one pitch.
    """
    return (fingers * finger + 2 * CLEARANCE
            + (fingers - 1) * (PITCH - WIDTH))


def extracted_length(finger, fingers):
    """The l in nm that Magic extracts from the same snake."""
    return (centreline(finger, fingers) + 2 * END_EXTRA
            - (fingers - 1) * WIDTH)


def finger_length(length, fingers):
    """Finger length in nm whose snake extracts as length nm.

    A multiple of two grid steps keeps the generator's centred fingers
    on the grid.
    """
    if not isinstance(fingers, int) or fingers < 2:
        raise LayoutError(f"finger count {fingers!r} is not a whole "
                          "number of at least 2")
    step = 2 * GRID
    excess = extracted_length(0, fingers)
    return round((length - excess) / fingers / step) * step


def finger_count(length, longest):
    """Least even finger count for length nm with no finger over longest."""
    if longest <= 2 * WIDTH:
        raise LayoutError(f"longest finger {longest} nm leaves no body "
                          "between the bends")
    count = 2
    while finger_length(length, count) > longest:
        count += 2
    return count


# ------------------------------------------------------------------------------
# Snake
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Snake:
    """A resistor that the generator draws as one snake of fingers.

    The generator puts the ends at the bottom of the first and the last
    finger when the count is even. Placed upside down, the snake brings
    both ends out at the top. Terminal R0 is the end of the first finger
    on the left, R1 that of the last.
    """

    name:    str
    length:  int      # schematic L, nm
    fingers: int

    def __post_init__(self):
        if not isinstance(self.fingers, int) or self.fingers < 2:
            raise LayoutError(f"{self.name}: finger count {self.fingers!r} "
                              "is not a whole number of at least 2")
        if self.fingers % 2:
            raise LayoutError(f"{self.name}: {self.fingers} fingers leave "
                              "an end at the bottom")
        if self.finger <= 2 * WIDTH:
            raise LayoutError(f"{self.name}: fingers of {self.finger} nm "
                              "are too short to draw")

    @classmethod
    def of(cls, name, length_um, longest_um):
        """The snake of length_um with fingers no longer than longest_um."""
        for value, what in ((length_um, "length"), (longest_um,
                                                    "longest finger")):
            if not isinstance(value, (int, float)) or value <= 0 \
                    or not math.isfinite(value):
                raise LayoutError(f"{name}: {what} {value!r} um is not a "
                                  "positive number")
        length = round(length_um * 1000)
        return cls(name, length, finger_count(length, longest_um * 1000))

    @property
    def finger(self):
        return finger_length(self.length, self.fingers)

    @property
    def extracted(self):
        return extracted_length(self.finger, self.fingers)

    @property
    def width(self):
        """x extent of the poly from the first finger's left edge."""
        return (self.fingers - 1) * PITCH + WIDTH

    @property
    def height(self):
        return self.finger + CLEARANCE + HEAD

    @property
    def offset(self):
        """x of the generated cell's origin from the first finger's centre."""
        return (self.fingers - 1) * PITCH // 2

    def contacts(self):
        """Poly contacts of R0 and R1 as the generator draws them."""
        bottom = -self.height // 2
        return [Rect.around(x - self.offset, bottom + HEAD // 2, WIDTH, HEAD)
                for x in (0, (self.fingers - 1) * PITCH)]

    def heads(self, inset, length, width):
        """Rectangles over both ends, upside down, first finger at x = 0."""
        edge = self.height // 2 - HEAD + inset
        return [Rect(x - width // 2, edge, x - width // 2 + width,
                     edge + length)
                for x in (0, (self.fingers - 1) * PITCH)]

    def ends(self):
        """Metal1 of terminals R0 and R1."""
        return self.heads(METAL_INSET, METAL_LENGTH, HEAD_METAL)

    def draw(self, canvas, cell, x, y):
        """The snake cell upside down, its first finger centred at x.

        y is the snake's centre. The generator leaves its contacts bare,
        so the heads get viali and metal1 here.
        """
        # Magic writes the urpm implant of snake cells side by side with
        # notches that break urpm.1a and urpm.2 of the KLayout deck at
        # their bends, so each snake is flattened into the array.
        canvas.place(cell, self.name, x + self.offset, y, "v")
        canvas.inline(self.name)
        for rect in self.heads(VIA_INSET, VIA_LENGTH, VIA_WIDTH):
            canvas.paint("viali", rect.moved(x, y))
        ends = [rect.moved(x, y) for rect in self.ends()]
        for rect in ends:
            canvas.paint("metal1", rect)
        return ends


def snake_overrides(snake):
    """Generator parameters of a snake."""
    return {"l": snake.finger / 1000, "nx": snake.fingers, **SETTINGS}


def check_snake(path, snake):
    """Refuse a generated snake whose contacts or extent are off."""
    layers = read_mag(path)
    contacts = sorted(connected_groups(layers.get("xpolycontact", [])),
                      key=lambda rect: rect.x0)
    if contacts != snake.contacts():
        raise LayoutError(f"{path}: contacts {contacts}, expected "
                          f"{snake.contacts()}")
    poly = layers.get("xpolyres", []) + layers.get("xpolycontact", [])
    expected = Rect.around(0, 0, snake.width, snake.height)
    if bounding(poly) != expected:
        raise LayoutError(f"{path}: poly extent {bounding(poly)}, "
                          f"expected {expected}")


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

@dataclass
class Array:
    """Snakes side by side at one pitch, their tops level."""

    name:    str
    snakes:  list
    canvas:  Canvas
    view:    View
    nets:    dict


def draw_array(name, snakes, nets, cells):
    """The array cell, with every snake's R0 and R1 as pins on top.

    nets maps each snake name to its netlist nets, and cells to its
    generated cell.
    """
    if not snakes:
        raise LayoutError(f"{name}: no resistor to draw")
    for snake in snakes:
        if snake.name not in nets or snake.name not in cells:
            raise LayoutError(f"{snake.name}: no nets or cell")

    canvas = Canvas(name)
    top = max(snake.height for snake in snakes) // 2
    x, pins, shapes, pin_nets = 0, [], [], {}
    for snake in snakes:
        y = top - snake.height // 2
        ends = snake.draw(canvas, cells[snake.name], x, y)
        for terminal, rect in zip(("R0", "R1"), ends):
            label = f"{snake.name}.{terminal}"
            pins.append(Pin(label, "metal1", rect,
                            (rect.centre[0], rect.y1 - 160)))
            pin_nets[label] = nets[snake.name][terminal]
        shapes.append(Rect(x - WIDTH // 2, y - snake.height // 2,
                           x - WIDTH // 2 + snake.width,
                           y + snake.height // 2))
        x += snake.fingers * PITCH

    box = bounding(shapes).grown(MARGIN)
    return Array(name, snakes, canvas, View(name, box, tuple(pins)),
                 pin_nets)
