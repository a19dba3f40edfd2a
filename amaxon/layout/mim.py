# ==============================================================================
# mim.py    Arrays of MIM units with strapped plates
# ==============================================================================

from dataclasses import dataclass

from amaxon.layout import LayoutError
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import Block, BlockModel, Pin, View
from amaxon.layout.geometry import Rect, bounding

GAP    = 1400    # between the bottom plates of neighbouring units
STRAP  = 2000    # metal4 between the top plates of one net
REACH  = 500     # strap onto each plate it joins
BRIDGE = 2000    # metal4 from a dummy's top plate to its bottom-plate strip
VIA4   = 800
HOP    = 1600    # metal5 across a gap with bottom-plate strips in it
HOP_INSET = 1000  # via4 centre inside the top plate's edge

DUMMY = "dummy"


# Every unit has a metal4 strip of its bottom plate along one side. Even
# columns are mirrored, so that the strips of a column pair face outwards
# and the top plates of the pair can be strapped across their gap.
def mirrored(column):
    return column % 2 == 0


@dataclass
class Unit:
    device: str
    column: int
    row:    int
    x:      int
    y:      int
    view:   View

    @property
    def top(self):
        return next(pin.rect for pin in self.view.pins
                    if pin.terminal == "C0").moved(self.x, self.y)

    @property
    def box(self):
        return self.view.box.moved(self.x, self.y)

    @property
    def capm(self):
        return self.view.capm.moved(self.x, self.y)


@dataclass
class Grid:
    name:   str
    canvas: Canvas
    view:   View
    block:  Block
    units:  list
    straps: list


def parse_slots(slots):
    """Rows of slots, bottom first, checked for shape and content."""
    if isinstance(slots, str) or not slots:
        raise LayoutError("MIM slots must be rows of device names")
    rows = [tuple(row) for row in slots]
    width = len(rows[0])
    for row in rows:
        if isinstance(row, str) or len(row) != width or not width:
            raise LayoutError(f"MIM slot rows differ in length: {slots!r}")
        for entry in row:
            if entry is not None and not isinstance(entry, str):
                raise LayoutError(f"MIM slot {entry!r} is not a name")
    return rows


def draw_grid(name, slots, views, nets):
    """A cell of MIM units in slots, with plates of one net strapped.

    slots holds rows from the bottom up, each entry a MIM device name,
    None for an empty slot or DUMMY. views maps device names to their
    unit's View, and nets to the device's (top, bottom) nets. Every
    bottom plate is one metal3 sheet, so all bottoms must share a net.
    Each device needs a unit in the bottom row, whose top plate is the
    pin that the device's leg reaches.
    """
    rows = parse_slots(slots)
    names = {entry for row in rows for entry in row
             if entry not in (None, DUMMY)}
    for device in sorted(names):
        if device not in views or device not in nets:
            raise LayoutError(f"{name}: no unit view or nets for {device}")
    if not names:
        raise LayoutError(f"{name}: no MIM in the slots")
    bottoms = {nets[device][1] for device in names}
    if len(bottoms) != 1:
        raise LayoutError(f"{name}: bottom plates on {sorted(bottoms)} "
                          "cannot share one sheet")
    bottom_net = bottoms.pop()
    largest = max(names, key=lambda device: (views[device].box.width
                                             * views[device].box.height,
                                             device))

    # Slot pitch
    width  = max(views[device].box.width for device in names)
    height = max(views[device].box.height for device in names)

    # Units
    canvas, units = Canvas(name), []
    for row_index, row in enumerate(rows):
        for column, entry in enumerate(row):
            if entry is None:
                continue
            device = largest if entry == DUMMY else entry
            orientation = "h" if mirrored(column) else "0"
            view = views[device].oriented(orientation) \
                if orientation != "0" else views[device]
            slot_x = column * (width + GAP)
            slot_y = row_index * (height + GAP)
            if mirrored(column):
                x = slot_x + width - view.box.x1
            else:
                x = slot_x - view.box.x0
            y = slot_y - view.box.y0
            unit = Unit(entry, column, row_index, x, y, view)
            units.append(unit)
            canvas.place(view.cell, f"{name}_{column}_{row_index}", x, y,
                         orientation)

    # Bottom plate sheet
    sheet = bounding(unit.box for unit in units)
    canvas.paint("metal3", sheet)

    # Top plate straps
    at = {(unit.column, unit.row): unit for unit in units}
    straps, joined = [], {id(unit): id(unit) for unit in units}

    def root(key):
        while joined[key] != key:
            key = joined[key]
        return key

    for unit in units:
        if unit.device == DUMMY:
            canvas.paint("metal4", dummy_bridge(unit))
            continue
        above = at.get((unit.column, unit.row + 1))
        beside = at.get((unit.column + 1, unit.row))
        for other, vertical in ((above, True), (beside, False)):
            if other is None or other.device != unit.device:
                continue
            if vertical or mirrored(unit.column):
                strap = strap_between(unit.top, other.top, vertical)
                canvas.paint("metal4", strap)
            else:
                strap = hop(canvas, unit.top, other.top)
            straps.append((unit.device, strap))
            joined[root(id(unit))] = root(id(other))

    # Every net reached from the bottom row
    pins, block_nets = [], {"C1": bottom_net}
    for device in sorted(names):
        mine = [unit for unit in units if unit.device == device]
        groups = {root(id(unit)) for unit in mine}
        if len(groups) != 1:
            raise LayoutError(f"{name}: the top plates of {device} fall "
                              f"into {len(groups)} unstrapped groups")
        lowest = [unit for unit in mine if unit.row == 0]
        if not lowest:
            raise LayoutError(f"{name}: {device} has no unit in the bottom "
                              "row to take its leg")
        top = min(lowest, key=lambda unit: unit.column).top
        terminal = f"{device}.C0"
        pins.append(Pin(terminal, "metal4", top, top.centre))
        block_nets[terminal] = nets[device][0]
    pins.append(Pin("C1", "metal3", sheet, sheet.centre))

    view = View(name, sheet, tuple(pins),
                capm=bounding(unit.capm for unit in units))
    block = Block(name, BlockModel(name, "mim"), block_nets,
                  members=tuple(sorted(names)))
    return Grid(name, canvas, view, block, units, straps)


def strap_between(lower, upper, vertical):
    """Metal4 from one top plate to the next above it or to its right."""
    if vertical:
        low, high = max(lower.x0, upper.x0), min(lower.x1, upper.x1)
        size = min(STRAP, high - low)
        if size <= 0:
            raise LayoutError(f"top plates at {lower} and {upper} do not "
                              "face each other")
        x = (low + high) // 2
        return Rect(x - size // 2, lower.y1 - REACH, x - size // 2 + size,
                    upper.y0 + REACH)
    low, high = max(lower.y0, upper.y0), min(lower.y1, upper.y1)
    size = min(STRAP, high - low)
    if size <= 0:
        raise LayoutError(f"top plates at {lower} and {upper} do not face "
                          "each other")
    y = (low + high) // 2
    return Rect(lower.x1 - REACH, y - size // 2, upper.x0 + REACH,
                y - size // 2 + size)


def hop(canvas, left, right):
    """Metal5 over the strips between two top plates side by side."""
    low, high = max(left.y0, right.y0), min(left.y1, right.y1)
    if high - low < HOP:
        raise LayoutError(f"top plates at {left} and {right} do not face "
                          "each other")
    y = (low + high) // 2
    first, second = left.x1 - HOP_INSET, right.x0 + HOP_INSET
    for x in (first, second):
        canvas.paint("via4", Rect.around(x, y, VIA4, VIA4))
    strap = Rect(first - HOP // 2, y - HOP // 2, second + HOP // 2,
                 y + HOP // 2)
    canvas.paint("metal5", strap)
    return strap


def dummy_bridge(unit):
    """Metal4 that ties a dummy's top plate to its own bottom-plate strip."""
    top, box = unit.top, unit.box
    y = top.centre[1]
    if mirrored(unit.column):
        return Rect(box.x0 + 100, y - BRIDGE // 2, top.x0 + REACH,
                    y + BRIDGE // 2)
    return Rect(top.x1 - REACH, y - BRIDGE // 2, box.x1 - 100,
                y + BRIDGE // 2)


def array_slots(device, rows, columns, count=None, dummies=False):
    """Slots of one device's units in rows x columns, filled row by row.

    count defaults to every slot. Slots past count are left empty, or
    hold dummies.
    """
    for value, what in ((rows, "rows"), (columns, "columns")):
        if not isinstance(value, int) or value < 1:
            raise LayoutError(f"{device}: {what} = {value!r} is not a "
                              "positive whole number")
    total = rows * columns
    count = total if count is None else count
    if not isinstance(count, int) or not 1 <= count <= total:
        raise LayoutError(f"{device}: {count!r} units do not fit "
                          f"{rows} x {columns} slots")
    spare = DUMMY if dummies else None
    return tuple(tuple(device if row * columns + column < count else spare
                       for column in range(columns))
                 for row in range(rows))
