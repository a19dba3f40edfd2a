# ==============================================================================
# floorplan.py    Rows, channels, MIMs, ring and labels of a cell
# ==============================================================================

from dataclasses import dataclass, replace

from amaxon.layout import LayoutError, arrange, route
from amaxon.layout.arrange import (CAP_CLEARANCE, CAP_GAP, CHANNEL_GAP,
                                   RING_MARGIN, Placed, pack_row, rise_gap)
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import Block, BlockModel, Pin
from amaxon.layout.mim import DUMMY
from amaxon.layout.resistors import Snake
from amaxon.layout.rows import check_fixed
from amaxon.layout.geometry import Rect, bounding, distance
from amaxon.layout.ring import IMPLANT, WIDTH as RING_WIDTH, draw_ring

KINDS       = ("nmos", "pmos", "mim", "resistor")
TRANSISTORS = ("nmos", "pmos")
RESISTORS   = "resistor"    # row entry of the resistor array

LEG_MARGIN  = 300     # leg edge inside its plate's edge
CAPM_SPACE  = 1340    # capm to metal3 that is not its own plate (capm.11)
RISER_REACH = 100000  # how far beside the rows a riser may stand

# Centre distance from a short net's leg to a leg of another net, kept when
# the plate has room, because two via stacks side by side couple strongly
SHORT_LEG_CLEARANCE = 3000

# Length of a port's track that must lie clear of every MIM, so that the
# level above can drop a via stack onto it through metal2 and metal3
PORT_REACH = 3200


@dataclass(frozen=True)
class Recipe:
    """Placement of a cell as rows of transistors with MIMs over them.

    rows run from the bottom up. A row entry is a device name, which
    puts that device in the row, or a kind (nmos, pmos) standing for every
    device of that kind that no entry names. A kind in several rows
    shares its devices among them. Order, orientation and sharing are
    searched for the smallest cell.

    caps lists the MIMs from left to right over the top of the cell, by
    name or as mim for every MIM not named. substrate is the net of every
    nMOS body and of the cell's p-tap ring. probes are inner nets that get
    plain labels. A transistor taller than turn (um) may be placed on its
    side. The search runs steps long from each of seeds, and the smallest
    cell is kept. Every um of wire on the nets in short costs the search
    wire_cost um2 of area.

    A resistor entry in rows places the array of every resistor, each one
    snake of fingers no longer than finger (um), in the order of
    resistors and then of the netlist. grid holds rows of MIM slots, from
    the bottom up, for one block of MIMs over the cell (mim.draw_grid).
    Each name sequence in fixed (rows.mirror, rows.pair_common_centroid)
    stands in one row as given, and the search keeps it whole and in
    order, while other devices of that row go on either side.

    Each device named in fingers has its m copies drawn as the fingers of
    one device, which LVS merges back into the same total width.

    With reachable, every port's track runs clear of the MIMs for
    PORT_REACH, so that a cell placed by an assembly can be reached from
    above.
    """

    rows:      tuple
    caps:      tuple = ("mim",)
    substrate: str   = "VSS"
    probes:    tuple = ()
    turn:      float = None
    steps:     int   = arrange.STEPS
    seeds:     tuple = arrange.SEEDS
    short:     tuple = ()
    wire_cost: float = 0.0
    resistors: tuple = ()
    finger:    float = 100.0
    grid:      tuple = ()
    fixed:     tuple = ()
    fingers:   tuple = ()
    reachable: bool  = False


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def drawn_as_fingers(subckt, names):
    """subckt with the m copies of each device in names made its fingers.

    The schematic keeps single-finger units in parallel, because the
    models pick their bin by the total width, so a multi-finger device
    simulates unlike its own fingers.
    """
    for name in names:
        device = subckt.devices.get(name)
        if device is None:
            raise LayoutError(f"{name}: no such device to draw as fingers")
        if device.model.kind not in TRANSISTORS:
            raise LayoutError(f"{name}: only a transistor is drawn as fingers")
        subckt.devices[name] = replace(device, width=device.width * device.count,
                                       fingers=device.fingers * device.count,
                                       count=1)
    return subckt


def expand_rows(recipe, subckt):
    """The recipe's rows as lists of netlist devices, and its caps.

    Devices that a kind entry brings in go to its rows in netlist order,
    in runs of about equal count.
    """
    grid = [entry for row in recipe.grid for entry in row
            if entry not in (None, DUMMY)]
    entries = [entry for row in recipe.rows for entry in row] \
        + list(recipe.caps) + list(recipe.resistors) + grid
    named = {entry for entry in entries if entry not in KINDS}
    for name in sorted(named):
        subckt.device(name)

    rows = [[] for _ in recipe.rows]
    used, pools = set(), {}

    def take(device):
        if device.name in used:
            raise LayoutError(f"{device.name} is placed twice")
        used.add(device.name)

    # Resistor array and MIM grid
    for device in resistor_devices(recipe, subckt):
        take(device)
    for name in sorted(set(grid)):
        device = subckt.device(name)
        if device.model.kind != "mim":
            raise LayoutError(f"{name} in the grid is not a MIM")
        if grid.count(name) != device.count:
            raise LayoutError(f"{name}: {grid.count(name)} grid slots for "
                              f"m = {device.count}")
        take(device)

    # Named devices and kinds
    for index, row in enumerate(recipe.rows):
        for entry in row:
            if entry == "mim":
                raise LayoutError("MIMs go over the rows, in caps")
            if entry == RESISTORS:
                rows[index].append(RESISTORS)
                continue
            if entry in KINDS:
                if index not in pools.setdefault(entry, []):
                    pools[entry].append(index)
                continue
            device = subckt.device(entry)
            if device.model.kind == "mim":
                raise LayoutError(f"{entry} is a MIM, which goes in caps")
            if device.model.kind == "resistor" and device.name in used:
                raise LayoutError(f"{entry} is in the resistor array")
            take(device)
            rows[index].append(device)

    # Shared kinds
    for kind, indices in pools.items():
        found = [device for device in subckt.devices.values()
                 if device.model.kind == kind and device.name not in named]
        for number, device in enumerate(found):
            take(device)
            rows[indices[number * len(indices) // len(found)]].append(device)

    # MIMs
    caps = []
    for entry in recipe.caps:
        if entry == "mim":
            found = [device for device in subckt.devices.values()
                     if device.model.kind == "mim"
                     and device.name not in named]
        else:
            found = [subckt.device(entry)]
        for device in found:
            if device.model.kind != "mim":
                raise LayoutError(f"{device.name} in caps is not a MIM")
            take(device)
            caps.append(device)

    missing = [name for name in subckt.devices if name not in used]
    if missing:
        raise LayoutError("the recipe places no " + ", ".join(missing))
    return rows, caps


def resistor_devices(recipe, subckt):
    """The resistors of the array, when a row holds it, in array order."""
    if not any(RESISTORS in row for row in recipe.rows):
        if recipe.resistors:
            raise LayoutError("resistors are listed, but no row holds "
                              "the resistor array")
        return []
    listed = [subckt.device(name) for name in recipe.resistors]
    for device in listed:
        if device.model.kind != "resistor":
            raise LayoutError(f"{device.name} in resistors is not a "
                              "resistor")
    listed += [device for device in subckt.devices.values()
               if device.model.kind == "resistor" and device not in listed]
    if not listed:
        raise LayoutError(f"{subckt.name} has no resistor for the array")
    return listed


def snakes(recipe, subckt):
    """Snake of each resistor of the array, in array order.

    A resistor of m > 1 would need parallel snakes, which the array does
    not draw.
    """
    found = []
    for device in resistor_devices(recipe, subckt):
        if device.count != 1:
            raise LayoutError(f"{device.name}: m = {device.count} resistors "
                              "are not drawn")
        found.append(Snake.of(device.name, device.length, recipe.finger))
    return found


def check_sequence(rows, names):
    """Refuse a fixed sequence that is not whole in one row."""
    names = tuple(names)
    for row in rows:
        row = tuple(row)
        for start in range(len(row) - len(names) + 1):
            if row[start:start + len(names)] == names:
                return
    raise LayoutError(f"no row holds {' '.join(names)} in that order")


def check_rows(rows, substrate):
    for device in (device for row in rows for device in row
                   if device != RESISTORS):
        if device.model.kind not in TRANSISTORS:
            raise LayoutError(f"{device.name}: no row place for a "
                              f"{device.model.kind}")
        if device.model.kind == "nmos" and device.nets["B"] != substrate:
            raise LayoutError(f"{device.name}: nMOS body on "
                              f"{device.nets['B']}, but every nMOS "
                              f"body is the substrate {substrate}")


def variants(device, view, turn):
    """The orientations that a transistor may take, with their views."""
    found = {"0": view, "h": view.oriented("h")}
    if turn is not None and view.box.height > turn * 1000 \
            and device.fingers == 1:
        try:
            found["90"]  = view.oriented("90")
            found["270"] = view.oriented("270")
        except LayoutError:
            pass
    return found


def items_of(rows, views, recipe, bare, array=None):
    """Placed copies of the devices, each allowed in its kind's rows.

    array is the drawn resistor array for the row that holds it.
    """
    allowed = {}
    for index, row in enumerate(recipe.rows):
        for entry in row:
            allowed.setdefault(entry, []).append(index)

    placed = []
    for index, row in enumerate(rows):
        items = []
        for device in row:
            if device == RESISTORS:
                if array is None:
                    raise LayoutError("a row holds the resistor array, but "
                                      "none is drawn")
                block = Block(array.name, BlockModel(array.name, "resistor"),
                              array.nets)
                items.append(Placed(block, 0, {"0": array.view}, row=index,
                                    rows=(index,)))
                continue
            choices = allowed.get(device.name) or allowed[device.model.kind]
            shapes = variants(device, views[device.name], recipe.turn)
            plain = None
            if device.name in bare:
                plain = {orientation: bare[device.name].oriented(orientation)
                         for orientation in shapes}
            for copy in range(device.count):
                items.append(Placed(device, copy, shapes, row=index,
                                    rows=tuple(sorted(set(choices))),
                                    bare=plain))
        placed.append(items)
    return placed


def stack(rows, channels):
    """Set every copy's y and each channel's, from the bottom up."""
    base, lower = 0, []
    for index, row in enumerate(rows):
        for item in row:
            for below in lower:
                need = rise_gap(below, item)
                if need and distance(below.box, item.box)[0] < need:
                    base = max(base, below.box.y1 + need)
        for item in row:
            item.y = base - item.view.box.y0

        channel = channels[index]
        channel.y0 = max(item.box.y1 for item in row) + CHANNEL_GAP
        base, lower = channel.y1 + CHANNEL_GAP, row


# ------------------------------------------------------------------------------
# MIMs
# ------------------------------------------------------------------------------

@dataclass(eq=False)
class Cap:
    """A MIM over the rows and the channel that its legs end in."""

    device:  object
    view:    object
    copy:    int = 0
    x:       int = 0
    y:       int = 0
    channel: int = 0

    @property
    def name(self):
        return arrange.copy_name(self.device, self.copy)

    @property
    def box(self):
        return self.view.box.moved(self.x, self.y)

    @property
    def capm(self):
        return self.view.capm.moved(self.x, self.y)

    def pins(self):
        return [(self.device.nets[pin.terminal],
                 Pin(pin.terminal, pin.layer, pin.rect.moved(self.x, self.y),
                     (pin.via[0] + self.x, pin.via[1] + self.y)))
                for pin in self.view.pins]

    def plate(self):
        return next(pin for _, pin in self.pins() if pin.terminal == "C1")


def lift(cap, channel):
    """y that puts the cap's plate CAP_CLEARANCE above the channel."""
    plate = next(pin for pin in cap.view.pins if pin.terminal == "C1")
    return channel.y1 + CAP_CLEARANCE - plate.rect.y0


def hang_caps(caps, channels, content):
    """Place the caps left to right over the top, each over a channel.

    A cap hangs over the highest channel that lets it stay under the top
    of the ring, or over the lowest when none does.
    """
    edge = RING_MARGIN + RING_WIDTH
    top = content.y1 + edge
    x = content.x0 - edge
    ordered = [channels[index] for index in sorted(channels)]
    for cap in caps:
        cap.x = x - cap.view.box.x0
        cap.channel = ordered[0].index
        for channel in ordered:
            if lift(cap, channel) + cap.view.box.y1 <= top:
                cap.channel = channel.index
        cap.y = lift(cap, channels[cap.channel])
        x = cap.box.x1 + CAP_GAP


def plan_legs(caps, channels, low, short=()):
    """A free column in the cap's channel for each plate's leg.

    Legs stay right of low, the left end of the rows. A cap beyond the
    right end of the rows takes its channel's tracks out to its legs.
    Legs of the nets in short keep SHORT_LEG_CLEARANCE from the legs of
    other nets where the plate leaves room.
    """
    legs, placed = [], []
    for cap in caps:
        channel = channels[cap.channel]
        for net, pin in cap.pins():
            left  = max(pin.rect.x0 + LEG_MARGIN + route.LEG // 2, low)
            right = pin.rect.x1 - LEG_MARGIN - route.LEG // 2
            xs = channel.columns.get(net)
            target = (min(xs) + max(xs)) // 2 if xs else (left + right) // 2
            blocked = channel.blocked("leg")
            apart = [(x - SHORT_LEG_CLEARANCE, x + SHORT_LEG_CLEARANCE)
                     for index, other, x in placed
                     if index == channel.index and other != net
                     and (net in short or other in short)]
            x = route.free_x(blocked + apart, left, right, target)
            if x is None:
                x = route.free_x(blocked, left, right, target)
            if x is None:
                raise LayoutError(f"channel {channel.index}: no free "
                                  f"column for a leg of {cap.name} "
                                  f"between x = {left} and {right} nm")
            channel.add_column(net, x, "leg")
            legs.append((cap, pin.terminal, x))
            placed.append((channel.index, net, x))
    return legs


def check_caps(canvas, caps):
    """Refuse metal3 that comes near a capm other than its own plate's."""
    for cap in caps:
        plate, capm = cap.plate().rect, cap.capm
        for rect in canvas.rects("metal3"):
            if rect.touches(plate):
                continue
            if max(distance(rect, capm)) < CAPM_SPACE:
                raise LayoutError(f"metal3 at {rect} lies within "
                                  f"{CAPM_SPACE} nm of the MIM of "
                                  f"{cap.name}")
        for other in caps:
            if other is not cap and max(distance(other.box, cap.box)) \
                    < CAP_GAP:
                raise LayoutError(f"{cap.name} and {other.name} overlap")


# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

def plan_risers(channels, substrate, low, high):
    """Metal2 columns that join each net's tracks in successive channels."""
    risers = []
    present = {}
    for index in sorted(channels):
        for net in channels[index].columns:
            if net != substrate:
                present.setdefault(net, []).append(index)

    for net in sorted(present):
        indices = present[net]
        for lower, upper in zip(indices, indices[1:]):
            crossed = [channels[index] for index in range(lower, upper + 1)]
            blocked = [interval for channel in crossed
                       for interval in channel.blocked("riser")]

            # Anywhere in both spans costs no track length
            spans = [(min(channels[index].columns[net]),
                      max(channels[index].columns[net]))
                     for index in (lower, upper)]
            start = max(span[0] for span in spans)
            end = min(span[1] for span in spans)
            start, end = min(start, end), max(start, end)
            x = route.free_x(blocked, start, end, start)

            # Beside the rows there is always room, at the cost of width
            if x is None:
                x = route.free_x(blocked, low - RISER_REACH,
                                 high + RISER_REACH, (start + end) // 2)

            channels[lower].add_column(net, x, "riser")
            channels[upper].add_column(net, x, "riser")
            for channel in crossed[1:-1]:
                channel.add_crossing(x)
            risers.append((net, lower, upper, x))
    return risers


def open_ports(channels, caps, ports, low, high):
    """Run a port's track out from under the MIMs when all of it lies there.

    The track of the port's lowest channel gains a column at least
    PORT_REACH past the MIMs over that channel, on the side nearer the
    track, clear of the channel's other wires and inside the rows' span
    from low to high.
    """
    for net in ports:
        held = [channel for _, channel in sorted(channels.items())
                if net in channel.columns]
        if not held:
            continue
        boxes = [cap.box for cap in caps]
        bands = [Rect(min(channel.columns[net]) - route.TRACK_END,
                      channel.y0, max(channel.columns[net]) + route.TRACK_END,
                      channel.y1) for channel in held]
        if any(clear_length(band, boxes) >= min(PORT_REACH, band.width)
               for band in bands):
            continue
        channel, band = held[0], bands[0]
        over = [box for box in boxes
                if box.y0 < band.y1 and box.y1 > band.y0]
        right = max(box.x1 for box in over) + PORT_REACH
        left = min(box.x0 for box in over) - PORT_REACH
        sides = [x for x in (right, left) if low <= x <= high]
        if not sides:
            raise LayoutError(f"port {net} lies under the MIMs with no "
                              "room beside them")
        target = min(sides, key=lambda x: abs(x - band.centre[0]))
        if target == right:
            x = route.free_x(channel.blocked("riser"), right, high, right)
        else:
            x = route.free_x(channel.blocked("riser"), low, left, left)
        if x is None:
            raise LayoutError(f"port {net}: no free column beside the MIMs")
        channel.add_column(net, x, "port")


def open_substrate(channels, substrate, low, high):
    """Run the substrate's tracks out to the nearer side of the ring."""
    for channel in channels.values():
        xs = channel.columns.get(substrate)
        if xs:
            side = "left" if min(xs) - low <= high - max(xs) else "right"
            channel.open_side[substrate] = side


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

@dataclass
class Plan:
    """Rows, channels and wires of one arrangement, ready to draw."""

    rows:     list
    caps:     list
    channels: dict
    legs:     list
    risers:   list

    @property
    def placed(self):
        return [item for row in self.rows for item in row]

    @property
    def outer(self):
        """The ring's outer edge, taken from the boxes and channel bands."""
        placed = self.placed
        xs = [x for *_, x in self.risers + self.legs]
        low = min([item.box.x0 for item in placed] + xs)
        high = max([item.box.x1 for item in placed] + xs)
        content = bounding([item.box for item in placed]
                           + [Rect(low, channel.y0, high, channel.y1)
                              for channel in self.channels.values()
                              if channel.count])
        return bounding([content.grown(RING_MARGIN + RING_WIDTH)]
                        + [cap.box for cap in self.caps])

    @property
    def area_um2(self):
        box = self.outer.grown(IMPLANT)
        return box.width * box.height / 1e6

    def port_tracks(self, net):
        """Track rects of net, in channel order."""
        outer = self.outer
        return [channel.track_rect(net, outer.x0, outer.x1)
                for _, channel in sorted(self.channels.items())
                if net in channel.tracks]

    def reachable_track(self, net):
        return reachable_track(net, self.port_tracks(net), self.caps)

    def wire_um(self, nets):
        """Estimated wire of the nets in um, from the planned columns."""
        reaches = [{net: (min(xs), max(xs))
                    for net, xs in self.channels[index].columns.items()}
                   for index in sorted(self.channels)]
        return sum(arrange.wire_length(reaches, net) for net in nets) / 1000


def reachable_track(net, rects, caps):
    """The first of a port's track rects that lies clear of the MIMs for
    PORT_REACH or for its whole length."""
    boxes = [cap.box for cap in caps]
    for rect in rects:
        if clear_length(rect, boxes) >= min(PORT_REACH, rect.width):
            return rect
    raise LayoutError(f"port {net} has no track clear of the MIMs")


def clear_length(rect, boxes):
    """Longest x stretch of rect that no box overlapping it covers."""
    covered = sorted((box.x0, box.x1) for box in boxes
                     if box.y0 < rect.y1 and box.y1 > rect.y0
                     and box.x0 < rect.x1 and box.x1 > rect.x0)
    longest, x = 0, rect.x0
    for low, high in covered:
        longest = max(longest, min(low, rect.x1) - x)
        x = max(x, high)
    return max(longest, rect.x1 - x)


def plan(rows, caps, substrate, short=(), ports=()):
    """Stubs, legs, risers and tracks of rows in their arranged order."""
    for index, row in enumerate(rows):
        for item in row:
            item.row = index
    width = max(pack_row(row, 0) for row in rows)

    # Stubs
    channels = {index: route.Channel(index) for index in range(len(rows))}
    for row in rows:
        for item in row:
            for net, pin in item.wired_pins():
                channels[item.row].add_column(net, pin.via[0])

    # Caps over the channels as the stubs alone stack them
    open_substrate(channels, substrate, 0, width)
    for channel in channels.values():
        channel.assign_tracks()
    stack(rows, channels)
    content = bounding([item.box for row in rows for item in row]
                       + [Rect(0, channel.y0, width, channel.y1)
                          for channel in channels.values()])
    hang_caps(caps, channels, content)

    # Legs, risers and the final tracks
    legs = plan_legs(caps, channels, 0, short)
    risers = plan_risers(channels, substrate, 0, width)
    open_ports(channels, caps, ports, 0, width)
    open_substrate(channels, substrate, 0, width)
    for channel in channels.values():
        channel.assign_tracks()
    stack(rows, channels)
    for cap in caps:
        cap.y = lift(cap, channels[cap.channel])
    return Plan(rows, caps, channels, legs, risers)


def leg_ranges(caps, nets):
    """x ranges open to the legs of each net, with the caps hung from 0."""
    found = {net: [] for net in nets}
    x = -(RING_MARGIN + RING_WIDTH)
    for cap in caps:
        shift = x - cap.view.box.x0
        for pin in cap.view.pins:
            net = cap.device.nets[pin.terminal]
            if net in found:
                found[net].append((pin.rect.x0 + shift + LEG_MARGIN,
                                   pin.rect.x1 + shift - LEG_MARGIN))
        x = cap.view.box.x1 + shift + CAP_GAP
    return found


def best_plan(rows, caps, recipe, fixed=(), ports=()):
    """The cheapest plan over the recipe's search seeds.

    Every search starts from the rows as given, so that the result does
    not depend on the order in which the seeds are tried. A plan that
    hides one of ports under the MIMs is refused.
    """
    start = [list(row) for row in rows]
    items = [item for row in rows for item in row]
    views = [cap.view for cap in caps]
    short = leg_ranges(caps, recipe.short)

    best, refusal = None, None
    for seed in recipe.seeds:
        for item in items:
            item.orientation = "0"
        arranged, cost = arrange.arrange(start, recipe.substrate, views,
                                         recipe.steps, seed, short,
                                         recipe.wire_cost, fixed)
        try:
            found = plan(arranged, caps, recipe.substrate, recipe.short,
                         ports)
            for port in ports:
                if found.port_tracks(port):
                    found.reachable_track(port)
        except LayoutError as error:
            refusal = error
            continue
        score = found.area_um2 + recipe.wire_cost * found.wire_um(recipe.short)
        if best is None or score < best[0]:
            best = (score, arranged,
                    [item.orientation for item in items])

    if best is None:
        raise refusal
    _, arranged, orientations = best
    for item, orientation in zip(items, orientations):
        item.orientation = orientation
    return plan(arranged, caps, recipe.substrate, recipe.short, ports)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drawing:
    canvas: Canvas
    box:    Rect
    placed: list
    caps:   list = ()
    unit:   str  = "devices"

    @property
    def area_um2(self):
        return self.box.width * self.box.height / 1e6


def draw_cell(name, subckt, recipe, views, bare=None, array=None,
              grid=None):
    """The top cell of subckt, laid out by recipe with the device views.

    bare holds the views of pMOS drawn without metal on their taps.
    array is the drawn resistor array (resistors.draw_array) and grid
    the drawn MIM grid (mim.draw_grid) when the recipe has them.
    """
    if recipe.substrate not in subckt.nets():
        raise LayoutError(f"substrate net {recipe.substrate} is not in "
                          f"{subckt.name}")
    devices, cap_devices = expand_rows(recipe, subckt)
    check_rows(devices, recipe.substrate)
    if not any(devices):
        raise LayoutError(f"{subckt.name} has no transistor to lay out")

    # Arrangement
    caps = [Cap(device, views[device.name], copy) for device in cap_devices
            for copy in range(device.count)]
    if recipe.grid:
        if grid is None:
            raise LayoutError("the recipe has a MIM grid, but none is drawn")
        caps.insert(0, Cap(grid.block, grid.view))
    for names in recipe.fixed:
        check_fixed(subckt, names)
        check_sequence(recipe.rows, names)
    rows = items_of(devices, views, recipe, bare or {}, array)
    named = {name for names in recipe.fixed for name in names}
    fixed = [item for row in rows for item in row
             if item.device.name in named]
    kept = {old: new for new, old in enumerate(index for index, row
                                               in enumerate(rows) if row)}
    rows = [row for row in rows if row]
    for item in (item for row in rows for item in row):
        item.rows = tuple(kept[index] for index in item.rows if index in kept)
    ports = [port for port in subckt.ports if port != recipe.substrate] \
        if recipe.reachable else []
    chosen = best_plan(rows, caps, recipe, fixed, ports)
    placed, channels = chosen.placed, chosen.channels
    legs, risers = chosen.legs, chosen.risers
    canvas = Canvas(name)

    # Devices
    for item in placed:
        canvas.place(item.view.cell, item.name, item.x, item.y,
                     item.orientation)
    for cap in caps:
        canvas.place(cap.view.cell, cap.name, cap.x, cap.y)

    # Stubs
    for item in placed:
        for net, pin in item.wired_pins():
            route.stub(canvas, channels[item.row], net, *pin.via)

    # MIM legs
    for cap, terminal, x in legs:
        pin = next(pin for _, pin in cap.pins() if pin.terminal == terminal)
        route.leg(canvas, channels[cap.channel], cap.device.nets[terminal],
                  x, pin)

    # Risers
    for net, lower, upper, x in risers:
        route.riser(canvas, channels[lower], channels[upper], net, x)

    # Ring extent
    content = bounding([item.box for item in placed]
                       + [rect for _, rect in canvas.shapes])
    outer = bounding([content.grown(RING_MARGIN + RING_WIDTH)]
                     + [cap.box for cap in caps])
    inner = outer.grown(-RING_WIDTH)

    # Tracks
    tracks = {}
    for index in sorted(channels):
        drawn = route.draw_tracks(canvas, channels[index], outer.x0,
                                  outer.x1)
        for net, rect in drawn.items():
            tracks.setdefault(net, []).append(rect)
    check_caps(canvas, caps)

    # Guard ring
    ring = draw_ring(canvas, inner)

    # Labels
    for index, port in enumerate(subckt.ports, start=1):
        if port == recipe.substrate:
            canvas.label(port, "metal1", ring.left, port=index)
        elif port in tracks and port in ports:
            canvas.label(port, "metal1",
                         reachable_track(port, tracks[port], caps),
                         port=index)
        elif port in tracks:
            canvas.label(port, "metal1", tracks[port][0], port=index)
        else:
            raise LayoutError(f"port {port} reaches no device")
    for probe in recipe.probes:
        if probe in tracks and probe not in subckt.ports:
            canvas.label(probe, "metal1", tracks[probe][0])

    return Drawing(canvas, outer.grown(IMPLANT), placed, caps)
