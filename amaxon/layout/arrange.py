# ==============================================================================
# arrange.py    Row packing and order search for the transistors
# ==============================================================================

import math
import random
from dataclasses import dataclass, field

from amaxon.layout import route
from amaxon.layout.devices import Pin
from amaxon.layout.ring import WIDTH as RING_WIDTH

# ------------------------------------------------------------------------------
# Spacing, nm
# ------------------------------------------------------------------------------

WELL_GAP    = 2000    # between n-wells that do not merge (nwell.8)
KIND_GAP    = 300     # between an nMOS ring and a pMOS well (diff/tap.20)
SHARED_RING = 950     # overlap of two pMOS of one height that share a side
CHANNEL_GAP = 0       # between a channel and the boxes above and below
RING_MARGIN = 1000    # between the content and the cell's p-tap ring
CAP_GAP     = 1400    # between two MIM plates (capm.11 with the plate margin)

# A plate keeps this far above the top of the channel that its legs end in,
# so that the via stacks there stay 1.34 um from its capm (capm.11)
CAP_CLEARANCE = 1200

# Search effort
STEPS = 4000
SEEDS = (1, 2, 3, 4)
HOT   = 40.0      # um2
COLD  = 0.2
MEMO  = 200000    # packed rows kept between steps

# Vertical run taken for each channel that a short net's riser crosses
RISE_LENGTH = 6000


# ------------------------------------------------------------------------------
# Placed devices
# ------------------------------------------------------------------------------

def copy_name(device, copy):
    """Cell instance name of one drawn copy of a netlist device."""
    if device.count == 1:
        return device.name
    return f"{device.name}_{copy}"


@dataclass(eq=False)
class Placed:
    """One drawn copy of a netlist device.

    variants maps each orientation that the copy may take to its view.
    lead is false for a pMOS that shares a ring side with the one on its
    left. Its tap then needs no wire of its own, and it is drawn from
    bare, the views without metal on the tap, when there are any.
    """

    device:      object
    copy:        int
    variants:    dict
    row:         int  = 0
    x:           int  = 0
    y:           int  = 0
    orientation: str  = "0"
    lead:        bool = True
    rows:        tuple = field(default=())
    bare:        dict  = None
    offsets:     dict  = field(default_factory=dict, repr=False)

    @property
    def name(self):
        return copy_name(self.device, self.copy)

    @property
    def kind(self):
        return self.device.model.kind

    @property
    def view(self):
        if self.lead or not self.bare:
            return self.variants[self.orientation]
        return self.bare[self.orientation]

    @property
    def box(self):
        return self.view.box.moved(self.x, self.y)

    @property
    def turned(self):
        return self.orientation in ("90", "270")

    def pin(self, terminal):
        return next(pin for net, pin in self.pins()
                    if pin.terminal == terminal)

    def pins(self):
        """(net, pin) pairs in top-cell units."""
        return [(self.device.nets[pin.terminal],
                 Pin(pin.terminal, pin.layer, pin.rect.moved(self.x, self.y),
                     (pin.via[0] + self.x, pin.via[1] + self.y)))
                for pin in self.view.pins]

    def wired_pins(self):
        """The pins that get a stub: all but the taps of shared rings."""
        return [(net, pin) for net, pin in self.pins()
                if self.lead or pin.terminal != "B"]

    def columns(self):
        """(net, x) of the stubs, from offsets kept per orientation."""
        key = (self.orientation, self.lead)
        offsets = self.offsets.get(key)
        if offsets is None:
            offsets = [(self.device.nets[pin.terminal], pin.via[0])
                       for pin in self.view.pins
                       if self.lead or pin.terminal != "B"]
            self.offsets[key] = offsets
        return [(net, self.x + offset) for net, offset in offsets]


# ------------------------------------------------------------------------------
# Packing
# ------------------------------------------------------------------------------

def shares(left, right):
    """True when right shares its left ring side with left."""
    return (left.kind == right.kind == "pmos"
            and left.device.nets["B"] == right.device.nets["B"]
            and not left.turned and not right.turned
            and left.view.box.height == right.view.box.height)


def gap(left, right):
    """Space between the boxes of two neighbours in a row.

    nMOS rings abut. pMOS of one body net abut, so that their wells
    merge, and two of one height and orientation share a ring side.
    """
    kinds = (left.kind, right.kind)
    if "resistor" in kinds:
        return RING_MARGIN
    if kinds == ("nmos", "nmos"):
        return 0
    if kinds == ("pmos", "pmos"):
        if left.device.nets["B"] != right.device.nets["B"]:
            return WELL_GAP
        return -SHARED_RING if shares(left, right) else 0
    return KIND_GAP


# Least height between the boxes of two devices in adjacent rows
# The resistor array carries its own margin in its box
RISE_GAPS = {frozenset(("pmos",)):             WELL_GAP,
             frozenset(("nmos", "pmos")):     KIND_GAP,
             frozenset(("nmos",)):             0,
             frozenset(("resistor",)):         0,
             frozenset(("resistor", "nmos")): 0,
             frozenset(("resistor", "pmos")): 0}


def rise_gap(lower, upper):
    return RISE_GAPS[frozenset((lower.kind, upper.kind))]


def pack_row(items, left):
    """Set x of each item from left to right; returns the right edge."""
    cursor, previous = left, None
    for item in items:
        item.lead = True
        if previous is not None:
            item.lead = not shares(previous, item)
            cursor += gap(previous, item)
        item.x = cursor - item.view.box.x0
        cursor, previous = item.box.x1, item
    return cursor


def track_count(spans):
    """Tracks that left-edge packing needs for the (start, end) spans."""
    ends = []
    for start, end in sorted(spans):
        for track, last in enumerate(ends):
            if last + route.TRACK_SPACE <= start:
                ends[track] = end
                break
        else:
            ends.append(end)
    return len(ends)


def reach(items):
    """Leftmost and rightmost stub of each net in a row."""
    found = {}
    for item in items:
        for net, x in item.columns():
            low, high = found.get(net, (x, x))
            found[net] = (min(low, x), max(high, x))
    return found


def joined(reaches, substrate):
    """The reaches widened so that each net's risers need no track of their own.

    A net in several channels is joined by a riser between each two in
    turn. Where their reaches do not overlap, the riser stands in the gap
    and both reaches grow to it.
    """
    reaches = [dict(found) for found in reaches]
    channels = {}
    for index, found in enumerate(reaches):
        for net in found:
            if net != substrate:
                channels.setdefault(net, []).append(index)

    for net, indices in channels.items():
        for lower, upper in zip(indices, indices[1:]):
            low_a, high_a = reaches[lower][net]
            low_b, high_b = reaches[upper][net]
            if high_a < low_b or high_b < low_a:
                x = (min(high_a, high_b) + max(low_a, low_b)) // 2
                reaches[lower][net] = (min(low_a, x), max(high_a, x))
                reaches[upper][net] = (min(low_b, x), max(high_b, x))
    return reaches


def spans_of(found, substrate, left, right):
    """Track spans of the reaches, the substrate open to its nearer side."""
    spans = []
    for net, (low, high) in found.items():
        start, end = low - route.TRACK_END, high + route.TRACK_END
        if net == substrate:
            if low - left <= right - high:
                start = -math.inf
            else:
                end = math.inf
        spans.append((start, end))
    return spans


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def wire_length(reaches, net, anchors=()):
    """Estimated wire of net in nm: track reaches, risers and leg runs.

    anchors are the (low, high) x ranges where the net's MIM legs may
    stand. A leg outside the net's reach adds the run out to it.
    """
    indices = [index for index, found in enumerate(reaches) if net in found]
    if not indices:
        return 0
    length = sum(reaches[index][net][1] - reaches[index][net][0]
                 for index in indices)
    length += RISE_LENGTH * (indices[-1] - indices[0])
    low = min(reaches[index][net][0] for index in indices)
    high = max(reaches[index][net][1] for index in indices)
    for start, end in anchors:
        length += max(start - high, low - end, 0)
    return length


def row_figures(row, memo):
    """Right edge, height, stub reach and kinds of a row packed from 0."""
    key = tuple((id(item), item.orientation) for item in row)
    found = memo.get(key)
    if found is None:
        right = pack_row(row, 0)
        found = (right, max(item.view.box.height for item in row),
                 reach(row), {item.kind for item in row})
        if len(memo) > MEMO:
            memo.clear()
        memo[key] = found
    return found


def estimate(rows, substrate, caps, memo=None, short=None, wire_cost=0.0):
    """Area in um2 of a cell with these rows, plus the cost of short nets.

    Risers are taken to stand where they lengthen no track, and legs are
    left out. caps holds the MIM views that go over the rows. short maps
    each net to keep short to its leg ranges, and every um of its wire
    costs wire_cost um2.
    """
    figures = [row_figures(row, {} if memo is None else memo)
               for row in rows]
    width = max(figure[0] for figure in figures)
    reaches = joined([figure[2] for figure in figures], substrate)

    height, first_top, lower = 0, None, set()
    for (_, tallest, _, kinds), found in zip(figures, reaches):
        if lower:
            rise = max(RISE_GAPS[frozenset((low, high))] for low in lower
                       for high in kinds)
            height += max(rise - 2 * CHANNEL_GAP, 0)
        count = track_count(spans_of(found, substrate, 0, width))
        height += tallest + route.track_band(count)
        if first_top is None:
            first_top = height
        lower = kinds

    edge = RING_MARGIN + RING_WIDTH
    if caps:
        across = sum(cap.box.width for cap in caps) \
            + CAP_GAP * (len(caps) - 1)
        width = max(width, across - 2 * edge)
        tallest = max(cap.box.height for cap in caps)
        height = max(height, first_top + CAP_CLEARANCE + tallest - edge)
    area = (width + 2 * edge) * (height + 2 * edge) / 1e6
    for net, anchors in (short or {}).items():
        area += wire_cost * wire_length(reaches, net, anchors) / 1000
    return area


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def arrange(rows, substrate, caps, steps=STEPS, seed=SEEDS[0], short=None,
            wire_cost=0.0, fixed=()):
    """Order, orient and share the items among rows to shrink the cell.

    Each item may move to any row listed in its rows field. The search
    is simulated annealing from a fixed seed, so that every run of one
    netlist gives one layout. short and wire_cost weigh the nets to
    keep short, as in estimate. Items in fixed keep their row, place
    and orientation. Returns the best rows and their estimate.
    """
    chooser = random.Random(seed)
    current = [list(row) for row in rows]
    kept = {id(item) for item in fixed}
    movable = [item for row in current for item in row
               if id(item) not in kept]
    if not movable:
        return current, estimate(current, substrate, caps, None, short,
                                 wire_cost)
    memo = {}
    cost = estimate(current, substrate, caps, memo, short, wire_cost)
    best, best_cost = [list(row) for row in current], cost
    best_turns = [item.orientation for item in movable]

    for step in range(steps):
        temperature = HOT * (COLD / HOT) ** (step / max(steps - 1, 1))
        undo = propose(current, movable, chooser, kept)
        if undo is None:
            continue
        if not all(current):
            undo()
            continue
        trial = estimate(current, substrate, caps, memo, short,
                         wire_cost)
        if trial <= cost or chooser.random() < math.exp((cost - trial)
                                                         / temperature):
            cost = trial
            if cost < best_cost:
                best = [list(row) for row in current]
                best_cost = cost
                best_turns = [item.orientation for item in movable]
        else:
            undo()

    for item, orientation in zip(movable, best_turns):
        item.orientation = orientation
    for index, row in enumerate(best):
        for item in row:
            item.row = index
    return best, best_cost


def propose(rows, movable, chooser, kept=frozenset()):
    """Make one random change to rows; returns a function that undoes it.

    kept holds the ids of fixed items, which no move splits apart.
    """
    item = chooser.choice(movable)
    here = next(index for index, row in enumerate(rows) if item in row)
    position = rows[here].index(item)
    move = chooser.random()

    # Flip
    if move < 0.15:
        choices = [name for name in item.variants if name != item.orientation]
        if not choices:
            return None
        old = item.orientation
        item.orientation = chooser.choice(choices)

        def undo():
            item.orientation = old
        return undo

    # Swap
    if move < 0.55:
        other = chooser.choice(movable)
        there = next(index for index, row in enumerate(rows) if other in row)
        if other is item or here not in other.rows or there not in item.rows:
            return None
        other_position = rows[there].index(other)
        rows[here][position], rows[there][other_position] = other, item

        def undo():
            rows[here][position], rows[there][other_position] = item, other
        return undo

    # Move
    there = chooser.choice(item.rows)
    rows[here].pop(position)
    target = chooser.randint(0, len(rows[there]))
    ends = [index for index, other in enumerate(rows[there])
            if id(other) in kept]
    if ends and ends[0] < target <= ends[-1]:
        target = chooser.choice((ends[0], ends[-1] + 1))
    rows[there].insert(target, item)

    def undo():
        rows[there].pop(target)
        rows[here].insert(position, item)
    return undo
