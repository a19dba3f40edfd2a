# ==============================================================================
# route.py    Channel tracks, pin stubs, MIM legs and trunks
# ==============================================================================

import math
from dataclasses import dataclass, field

from amaxon.layout import LayoutError
from amaxon.layout.geometry import Rect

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
CHANNEL_MARGIN = 300
STACK_METAL2   = 370
STACK_METAL3   = 500
LEG            = 400
TRUNK          = 260
TRUNK_PITCH    = 500

# Centre distances that a MIM leg keeps from other columns of its channel
STUB_CLEARANCE = 600
LEG_CLEARANCE  = 1000
LEG_STEP       = 50

# Two pads of one net closer than this on a track are joined on metal2
BRIDGE_GAP = 300


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    """A band of horizontal metal1 tracks above a row of transistors.

    Vertical metal2 stubs rise from the row's pins and MIM legs come down
    from above, each to a via on its own net's track only. As nothing
    enters from above except at free columns, nets whose spans do not
    overlap share a track.
    """

    index:     int
    y0:        int  = 0
    columns:   dict = field(default_factory=dict)
    stubs:     list = field(default_factory=list)
    legs:      list = field(default_factory=list)
    open_left: set  = field(default_factory=set)
    tracks:    dict = field(default_factory=dict)

    # Planning
    def add_column(self, net, x):
        self.columns.setdefault(net, []).append(x)

    def add_stub(self, net, x):
        self.stubs.append(x)
        self.add_column(net, x)

    def free_column(self, low, high):
        """The leftmost x in low..high clear of the other columns."""
        for x in range(low, high + 1, LEG_STEP):
            if all(abs(x - other) >= STUB_CLEARANCE for other in self.stubs) \
                    and all(abs(x - other) >= LEG_CLEARANCE
                            for other in self.legs):
                return x
        raise LayoutError(f"channel {self.index}: no free column for a leg "
                          f"between x = {low} and {high} nm")

    def add_leg(self, net, low, high):
        x = self.free_column(low, high)
        self.legs.append(x)
        self.add_column(net, x)
        return x

    def span(self, net):
        xs = self.columns[net]
        start = -math.inf if net in self.open_left else min(xs) - TRACK_END
        return start, max(xs) + TRACK_END

    def assign_tracks(self):
        """Left-edge packing of the nets' spans onto tracks."""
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
    def height(self):
        count = max(self.tracks.values()) + 1
        return 2 * CHANNEL_MARGIN + TRACK + (count - 1) * PITCH

    @property
    def y1(self):
        return self.y0 + self.height

    def track_y(self, net):
        if net not in self.tracks:
            raise LayoutError(f"channel {self.index} has no track for {net}")
        return (self.y0 + CHANNEL_MARGIN + TRACK // 2
                + self.tracks[net] * PITCH)

    def track_rect(self, net, left=None):
        """The track of net, from left (or its first via) past its last via."""
        xs = self.columns[net]
        y = self.track_y(net)
        x0 = min(xs) - TRACK_END if left is None else left
        return Rect(x0, y - TRACK // 2, max(xs) + TRACK_END, y + TRACK // 2)


def via1_on_track(canvas, channel, net, x):
    y = channel.track_y(net)
    canvas.paint("via1",   Rect.around(x, y, VIA1, VIA1))
    canvas.paint("metal2", Rect.around(x, y, PAD_WIDTH, PAD_HEIGHT))


# ------------------------------------------------------------------------------
# Stubs, legs and trunks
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


def trunk(canvas, channels, net, x):
    """A metal2 trunk at x joining the net's tracks in several channels."""
    ys = [channel.track_y(net) for channel in channels if net in channel.tracks]
    canvas.paint("metal2", Rect(x - TRUNK // 2, min(ys) - PAD_HEIGHT // 2,
                                x - TRUNK // 2 + TRUNK,
                                max(ys) + PAD_HEIGHT // 2))
    for channel in channels:
        if net in channel.tracks:
            via1_on_track(canvas, channel, net, x)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def draw_tracks(canvas, channel, left):
    """Metal1 tracks; nets open to the left run out to x = left."""
    rects = {}
    for net in channel.nets:
        rect = channel.track_rect(net,
                                  left if net in channel.open_left else None)
        canvas.paint("metal1", rect)
        rects[net] = rect

        # Bridges between close pads of one net
        xs = sorted(channel.columns[net])
        y = channel.track_y(net)
        for low, high in zip(xs, xs[1:]):
            if high - low - PAD_WIDTH < BRIDGE_GAP:
                canvas.paint("metal2", Rect(low, y - PAD_HEIGHT // 2,
                                            high, y + PAD_HEIGHT // 2))
    return rects
