# ==============================================================================
# assembly.py    Top cell of built cells, guard ring and routes
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass

from amaxon.layout import LayoutError
from amaxon.layout.built import PLANES, Placement, origin_for, read_cell
from amaxon.layout.canvas import Canvas
from amaxon.layout.floorplan import Drawing
from amaxon.layout.geometry import GRID, Rect, nanometres
from amaxon.layout.maze import (LAYERS, PITCH, WIRE, Access, Index, Router,
                                Terminal, accesses, stub_accesses)
from amaxon.layout.ring import IMPLANT, WIDTH as RING_WIDTH, bridge, draw_ring

# ------------------------------------------------------------------------------
# Search costs, in pitches per node
# ------------------------------------------------------------------------------

NEAR_BIAS   = 3            # another net beside a bias wire on its layer
BIAS_REACH  = 2 * PITCH
BIAS_IN_GAP = 2            # a bias net in the channel between the columns
OVER_CELL   = 4            # any other net over a cell

ROUTED = tuple(layer for name in LAYERS for layer in PLANES[name]) \
    + ("mimcap",)


@dataclass(frozen=True)
class Assembly:
    """A top cell made of built cells: one across the top, two columns below.

    top names the instance placed upright across the top. columns holds
    the left and the right column, each listing its instances from the
    top down, abutted. The left column is mirrored, so that the left
    side of every cell in either column faces the channel between the
    columns, which is at least channel um wide. A p-tap ring on the
    substrate net closes round the whole.

    Nets are routed on metal3 and metal4 over the cells, the nets of
    bias first, in their order, and the others kept off them. Every
    port but the substrate ends on metal4 at the bottom edge, under the
    channel.
    """

    top:       str
    columns:   tuple
    channel:   float = 8.0
    substrate: str   = "VSS"
    bias:      tuple = ()


@dataclass(frozen=True)
class Floorplan:
    placements: dict
    inner:      Rect
    channel:    Rect


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def place(subckt, recipe, cells):
    """Placements of every instance of subckt, keyed by instance name."""
    if len(recipe.columns) != 2:
        raise LayoutError("an assembly has a left and a right column")
    named = [recipe.top] + [name for column in recipe.columns
                            for name in column]
    if sorted(named) != sorted(subckt.instances):
        raise LayoutError(f"the recipe places {sorted(named)}, the netlist "
                          f"holds {sorted(subckt.instances)}")

    def cell_of(name):
        return cells[subckt.instance(name).cell]

    left, right = recipe.columns
    widths = [max((cell_of(name).box.width for name in column), default=0)
              for column in (left, right)]
    height = max(sum(cell_of(name).box.height for name in column)
                 for column in (left, right))
    top = cell_of(recipe.top)
    channel = nanometres(recipe.channel)
    width = max(top.box.width, widths[0] + channel + widths[1])

    placements = {}
    x = (width - top.box.width) // 2 // GRID * GRID
    placements[recipe.top] = Placement(top, recipe.top,
                                       *origin_for(top, "0", x, height))
    for column, orientation in ((left, "h"), (right, "0")):
        y = height
        for name in column:
            cell = cell_of(name)
            y -= cell.box.height
            x = 0 if orientation == "h" else width - cell.box.width
            placements[name] = Placement(cell, name, *origin_for(
                cell, orientation, x, y), orientation)

    inner = Rect(0, 0, width, height + top.box.height)
    gap = Rect(widths[0], 0, width - widths[1], height)
    return Floorplan(placements, inner, gap)


# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------

def cell_terminals(subckt, plan, router, index):
    """Terminals at the ports of the placed instances, by net.

    A net that meets one port and leaves the cell through none needs no
    wire, and gets no terminal.
    """
    meetings = defaultdict(int)
    for instance in subckt.instances.values():
        for net in instance.nets.values():
            meetings[net] += 1

    found = defaultdict(list)
    for instance in subckt.instances.values():
        placement = plan.placements[instance.name]
        for port, net in instance.nets.items():
            if meetings[net] < 2 and net not in subckt.ports:
                continue
            label = placement.port(port)
            own = placement.net(port)
            reached = accesses(router, index, label.rect, own) \
                or stub_accesses(router, index, own)
            if not reached:
                raise LayoutError(f"{instance.name}.{port}: no via stack "
                                  "reaches the port's label")
            found[net].append(Terminal(f"{instance.name}.{port}", reached))
    return found


def edge_terminal(router, outer, channel, port):
    """Free metal4 nodes of the bottom row under the channel, run down to
    the outer edge."""
    grid = router.grid
    found = []
    for i in grid.columns(channel.x0, channel.x1):
        if router.blocked[grid.state(1, i, 0)]:
            continue
        x = grid.x(i)
        wire = Rect(x - WIRE // 2, outer.y0, x + WIRE // 2,
                    grid.y(0) + WIRE // 2)
        found.append(Access((i, 0), (("metal4", wire),), layers=(1,)))
    return Terminal(f"pin {port}", found)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw_assembly(name, subckt, recipe, folder):
    """The top cell of subckt from the cells built in folder."""
    cells = {}
    for instance in subckt.instances.values():
        if instance.cell not in cells:
            cells[instance.cell] = read_cell(folder, instance.cell)
    plan = place(subckt, recipe, cells)
    placements = plan.placements
    outer = plan.inner.grown(RING_WIDTH)
    canvas = Canvas(name)

    # Instances and guard ring
    for placement in placements.values():
        canvas.place(placement.cell.name, placement.name, placement.x,
                     placement.y, placement.orientation)
    ring = draw_ring(canvas, plan.inner)
    for placement in placements.values():
        bridge(canvas, plan.inner, placement.box)

    # Router over the whole cell
    shapes = [shape for placement in placements.values()
              for shape in placement.shapes()]
    router = Router(outer, [(layer, rect) for layer, rect in shapes
                            if layer in ROUTED])
    index = Index(shapes)
    terminals = cell_terminals(subckt, plan, router, index)
    for port in subckt.ports:
        if port == recipe.substrate:
            continue
        if port not in terminals:
            raise LayoutError(f"port {port} reaches no instance")
        terminals[port].append(edge_terminal(router, outer, plan.channel,
                                             port))

    # Costs
    for placement in placements.values():
        box = placement.box
        for layer in (0, 1):
            router.penalise("signal", layer, box.grown(-PITCH), OVER_CELL, 0)
    for layer in (0, 1):
        router.penalise("bias", layer, plan.channel, BIAS_IN_GAP, 0)
    for net, found in terminals.items():
        router.reserve(net, [terminal for terminal in found
                             if not terminal.name.startswith("pin ")])

    # Nets, bias first
    missing = [net for net in recipe.bias if net not in terminals]
    if missing:
        raise LayoutError(f"bias nets {missing} are not in {subckt.name}")
    substrate = terminals.pop(recipe.substrate, [])
    order = list(recipe.bias) + [net for net in terminals
                                 if net not in recipe.bias]
    routed = {}
    for net in order:
        found = terminals[net]
        if len(found) < 2:
            continue
        klass = "bias" if net in recipe.bias else "signal"
        routed[net] = router.route(net, klass, found)
        if klass == "bias":
            router.penalise_net(routed[net], "signal", NEAR_BIAS, BIAS_REACH)

    # Ports tied to the substrate reach the nearest ring
    rings = [terminal for terminal in substrate
             if terminal.name.endswith(f".{recipe.substrate}")]
    ties = [terminal for terminal in substrate if terminal not in rings]
    if ties:
        shared = Terminal(recipe.substrate,
                          [access for ring_terminal in rings
                           for access in ring_terminal.accesses],
                          shared=True)
        routed[recipe.substrate] = router.route(recipe.substrate, "signal",
                                                [shared] + ties)

    for found in routed.values():
        for layer, rect in found.shapes:
            canvas.paint(layer, rect)

    # Labels
    for number, port in enumerate(subckt.ports, start=1):
        if port == recipe.substrate:
            canvas.label(port, "metal1", ring.left, port=number)
            continue
        access = routed[port].used[f"pin {port}"]
        canvas.label(port, "metal4", access.shapes[0][1], port=number)

    return Drawing(canvas, outer.grown(IMPLANT), list(placements.values()),
                   unit="instances")
