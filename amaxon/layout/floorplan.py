# ==============================================================================
# floorplan.py    Rows, channels, ring and labels of a cell
# ==============================================================================

from dataclasses import dataclass

from amaxon.layout import LayoutError, route
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import Pin
from amaxon.layout.geometry import Rect, bounding
from amaxon.layout.ring import WIDTH as RING_WIDTH, draw_ring

KINDS       = ("nmos", "pmos", "mim")
TRANSISTORS = ("nmos", "pmos")

# ------------------------------------------------------------------------------
# Spacing, nm
# ------------------------------------------------------------------------------

WELL_GAP    = 2200    # between n-wells of unequal nets, or a well and a p-tap
CAP_GAP     = 2000    # next to a MIM
ZONE_GAP    = 1000    # between the trunks and the rows
CHANNEL_GAP = 500     # between a channel and the boxes above and below
CAP_LIFT    = 1000    # MIM box over its row's base, clear of channel metal3
LEG_MARGIN  = 300     # leg edge inside its plate's edge
RING_MARGIN = 1000


@dataclass(frozen=True)
class Recipe:
    """Placement of a cell as rows of devices, from the bottom up.

    A row entry is a device name, or a kind (nmos, pmos, mim) standing for
    every device of that kind that no entry names, in netlist order. The
    MIMs of a row come after its transistors and hang into the channel of
    the row below. substrate is the net of every nMOS body and of the
    cell's p-tap ring. probes are inner nets that get plain labels.
    """

    rows:      tuple
    substrate: str   = "VSS"
    probes:    tuple = ()


@dataclass
class Placed:
    """One drawn copy of a netlist device."""

    device: object
    copy:   int
    view:   object
    row:    int
    x:      int = 0
    y:      int = 0

    @property
    def name(self):
        if self.device.count == 1:
            return self.device.name
        return f"{self.device.name}_{self.copy}"

    @property
    def kind(self):
        return self.device.model.kind

    @property
    def box(self):
        return self.view.box.moved(self.x, self.y)

    def pin(self, terminal):
        return next(pin for net, pin in self.pins()
                    if pin.terminal == terminal)

    def pins(self):
        """(net, pin) pairs in top-cell units."""
        return [(self.device.nets[pin.terminal],
                 Pin(pin.terminal, pin.layer, pin.rect.moved(self.x, self.y),
                     (pin.via[0] + self.x, pin.via[1] + self.y)))
                for pin in self.view.pins]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def expand_rows(recipe, subckt):
    """The recipe's rows as lists of netlist devices."""
    named = {entry for row in recipe.rows for entry in row
             if entry not in KINDS}
    for name in sorted(named):
        subckt.device(name)

    rows, used = [], set()
    for row in recipe.rows:
        devices = []
        for entry in row:
            if entry in KINDS:
                found = [device for device in subckt.devices.values()
                         if device.model.kind == entry
                         and device.name not in named | used]
            else:
                found = [subckt.device(entry)]
            for device in found:
                if device.name in used:
                    raise LayoutError(f"{device.name} is placed twice")
                used.add(device.name)
                devices.append(device)
        rows.append(devices)

    missing = [name for name in subckt.devices if name not in used]
    if missing:
        raise LayoutError("the recipe places no " + ", ".join(missing))
    return rows


def check_rows(rows, substrate):
    for index, row in enumerate(rows):
        kinds = [device.model.kind for device in row]
        if "mim" in kinds and index == 0:
            raise LayoutError("a MIM needs a channel below it, so it cannot "
                              "sit in the bottom row")
        if "mim" in kinds and any(kind in TRANSISTORS for kind in
                                  kinds[kinds.index("mim"):]):
            raise LayoutError(f"row {index}: transistors follow a MIM")

        for device in row:
            if device.model.kind == "nmos" and \
                    device.nets["B"] != substrate:
                raise LayoutError(f"{device.name}: nMOS body on "
                                  f"{device.nets['B']}, but every nMOS "
                                  f"body is the substrate {substrate}")


def channel_members(rows):
    """For each row, the nets that need a track in the channel above it."""
    members = [{} for _ in rows]
    for index, row in enumerate(rows):
        for device in row:
            if device.model.kind == "mim":
                for net in device.nets.values():
                    members[index - 1].setdefault(net)
                continue
            for terminal, net in device.nets.items():
                if not (terminal == "B" and device.model.kind == "nmos"):
                    members[index].setdefault(net)
    return members


def gap(left, right):
    """Space between the boxes of two neighbours in a row.

    nMOS rings abut, and so do the n-wells of pMOS with one body net,
    which merge into one well.
    """
    kinds = (left.model.kind, right.model.kind)
    if "mim" in kinds:
        return CAP_GAP
    if kinds == ("nmos", "nmos"):
        return 0
    if kinds == ("pmos", "pmos") and left.nets["B"] == right.nets["B"]:
        return 0
    return WELL_GAP


def place_columns(rows, views, left):
    """Placed copies with x set, each row packed from left."""
    placed = []
    for index, row in enumerate(rows):
        cursor, previous = left, None
        for device in row:
            view = views[device.name]
            for copy in range(device.count):
                if previous is not None:
                    cursor += gap(previous, device)
                item = Placed(device, copy, view, index, x=cursor - view.box.x0)
                placed.append(item)
                cursor, previous = item.box.x1, device
    return placed


def plan_channels(placed, members, trunk_x, substrate):
    """Channels with every column placed and every net on a track."""
    channels = {index: route.Channel(index)
                for index, nets in enumerate(members) if nets}

    # Stubs
    for item in placed:
        if item.kind in TRANSISTORS:
            for net, pin in item.pins():
                channels[item.row].add_stub(net, pin.via[0])

    # MIM legs
    legs = []
    for item in placed:
        if item.kind == "mim":
            channel = channels[item.row - 1]
            for net, pin in item.pins():
                low  = pin.rect.x0 + LEG_MARGIN + route.LEG // 2
                high = pin.rect.x1 - LEG_MARGIN - route.LEG // 2
                legs.append((item, pin.terminal, channel.add_leg(net, low,
                                                                 high)))

    # Trunks and the substrate
    for channel in channels.values():
        for net, x in trunk_x.items():
            if net in channel.columns:
                channel.add_column(net, x)
        if substrate in channel.columns:
            channel.open_left.add(substrate)
        channel.assign_tracks()
    return channels, legs


def place_rows(rows, placed, channels):
    """Set every copy's y and each channel's, from the bottom up.

    A row starts above the channel below it, and above any lower MIM
    that it would otherwise run into.
    """
    base, caps_below = 0, []
    for index in range(len(rows)):
        items = [item for item in placed if item.row == index]
        if items:
            low  = min(item.box.x0 for item in items) - CAP_GAP
            high = max(item.box.x1 for item in items) + CAP_GAP
            for cap in caps_below:
                if cap.box.x0 < high and low < cap.box.x1:
                    base = max(base, cap.box.y1 + CAP_GAP)

        fets = [item for item in items if item.kind in TRANSISTORS]
        caps = [item for item in items if item.kind == "mim"]
        for item in fets:
            item.y = base - item.view.box.y0
        for item in caps:
            item.y = base + CAP_LIFT - item.view.box.y0
        caps_below.extend(caps)

        top = max((item.box.y1 for item in fets), default=base)
        base = top + CHANNEL_GAP
        if index in channels:
            channels[index].y0 = top + CHANNEL_GAP
            base = channels[index].y1 + CHANNEL_GAP


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drawing:
    canvas: Canvas
    box:    Rect
    placed: list

    @property
    def area_um2(self):
        return self.box.width * self.box.height / 1e6


def draw_cell(name, subckt, recipe, views):
    """The top cell of subckt, laid out by recipe with the device views."""
    if recipe.substrate not in subckt.nets():
        raise LayoutError(f"substrate net {recipe.substrate} is not in "
                          f"{subckt.name}")
    rows = expand_rows(recipe, subckt)
    check_rows(rows, recipe.substrate)

    members = channel_members(rows)
    shared = sorted({net for channel in members for net in channel
                     if net != recipe.substrate
                     and sum(net in other for other in members) > 1})
    trunk_x = {net: index * route.TRUNK_PITCH + route.TRUNK_PITCH // 2
               for index, net in enumerate(shared)}

    left = len(shared) * route.TRUNK_PITCH + ZONE_GAP
    placed = place_columns(rows, views, left)
    channels, legs = plan_channels(placed, members, trunk_x,
                                   recipe.substrate)
    place_rows(rows, placed, channels)
    ordered = [channels[index] for index in sorted(channels)]
    canvas = Canvas(name)

    # Devices
    for item in placed:
        canvas.place(item.view.cell, item.name, item.x, item.y)

    # Stubs
    for item in placed:
        if item.kind in TRANSISTORS:
            for net, pin in item.pins():
                route.stub(canvas, channels[item.row], net, *pin.via)

    # MIM legs
    for item, terminal, x in legs:
        route.leg(canvas, channels[item.row - 1], item.device.nets[terminal],
                  x, item.pin(terminal))

    # Trunks
    for net, x in trunk_x.items():
        route.trunk(canvas, ordered, net, x)

    # Tracks
    content = bounding([item.box for item in placed]
                       + [rect for _, rect in canvas.shapes])
    inner = content.grown(RING_MARGIN)
    tracks = {}
    for channel in ordered:
        for net, rect in route.draw_tracks(canvas, channel,
                                           inner.x0 - RING_WIDTH).items():
            tracks.setdefault(net, rect)
            for item in placed:
                if item.kind == "mim" and rect.overlaps(item.box):
                    raise LayoutError(f"track of {net} runs under "
                                      f"{item.name}")

    # Guard ring
    ring = draw_ring(canvas, inner)

    # Labels
    for index, port in enumerate(subckt.ports, start=1):
        if port == recipe.substrate:
            canvas.label(port, "metal1", ring.left, port=index)
        elif port in tracks:
            canvas.label(port, "metal1", tracks[port], port=index)
        else:
            raise LayoutError(f"port {port} reaches no device")
    for probe in recipe.probes:
        if probe in tracks and probe not in subckt.ports:
            canvas.label(probe, "metal1", tracks[probe])

    return Drawing(canvas, inner.grown(RING_WIDTH), placed)
