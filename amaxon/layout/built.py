# ==============================================================================
# built.py    Built cells read back from their Magic files
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from amaxon.layout import LayoutError
from amaxon.layout.geometry import ORIENTATIONS, Rect, bounding

# Layers of each metal plane; a contact lies on the two planes it joins
PLANES = {
    "metal1": ("metal1", "viali", "via1"),
    "metal2": ("metal2", "via1", "via2"),
    "metal3": ("metal3", "via2", "via3"),
    "metal4": ("metal4", "via3", "via4", "mimcapcontact"),
    "metal5": ("metal5", "via4"),
}

# Side of the squares of the index that the net search uses, nm
BUCKET = 5000


@dataclass(frozen=True)
class Port:
    name:  str
    index: int
    layer: str
    rect:  Rect


@dataclass
class BuiltCell:
    """A saved cell: its shapes flattened through every use, and its ports.

    box is the extent of the shapes, which is the outer edge of the
    cell's p-tap ring.
    """

    name:   str
    box:    Rect
    shapes: dict
    ports:  dict
    nets:   dict = field(default_factory=dict, repr=False)

    def port(self, name):
        if name not in self.ports:
            raise LayoutError(f"{self.name} has no port {name}")
        return self.ports[name]

    def net(self, name):
        """(layer, rect) shapes on metal joined to the port's label."""
        if name not in self.nets:
            port = self.port(name)
            self.nets[name] = joined_shapes(self.shapes, port.layer,
                                            port.rect)
        return self.nets[name]


# ------------------------------------------------------------------------------
# Magic files
# ------------------------------------------------------------------------------

def read_file(path):
    """Shapes, uses and port labels of one .mag file, in nm.

    Uses come as (cell, transform), where the transform (a, b, c, d, e, f)
    takes a child point (x, y) to (a x + b y + c, d x + e y + f).
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"cell file {path} does not exist")

    unit, layer = 10, None
    shapes, uses, labels, ports = defaultdict(list), [], [], {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "magscale":
                unit = 10 * int(words[1]) // int(words[2])
            elif words[0] == "<<":
                layer = words[1]
            elif words[0] == "rect" and layer not in (None, "checkpaint"):
                x0, y0, x1, y1 = (int(word) * unit for word in words[1:5])
                shapes[layer].append(Rect(x0, y0, x1, y1))
            elif words[0] == "use":
                uses.append([words[1], None])
            elif words[0] == "transform":
                a, b, c, d, e, f = (int(word) for word in words[1:7])
                uses[-1][1] = (a, b, c * unit, d, e, f * unit)
            elif words[0] == "rlabel":
                x0, y0, x1, y1 = (int(word) * unit for word in words[2:6])
                labels.append((words[-1], words[1], Rect(x0, y0, x1, y1)))
            elif words[0] == "port":
                ports[labels[-1][0]] = int(words[1])
        except (ValueError, IndexError):
            raise LayoutError(f"{path}:{number}: garbled line") from None
    return dict(shapes), [tuple(use) for use in uses], labels, ports


def transform_rect(rect, transform):
    a, b, c, d, e, f = transform
    xs = (a * rect.x0 + b * rect.y0 + c, a * rect.x1 + b * rect.y1 + c)
    ys = (d * rect.x0 + e * rect.y0 + f, d * rect.x1 + e * rect.y1 + f)
    return Rect(min(xs), min(ys), max(xs), max(ys))


def flatten(folder, cell, cache):
    if cell not in cache:
        shapes, uses, _, _ = read_file(Path(folder) / f"{cell}.mag")
        flat = defaultdict(list)
        for layer, rects in shapes.items():
            flat[layer].extend(rects)
        for child, transform in uses:
            if transform is None:
                raise LayoutError(f"{cell}: use of {child} has no transform")
            for layer, rects in flatten(folder, child, cache).items():
                flat[layer].extend(transform_rect(rect, transform)
                                   for rect in rects)
        cache[cell] = dict(flat)
    return cache[cell]


def read_cell(folder, name):
    """The BuiltCell saved as folder/NAME.mag, with its subcells."""
    shapes = flatten(folder, name, {})
    _, _, labels, indices = read_file(Path(folder) / f"{name}.mag")
    ports = {text: Port(text, indices[text], layer, rect)
             for text, layer, rect in labels if text in indices}
    if not ports:
        raise LayoutError(f"{name} has no port labels")
    box = bounding(rect for rects in shapes.values() for rect in rects)
    return BuiltCell(name, box, shapes, ports)


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def joined(first, second):
    """True when two rectangles share area or an edge of some length."""
    return ((first.x0 < second.x1 and second.x0 < first.x1
             and first.y0 <= second.y1 and second.y0 <= first.y1)
            or (first.y0 < second.y1 and second.y0 < first.y1
                and first.x0 <= second.x1 and second.x0 <= first.x1))


def buckets_of(rect):
    for i in range(rect.x0 // BUCKET, rect.x1 // BUCKET + 1):
        for j in range(rect.y0 // BUCKET, rect.y1 // BUCKET + 1):
            yield i, j


def joined_shapes(shapes, layer, rect):
    """Every (layer, rect) on metal that conducts to rect on layer.

    Contacts carry the search from one plane to the next. Devices do
    not, so the result is one net's wiring, whatever it reaches below.
    """
    items, index = [], defaultdict(list)
    for plane, layers in PLANES.items():
        for name in layers:
            for shape in shapes.get(name, ()):
                number = len(items)
                items.append((plane, name, shape))
                for key in buckets_of(shape):
                    index[key].append(number)

    start = [plane for plane, layers in PLANES.items() if layer in layers]
    if not start:
        raise LayoutError(f"{layer} is on no metal plane")
    seen, found = set(), []
    todo = [(plane, rect) for plane in start]
    while todo:
        plane, shape = todo.pop()
        for key in buckets_of(shape):
            for number in index[key]:
                other_plane, name, other = items[number]
                if number in seen or other_plane != plane \
                        or not joined(shape, other):
                    continue
                seen.add(number)
                found.append((name, other))
                todo.extend((next_plane, other)
                            for next_plane, layers in PLANES.items()
                            if name in layers)
    return found


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Placement:
    """A built cell placed in a parent at (x, y) in an orientation."""

    cell:        BuiltCell
    name:        str
    x:           int
    y:           int
    orientation: str = "0"

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise LayoutError(f"{self.name}: no orientation "
                              f"{self.orientation!r}")

    def rect(self, rect):
        a, b, d, e = ORIENTATIONS[self.orientation]
        return transform_rect(rect, (a, b, self.x, d, e, self.y))

    @property
    def box(self):
        return self.rect(self.cell.box)

    def shapes(self, layers=None):
        for layer, rects in self.cell.shapes.items():
            if layers is None or layer in layers:
                for rect in rects:
                    yield layer, self.rect(rect)

    def port(self, name):
        port = self.cell.port(name)
        return Port(port.name, port.index, port.layer, self.rect(port.rect))

    def net(self, name):
        return [(layer, self.rect(rect))
                for layer, rect in self.cell.net(name)]


def origin_for(cell, orientation, x0, y0):
    """(x, y) that puts the lower left of the cell's box at (x0, y0)."""
    box = Placement(cell, cell.name, 0, 0, orientation).box
    return x0 - box.x0, y0 - box.y0
