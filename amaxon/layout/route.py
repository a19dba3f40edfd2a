# ==============================================================================
# route.py    Channel tracks, pin stubs, risers and MIM legs
# ==============================================================================

import math
from dataclasses import dataclass, field

from amaxon.layout import LayoutError
from amaxon.layout.geometry import GRID, Rect

# ------------------------------------------------------------------------------
# Dimensions, nm
# ------------------------------------------------------------------------------

VIA1           = 260
VIA2           = 280
VIA3           = 320
PIN_PAD        = 320     # metal1 square under a pin's via
PAD_WIDTH      = 260     # metal2 at a single via1
PAD_HEIGHT     = 320
STUB           = 200
TRACK          = 260
PITCH          = 440
TRACK_END      = 250     # track beyond its outermost via
TRACK_SPACE    = 300     # between two nets' pieces on one track
CHANNEL_MARGIN = 150
STACK_METAL2   = 370
STACK_METAL3   = 500
LEG            = 400

# Centre distances between the vertical wires of a channel
RISER_CLEARANCE = 450     # metal2 to metal2
STUB_CLEARANCE  = 600     # a MIM leg's via stack to metal2
LEG_CLEARANCE   = 1000    # two via stacks

# Two pads of one net closer than this on a track are joined on metal2
BRIDGE_GAP = 300

SIDES = ("left", "right")


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    """A band of horizontal metal1 tracks above a row of transistors.

    Every vertical wire that reaches the channel is a column at some x:
    stubs rise from the row's pins, risers join the net's tracks in other
    channels, and MIM legs come down from a plate above. Each wire ends on
    a via on its own net's track only, and the wires keep their clearances
    from each other, so nets whose spans do not overlap share a track.
    """

    index:     int
    y0:        int  = 0
    columns:   dict = field(default_factory=dict)
    wires:     list = field(default_factory=list)
    open_side: dict = field(default_factory=dict)
    tracks:    dict = field(default_factory=dict)

    # Planning
    def add_column(self, net, x, kind="stub"):
        """A wire of net at x that ends on the net's track."""
        self.columns.setdefault(net, []).append(x)
        self.wires.append((x, kind))

    def add_crossing(self, x):
        """A riser that passes through the channel without a via."""
        self.wires.append((x, "riser"))

    def blocked(self, kind):
        """Open intervals of x where a new wire of kind cannot go."""
        intervals = []
        for x, other in self.wires:
            if kind == "leg" and other == "leg":
                clearance = LEG_CLEARANCE
            elif "leg" in (kind, other):
                clearance = STUB_CLEARANCE
            else:
                clearance = RISER_CLEARANCE
            intervals.append((x - clearance, x + clearance))
        return intervals

    def span(self, net):
        xs = self.columns[net]
        side = self.open_side.get(net)
        start = -math.inf if side == "left" else min(xs) - TRACK_END
        end = math.inf if side == "right" else max(xs) + TRACK_END
        return start, end

    def assign_tracks(self):
        """Left-edge packing of the nets' spans onto tracks."""
        self.tracks = {}
        ends = []
        for net in sorted(self.columns, key=lambda name: (self.span(name),
                                                          name)):
            start, end = self.span(net)
            for track, last in enumerate(ends):
                if last + TRACK_SPACE <= start:
                    ends[track] = end
                    self.tracks[net] = track
                    break
            else:
                self.tracks[net] = len(ends)
                ends.append(end)

    # Geometry
    @property
    def nets(self):
        return list(self.columns)

    @property
    def count(self):
        return max(self.tracks.values(), default=-1) + 1

    @property
    def height(self):
        return track_band(self.count)

    @property
    def y1(self):
        return self.y0 + self.height

    def track_y(self, net):
        if net not in self.tracks:
            raise LayoutError(f"channel {self.index} has no track for {net}")
        return (self.y0 + CHANNEL_MARGIN + TRACK // 2
                + self.tracks[net] * PITCH)

    def track_rect(self, net, left, right):
        """The track of net past its outer vias, or out to an open side."""
        xs = self.columns[net]
        y = self.track_y(net)
        side = self.open_side.get(net)
        x0 = left if side == "left" else min(xs) - TRACK_END
        x1 = right if side == "right" else max(xs) + TRACK_END
        return Rect(x0, y - TRACK // 2, x1, y + TRACK // 2)


def track_band(count):
    """Height of a channel with count tracks."""
    if count == 0:
        return 0
    return 2 * CHANNEL_MARGIN + TRACK + (count - 1) * PITCH


def free_x(blocked, low, high, target):
    """The x in low..high on the grid nearest to target outside blocked.

    blocked holds open intervals. Returns None when every x is blocked.
    """
    low = -(-low // GRID) * GRID
    high = (high // GRID) * GRID
    if low > high:
        return None

    # Free stretches between the merged blocked intervals
    free, cursor = [], low
    for start, end in sorted(blocked):
        if start >= cursor:
            free.append((cursor, min(start, high)))
        cursor = max(cursor, end)
        if cursor > high:
            break
    if cursor <= high:
        free.append((cursor, high))

    best = None
    for start, end in free:
        start = -(-start // GRID) * GRID
        end = (end // GRID) * GRID
        if start > end:
            continue
        x = min(max(target, start), end)
        x = min(max((x // GRID) * GRID, start), end)
        if best is None or abs(x - target) < abs(best - target):
            best = x
    return best


def via1_on_track(canvas, channel, net, x):
    y = channel.track_y(net)
    canvas.paint("via1",   Rect.around(x, y, VIA1, VIA1))
    canvas.paint("metal2", Rect.around(x, y, PAD_WIDTH, PAD_HEIGHT))


# ------------------------------------------------------------------------------
# Stubs, risers and legs
# ------------------------------------------------------------------------------

def stub(canvas, channel, net, x, y):
    """A transistor pin at (x, y) on metal1, taken up to its track."""
    canvas.paint("metal1", Rect.around(x, y, PIN_PAD, PIN_PAD))
    canvas.paint("via1",   Rect.around(x, y, VIA1, VIA1))
    canvas.paint("metal2", Rect.around(x, y, PAD_WIDTH, PAD_HEIGHT))

    top = channel.track_y(net)
    if top <= y:
        raise LayoutError(f"pin of {net} at ({x}, {y}) is above its track")
    canvas.paint("metal2", Rect(x - STUB // 2, y, x - STUB // 2 + STUB, top))
    via1_on_track(canvas, channel, net, x)


def riser(canvas, lower, upper, net, x):
    """A metal2 wire at x from the net's track in lower to its track in upper."""
    bottom, top = lower.track_y(net), upper.track_y(net)
    canvas.paint("metal2", Rect(x - STUB // 2, bottom,
                                x - STUB // 2 + STUB, top))
    via1_on_track(canvas, lower, net, x)
    via1_on_track(canvas, upper, net, x)


def leg(canvas, channel, net, x, plate):
    """A MIM plate's leg at x from the plate's lower edge down to its track.

    plate is the pin of the plate in top-cell units.
    """
    y = channel.track_y(net)
    bottom = y - STACK_METAL3 // 2
    canvas.paint(plate.layer, Rect(x - LEG // 2, bottom,
                                   x - LEG // 2 + LEG, plate.rect.y0 + LEG))

    if plate.layer == "metal4":
        canvas.paint("via3",   Rect.around(x, y, VIA3, VIA3))
        canvas.paint("metal3", Rect.around(x, y, STACK_METAL3, STACK_METAL3))
    elif plate.layer != "metal3":
        raise LayoutError(f"no leg on {plate.layer}")

    canvas.paint("via2",   Rect.around(x, y, VIA2, VIA2))
    canvas.paint("metal2", Rect.around(x, y, STACK_METAL2, STACK_METAL2))
    canvas.paint("via1",   Rect.around(x, y, VIA1, VIA1))


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def draw_tracks(canvas, channel, left, right):
    """Metal1 tracks; nets open to a side run out to left or right."""
    rects = {}
    for net in channel.nets:
        rect = channel.track_rect(net, left, right)
        canvas.paint("metal1", rect)
        rects[net] = rect

        # Bridges between close pads of one net
        xs = sorted(channel.columns[net])
        y = channel.track_y(net)
        for low, high in zip(xs, xs[1:]):
            if high - low - STACK_METAL2 < BRIDGE_GAP:
                canvas.paint("metal2", Rect(low, y - PAD_HEIGHT // 2,
                                            high, y + PAD_HEIGHT // 2))
    return rects
