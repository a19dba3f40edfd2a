# ==============================================================================
# geometry.py    Rectangles in integer nanometres
# ==============================================================================

from dataclasses import dataclass

from amaxon.layout import LayoutError

# Manufacturing grid and Magic's internal unit of sky130A
GRID = 5


def on_grid(value):
    """Round a length in nm down to the manufacturing grid."""
    return (value // GRID) * GRID


def microns(value):
    """A length in nm as Magic text in um."""
    return f"{value / 1000:.3f}um"


def nanometres(value_um):
    """A length in um as whole nm, which must lie on the grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-3 or value % GRID:
        raise LayoutError(f"{value_um:g} um is off the {GRID} nm grid")
    return value


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise LayoutError(f"inverted rectangle {self}")

    @classmethod
    def around(cls, x, y, width, height):
        """A rectangle of the given size centred on (x, y)."""
        return cls(x - width // 2, y - height // 2,
                   x - width // 2 + width, y - height // 2 + height)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin,
                    self.x1 + margin, self.y1 + margin)

    def overlaps(self, other):
        """True when the two share area."""
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def touches(self, other):
        """True when the two share area or an edge."""
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


# ------------------------------------------------------------------------------
# Orientations
# ------------------------------------------------------------------------------

# Magic's names of a cell's orientation and the matrix (a, b, d, e) that
# takes child (x, y) to parent (a x + b y, d x + e y)
ORIENTATIONS = {
    "0":   (1, 0, 0, 1),
    "h":   (-1, 0, 0, 1),
    "v":   (1, 0, 0, -1),
    "90":  (0, 1, -1, 0),
    "270": (0, -1, 1, 0),
}


def turned_point(point, orientation):
    a, b, d, e = ORIENTATIONS[orientation]
    x, y = point
    return (a * x + b * y, d * x + e * y)


def turned(rect, orientation):
    """rect as it lies in the parent of a cell placed in orientation."""
    x0, y0 = turned_point((rect.x0, rect.y0), orientation)
    x1, y1 = turned_point((rect.x1, rect.y1), orientation)
    return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def distance(first, second):
    """Gap between two rectangles along x and y, 0 where they overlap."""
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return dx, dy


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise LayoutError("no shapes to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def connected_groups(rects):
    """Bounding boxes of the groups of rectangles that touch each other."""
    groups = []
    for rect in rects:
        joined = [group for group in groups
                  if any(rect.touches(member) for member in group)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return [bounding(group) for group in groups]
