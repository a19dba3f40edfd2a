# ==============================================================================
# maze.py    Grid router on metal3 and metal4 over placed cells
# ==============================================================================

import heapq
from collections import defaultdict
from dataclasses import dataclass, field

from amaxon.layout import LayoutError
from amaxon.layout.built import PLANES, buckets_of
from amaxon.layout.geometry import GRID, Rect

# ------------------------------------------------------------------------------
# Dimensions, nm
# ------------------------------------------------------------------------------

PITCH = 800
WIRE  = 400       # metal3 and metal4 wires
PAD   = 500       # metal3 and metal4 at a via stack (0.24 um2 least area)
VIA1  = 260
VIA2  = 280
VIA3  = 320
VIA1_PAD   = (260, 320)
VIA2_PAD   = 370
TRACK_END  = 250     # via1 centre inside the end of the track it lands on
STUB_VIA2  = (280, 450)   # metal2 round a via2 on a stub, via2.4a along it
STUB_STEP  = 80
PER_LINE   = 2       # accesses kept at each grid line along a label
REACH      = 2       # rows or columns that a stack's dogleg may cross

# Metal3 keeps capm.11's distance from a MIM, metal4 only its own spacing
SPACING   = {"metal1": 140, "metal2": 140, "metal3": 300, "metal4": 300}

# Spacing to a cell's metal that is wider than WIDE anywhere in its piece
WIDE         = 3000
WIDE_SPACING = {"metal1": 280, "metal2": 280, "metal3": 400, "metal4": 400}
CAPM_AWAY = {"metal3": 1340, "metal4": 300}

LAYERS = ("metal3", "metal4")     # wires along x, wires along y

# Search costs, in pitches
VIA_COST     = 4
RESERVE_COST = 30

FREE, BLOCKED = -1, -2


# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Access:
    """One way into a terminal: a grid node and the shapes that reach it.

    The shapes run from the terminal's own metal up to pads on metal3
    and metal4 at the node, so that a wire may leave on either layer.
    """

    node:   tuple
    shapes: tuple
    layers: tuple = (0, 1)


@dataclass
class Terminal:
    """A pin of a net, with every access that was found for it.

    A shared terminal stays open after it is reached, so that each
    later connection may start from any of its accesses (the substrate
    rings, which the cells already join).
    """

    name:     str
    accesses: list
    shared:   bool = False


@dataclass
class Routed:
    net:    str
    shapes: list = field(default_factory=list)
    used:   dict = field(default_factory=dict)     # terminal name -> access


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

class Grid:
    """Nodes at PITCH over area, on metal3 (layer 0) and metal4 (layer 1)."""

    def __init__(self, area, pitch=PITCH):
        if pitch % GRID:
            raise LayoutError(f"pitch {pitch} nm is off the grid")
        self.pitch = pitch
        self.x0 = area.x0 + pitch // 2
        self.y0 = area.y0 + pitch // 2
        self.nx = (area.x1 - pitch // 2 - self.x0) // pitch + 1
        self.ny = (area.y1 - pitch // 2 - self.y0) // pitch + 1
        if self.nx < 2 or self.ny < 2:
            raise LayoutError(f"area {area} holds no routing grid")
        self.size = self.nx * self.ny

    def x(self, i):
        return self.x0 + i * self.pitch

    def y(self, j):
        return self.y0 + j * self.pitch

    def state(self, layer, i, j):
        return layer * self.size + j * self.nx + i

    def unpack(self, state):
        layer, rest = divmod(state, self.size)
        j, i = divmod(rest, self.nx)
        return layer, i, j

    def span(self, low, high, origin, count):
        """Indices whose coordinate lies strictly between low and high."""
        first = max((low - origin) // self.pitch + 1, 0)
        last = min(-((origin - high) // self.pitch) - 1, count - 1)
        return range(first, last + 1)

    def columns(self, low, high):
        return self.span(low, high, self.x0, self.nx)

    def rows(self, low, high):
        return self.span(low, high, self.y0, self.ny)

    def near(self, value, origin, count):
        index = round((value - origin) / self.pitch)
        return min(max(index, 0), count - 1)


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------

class Router:
    """Nets routed one at a time between terminals, around obstacles.

    Obstacles are shapes that no wire may come near: the cells' own
    metal and MIMs. Every routed net's shapes then claim the nodes
    around them, so that other nets keep their spacing.
    """

    def __init__(self, area, obstacles, pitch=PITCH):
        self.grid = grid = Grid(area, pitch)
        self.blocked = bytearray(2 * grid.size)
        self.edge_blocked = bytearray(2 * grid.size)
        self.claims = [FREE] * (2 * grid.size)
        self.extra = defaultdict(lambda: [0] * (2 * grid.size))
        self.reserved = {}
        self.lower = defaultdict(list)
        self.upper = defaultdict(list)

        planes = {name: defaultdict(list) for name in LAYERS}
        for layer, rect in obstacles:
            for name in LAYERS:
                if layer in PLANES[name]:
                    for key in buckets_of(rect):
                        planes[name][key].append(rect)
        wide = {name: wide_pieces(found) for name, found in planes.items()}

        for layer, rect in obstacles:
            if layer == "mimcap":
                for index, name in enumerate(LAYERS):
                    self.block(index, rect, CAPM_AWAY[name])
                continue
            for index, name in enumerate(LAYERS):
                if layer in PLANES[name]:
                    self.block(index, rect, WIDE_SPACING[name]
                               if rect in wide[name] else SPACING[name])

    # Obstacles and claims
    def block(self, layer, rect, clearance):
        grid = self.grid
        reach = PAD // 2 + clearance
        for j in grid.rows(rect.y0 - reach, rect.y1 + reach):
            for i in grid.columns(rect.x0 - reach, rect.x1 + reach):
                self.blocked[grid.state(layer, i, j)] = 1

        # Wires between nodes that pass the obstacle
        reach = WIRE // 2 + clearance
        if layer == 0:
            for j in grid.rows(rect.y0 - reach, rect.y1 + reach):
                for i in grid.columns(rect.x0 - reach - grid.pitch,
                                      rect.x1 + reach):
                    self.edge_blocked[grid.state(0, i, j)] = 1
        else:
            for j in grid.rows(rect.y0 - reach - grid.pitch,
                               rect.y1 + reach):
                for i in grid.columns(rect.x0 - reach, rect.x1 + reach):
                    self.edge_blocked[grid.state(1, i, j)] = 1

    def claim(self, net, layer, rect):
        grid = self.grid
        reach = PAD // 2 + SPACING[LAYERS[layer]]
        for j in grid.rows(rect.y0 - reach, rect.y1 + reach):
            for i in grid.columns(rect.x0 - reach, rect.x1 + reach):
                state = grid.state(layer, i, j)
                if self.claims[state] in (FREE, net):
                    self.claims[state] = net
                else:
                    self.claims[state] = BLOCKED

    def usable(self, net, state):
        return not self.blocked[state] \
            and self.claims[state] in (FREE, net)

    def penalise(self, klass, layer, rect, cost, reach):
        """Add cost to the nodes of klass within reach nm of rect."""
        grid = self.grid
        extra = self.extra[klass]
        for j in grid.rows(rect.y0 - reach - 1, rect.y1 + reach + 1):
            for i in grid.columns(rect.x0 - reach - 1, rect.x1 + reach + 1):
                extra[grid.state(layer, i, j)] += cost

    def reserve(self, net, terminals):
        """Make the accesses of later nets' terminals dear to other nets."""
        for terminal in terminals:
            for access in terminal.accesses:
                for layer in access.layers:
                    self.reserved[self.grid.state(layer, *access.node)] = net

    # Lower metal of via stacks
    def lower_clear(self, net, shapes):
        """True when stack shapes keep clear of the stacks drawn so far."""
        lower = [shape for layer, shape in shapes
                 if layer in ("via1", "metal2")]
        for rect in lower:
            grown = rect.grown(SPACING["metal2"])
            near = {item for key in buckets_of(grown)
                    for item in self.lower.get(key, ())
                    if grown.overlaps(item[0])}
            merged = lower + [other for other, owner in near
                              if owner == net]
            for other, owner in near:
                if owner == net and any(other.touches(mine)
                                        for mine in lower):
                    if notched(rect, other, merged, SPACING["metal2"]):
                        return False
                    continue
                dx = max(rect.x0 - other.x1, other.x0 - rect.x1, 0)
                dy = max(rect.y0 - other.y1, other.y0 - rect.y1, 0)
                if dx * dx + dy * dy < SPACING["metal2"] ** 2:
                    return False
        return True

    def open_accesses(self, net, terminal):
        found = []
        for access in terminal.accesses:
            states = [self.grid.state(layer, *access.node)
                      for layer in access.layers]
            if all(self.usable(net, state) for state in states) \
                    and self.lower_clear(net, access.shapes) \
                    and all(self.unclaimed(net, LAYERS.index(layer), rect)
                            for layer, rect in access.shapes
                            if layer in LAYERS):
                found.append((access, states))
        return found

    def unclaimed(self, net, layer, rect):
        """True when no other net's wire comes near rect on layer.

        The routed shapes are measured, not the claims of their nodes,
        because a claim reaches a pad's width further than the wire
        does. A bias wire one row beside a terminal's pads would
        otherwise close every access to it.
        """
        space = SPACING[LAYERS[layer]]
        grown = rect.grown(space)
        near = {item for key in buckets_of(grown)
                for item in self.upper.get((layer, key), ())
                if grown.overlaps(item[0])}
        merged = [rect] + [other for other, owner in near if owner == net]
        for other, owner in near:
            if owner == net:
                if notched(rect, other, merged, space):
                    return False
                continue
            dx = max(rect.x0 - other.x1, other.x0 - rect.x1, 0)
            dy = max(rect.y0 - other.y1, other.y0 - rect.y1, 0)
            if dx * dx + dy * dy < space * space:
                return False
        return True

    # Search
    def search(self, net, klass, sources, targets):
        """Cheapest path from any source state to any target state."""
        grid, extra = self.grid, self.extra[klass]
        blocked, edge_blocked, claims = self.blocked, self.edge_blocked, \
            self.claims
        reserved = self.reserved
        nx, size = grid.nx, grid.size

        xs = [state % size % nx for state in targets]
        ys = [state % size // nx for state in targets]
        low_x, high_x, low_y, high_y = min(xs), max(xs), min(ys), max(ys)

        def guess(state):
            rest = state % size
            j, i = divmod(rest, nx)
            return max(low_x - i, 0, i - high_x) + max(low_y - j, 0,
                                                       j - high_y)

        def free(state):
            owner = claims[state]
            return not blocked[state] and (owner == FREE or owner == net)

        cost = {state: 0 for state in sources}
        parent = {state: None for state in sources}
        heap = [(guess(state), 0, state) for state in sources]
        heapq.heapify(heap)
        while heap:
            _, spent, state = heapq.heappop(heap)
            if spent > cost.get(state, spent):
                continue
            if state in targets:
                path = []
                while state is not None:
                    path.append(state)
                    state = parent[state]
                return path[::-1]

            layer, rest = divmod(state, size)
            j, i = divmod(rest, nx)
            steps = []
            if layer == 0:
                if i + 1 < nx and not edge_blocked[state]:
                    steps.append((state + 1, 1))
                if i > 0 and not edge_blocked[state - 1]:
                    steps.append((state - 1, 1))
                steps.append((state + size, VIA_COST))
            else:
                if j + 1 < grid.ny and not edge_blocked[state]:
                    steps.append((state + nx, 1))
                if j > 0 and not edge_blocked[state - nx]:
                    steps.append((state - nx, 1))
                steps.append((state - size, VIA_COST))

            for following, step in steps:
                if not free(following):
                    continue
                total = spent + step + extra[following]
                owner = reserved.get(following)
                if owner is not None and owner != net:
                    total += RESERVE_COST
                if total < cost.get(following, total + 1):
                    cost[following] = total
                    parent[following] = state
                    heapq.heappush(heap, (total + guess(following), total,
                                          following))
        return None

    def route(self, net, klass, terminals):
        """Join the terminals of one net, nearest first.

        Returns the Routed net, whose shapes claim their nodes.
        """
        routed = Routed(net)
        shared = [terminal for terminal in terminals if terminal.shared]
        pending = [terminal for terminal in terminals if not terminal.shared]
        if not pending:
            return routed
        tree = set()
        if not shared:
            first = pending.pop(0)
            opened = self.open_accesses(net, first)
            if not opened:
                raise LayoutError(f"{net}: no open access to {first.name}")
            if not pending:
                self.commit(routed, first, opened[0][0])
                return routed
            starts = {state: (first, access) for access, states in opened
                      for state in states}
        else:
            starts = {}

        while pending:
            sources = dict(starts)
            for terminal in shared:
                for access, states in self.open_accesses(net, terminal):
                    for state in states:
                        sources.setdefault(state, (terminal, access))
            for state in tree:
                sources[state] = None

            targets = {}
            for terminal in pending:
                for access, states in self.open_accesses(net, terminal):
                    for state in states:
                        targets[state] = (terminal, access)
            if not targets:
                names = ", ".join(terminal.name for terminal in pending)
                raise LayoutError(f"{net}: no open access to {names}")
            if not sources:
                raise LayoutError(f"{net}: nothing to route from")

            path = self.search(net, klass, list(sources), targets)
            if path is None:
                names = ", ".join(terminal.name for terminal in pending)
                raise LayoutError(f"{net}: no path to {names}")

            start = sources[path[0]]
            if start is not None:
                self.commit(routed, *start)
                starts = {}
            terminal, access = targets[path[-1]]
            self.commit(routed, terminal, access)
            pending.remove(terminal)
            self.draw_path(routed, path)
            tree.update(path)
            for layer in access.layers:
                tree.add(self.grid.state(layer, *access.node))
        return routed

    # Geometry
    def commit(self, routed, terminal, access):
        if terminal.name in routed.used and not terminal.shared:
            return
        routed.used.setdefault(terminal.name, access)
        self.add(routed, access.shapes)

    def add(self, routed, shapes):
        for layer, rect in shapes:
            routed.shapes.append((layer, rect))
            if layer in LAYERS:
                self.claim(routed.net, LAYERS.index(layer), rect)
                for key in buckets_of(rect):
                    self.upper[(LAYERS.index(layer), key)].append(
                        (rect, routed.net))
            elif layer in ("metal2", "via1", "via2"):
                for key in buckets_of(rect):
                    self.lower[key].append((rect, routed.net))

    def draw_path(self, routed, path):
        grid, shapes = self.grid, []
        runs, run = [], [path[0]]
        for state in path[1:]:
            if state // grid.size == run[-1] // grid.size:
                run.append(state)
            else:
                runs.append(run)
                run = [state]
        runs.append(run)

        for run in runs:
            layer, i0, j0 = grid.unpack(run[0])
            _, i1, j1 = grid.unpack(run[-1])
            low = Rect(grid.x(min(i0, i1)), grid.y(min(j0, j1)),
                       grid.x(max(i0, i1)), grid.y(max(j0, j1)))
            shapes.append((LAYERS[layer], low.grown(WIRE // 2)))

        # Vias where the path changes layer
        for before, after in zip(path, path[1:]):
            if before // grid.size != after // grid.size:
                _, i, j = grid.unpack(before)
                x, y = grid.x(i), grid.y(j)
                shapes.append(("via3", Rect.around(x, y, VIA3, VIA3)))
        self.add(routed, shapes)

    def penalise_net(self, routed, klass, cost, reach):
        for layer, rect in routed.shapes:
            if layer in LAYERS:
                self.penalise(klass, LAYERS.index(layer), rect, cost, reach)


# ------------------------------------------------------------------------------
# Accesses
# ------------------------------------------------------------------------------

class Index:
    """Cell shapes of the metal2 and metal3 planes, their vias and MIMs,
    in buckets."""

    def __init__(self, shapes):
        self.buckets = {"metal2": defaultdict(list),
                        "metal3": defaultdict(list),
                        "mimcap": defaultdict(list),
                        "via1":   defaultdict(list),
                        "via2":   defaultdict(list)}
        for layer, rect in shapes:
            for plane, found in self.buckets.items():
                if layer == plane or layer in PLANES.get(plane, ()):
                    for key in buckets_of(rect):
                        found[key].append(rect)
        self.wide = {plane: wide_pieces(self.buckets[plane])
                     for plane in SPACING if plane in self.buckets}

    def near(self, plane, rect, reach=None):
        grown = rect.grown(SPACING.get(plane, 0) if reach is None else reach)
        for key in buckets_of(grown):
            for other in self.buckets[plane].get(key, ()):
                if grown.overlaps(other):
                    yield other

    def clear(self, plane, rect, joined):
        """True when rect keeps its spacing from every shape not in joined.

        joined holds the shapes that the new metal merges with. Corners
        are measured as the straight distance between them, as both rule
        decks do.
        """
        wide = self.wide.get(plane, ())
        for other in self.near(plane, rect, WIDE_SPACING[plane]):
            if other not in joined:
                space = WIDE_SPACING[plane] if other in wide \
                    else SPACING[plane]
                dx = max(rect.x0 - other.x1, other.x0 - rect.x1, 0)
                dy = max(rect.y0 - other.y1, other.y0 - rect.y1, 0)
                if dx * dx + dy * dy < space * space:
                    return False
        if plane == "metal3":
            reach = CAPM_AWAY["metal3"] - 1
            return not any(True for _ in self.near("mimcap", rect, reach))
        return True

    def stack_clear(self, shapes, own):
        """True when a stack's metal2 and metal3 merge only with its own net."""

        # Magic refuses a via that partly covers one of a subcell
        for layer, rect in shapes:
            if layer in ("via1", "via2"):
                for other in self.near(layer, rect, 1):
                    if other != rect:
                        return False

        for plane, layers in (("metal2", ("via1", "metal2")),
                              ("metal3", ("metal3",))):
            mine = [shape for layer, shape in shapes if layer in layers]
            joined = {other for shape in mine
                      for other in self.near(plane, shape)
                      if other in own and any(other.touches(piece)
                                              for piece in mine)}
            if not all(self.clear(plane, shape, joined) for shape in mine):
                return False

            # Notches between pieces of the merged metal
            space = SPACING[plane]
            merged = mine + list(joined)
            for first in mine:
                for second in merged:
                    if notched(first, second, merged, space):
                        return False
        return True


def wide_pieces(buckets):
    """Shapes that touch, through others, one wider than WIDE.

    buckets holds one plane's shapes by buckets_of key.
    """
    todo = list({rect for rects in buckets.values() for rect in rects
                 if min(rect.width, rect.height) > WIDE})
    wide = set(todo)
    while todo:
        rect = todo.pop()
        for key in buckets_of(rect):
            for other in buckets.get(key, ()):
                if other not in wide and other.touches(rect):
                    wide.add(other)
                    todo.append(other)
    return wide


def notched(first, second, pieces, space):
    """True when two shapes of one metal leave a gap narrower than space.

    The shapes merge through pieces, so a gap that pieces fill whole is
    no gap. Magic checks the spacing of the merged metal, so a notch
    between two shapes of one net breaks the rule as a gap between two
    nets does.
    """
    if first.touches(second):
        return False
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    if dx * dx + dy * dy >= space * space:
        return False

    # Gap between the two, one grid step across where it has no width
    xs = sorted((min(first.x1, second.x1), max(first.x0, second.x0)))
    ys = sorted((min(first.y1, second.y1), max(first.y0, second.y0)))
    if xs[0] == xs[1]:
        xs = [xs[0] - GRID, xs[1] + GRID]
    if ys[0] == ys[1]:
        ys = [ys[0] - GRID, ys[1] + GRID]
    return not covered(Rect(xs[0], ys[0], xs[1], ys[1]), pieces)


def covered(rect, pieces):
    """True when the union of pieces covers all of rect."""
    left = [rect]
    for piece in pieces:
        left = [part for open_rect in left
                for part in cut(open_rect, piece)]
        if not left:
            return True
    return False


def cut(rect, piece):
    """What is left of rect outside piece, as up to four rects."""
    if not rect.overlaps(piece):
        return [rect]
    parts = []
    if piece.x0 > rect.x0:
        parts.append(Rect(rect.x0, rect.y0, piece.x0, rect.y1))
    if piece.x1 < rect.x1:
        parts.append(Rect(piece.x1, rect.y0, rect.x1, rect.y1))
    x0, x1 = max(rect.x0, piece.x0), min(rect.x1, piece.x1)
    if piece.y0 > rect.y0:
        parts.append(Rect(x0, rect.y0, x1, piece.y0))
    if piece.y1 < rect.y1:
        parts.append(Rect(x0, piece.y1, x1, rect.y1))
    return parts


def bar(first, second):
    """Metal2 from one point to another on a line.

    A bar along x is as tall as the via1 pad, so that it leaves no notch
    where it meets the pad.
    """
    (x0, y0), (x1, y1) = first, second
    half_x, half_y = VIA1_PAD[0] // 2, VIA1_PAD[1] // 2
    if y0 == y1:
        half_x = 0
    return Rect(min(x0, x1) - half_x, min(y0, y1) - half_y,
                max(x0, x1) + half_x, max(y0, y1) + half_y)


def stack_shapes(via, node, corner):
    """via1 at via, metal2 through corner to node, and the stack there."""
    (x, y), (node_x, node_y) = via, node
    shapes = [("via1", Rect.around(x, y, VIA1, VIA1)),
              ("metal2", Rect.around(x, y, *VIA1_PAD))]
    for start, end in ((via, corner), (corner, node)):
        if start != end:
            shapes.append(("metal2", bar(start, end)))
    shapes += [("metal2", Rect.around(node_x, node_y, VIA2_PAD, VIA2_PAD)),
               ("via2",   Rect.around(node_x, node_y, VIA2, VIA2)),
               ("metal3", Rect.around(node_x, node_y, PAD, PAD)),
               ("via3",   Rect.around(node_x, node_y, VIA3, VIA3)),
               ("metal4", Rect.around(node_x, node_y, PAD, PAD))]
    return tuple(shapes)


def via_points(rect, own):
    """Places off the grid for a via1 on a label rect.

    These are the ends and middle of the rect and its net's own via1s on
    it, for labels too short to meet a grid line.
    """
    horizontal = rect.width >= rect.height
    if horizontal:
        low, high, middle = rect.x0 + TRACK_END, rect.x1 - TRACK_END, \
            rect.centre[1]
    else:
        low, high, middle = rect.y0 + TRACK_END, rect.y1 - TRACK_END, \
            rect.centre[0]
    if low > high:
        return []
    places = {low, high, (low + high) // 2 // GRID * GRID}
    for layer, shape in own:
        if layer == "via1" and shape.overlaps(rect):
            along = shape.centre[0] if horizontal else shape.centre[1]
            if low <= along <= high:
                places.add(along)
    return [(along, middle) if horizontal else (middle, along)
            for along in sorted(places)]


def accesses(router, index, rect, own):
    """Via stacks from a metal1 label rect up to the grid's nodes.

    A rect wider than tall is a track, reached where it meets a grid
    column by a straight metal2 dogleg to a row; a tall one likewise at
    rows. Ends, middle and own vias of the rect are reached by a bent
    dogleg to any node within REACH lines. own holds the (layer, rect)
    shapes of the label's net, which a stack may touch.
    """
    grid = router.grid
    own_rects = {shape for _, shape in own}
    horizontal = rect.width >= rect.height
    candidates = []

    # Straight doglegs at grid lines
    if horizontal:
        y = rect.centre[1]
        centre = grid.near(y, grid.y0, grid.ny)
        for i in grid.columns(rect.x0 + TRACK_END - 1,
                              rect.x1 - TRACK_END + 1):
            for j in range(max(centre - REACH, 0),
                           min(centre + REACH, grid.ny - 1) + 1):
                via = (grid.x(i), y)
                candidates.append(((i, j), via, via))
    else:
        x = rect.centre[0]
        centre = grid.near(x, grid.x0, grid.nx)
        for j in grid.rows(rect.y0 + TRACK_END - 1,
                           rect.y1 - TRACK_END + 1):
            for i in range(max(centre - REACH, 0),
                           min(centre + REACH, grid.nx - 1) + 1):
                via = (x, grid.y(j))
                candidates.append(((i, j), via, via))

    # Bent doglegs from points off the grid
    for via in via_points(rect, own):
        near_i = grid.near(via[0], grid.x0, grid.nx)
        near_j = grid.near(via[1], grid.y0, grid.ny)
        for i in range(max(near_i - REACH, 0),
                       min(near_i + REACH, grid.nx - 1) + 1):
            for j in range(max(near_j - REACH, 0),
                           min(near_j + REACH, grid.ny - 1) + 1):
                node = (grid.x(i), grid.y(j))
                for corner in ((node[0], via[1]), (via[0], node[1])):
                    candidates.append(((i, j), via, corner))

    found, seen = [], set()
    for (i, j), via, corner in candidates:
        node = (grid.x(i), grid.y(j))
        if corner == via and horizontal:
            corner = (via[0], node[1])
        elif corner == via:
            corner = (node[0], via[1])
        key = ((i, j), via, corner)
        if key in seen:
            continue
        seen.add(key)
        if any(router.blocked[grid.state(layer, i, j)] for layer in (0, 1)):
            continue
        shapes = stack_shapes(via, node, corner)
        if index.stack_clear(shapes, own_rects):
            found.append(Access((i, j), shapes))
    return thinned(found, 0 if horizontal else 1)


def thinned(found, axis):
    """The PER_LINE shortest accesses at each grid line along the label."""
    kept, count = [], defaultdict(int)
    for access in sorted(found, key=dogleg_length):
        line = access.node[axis]
        if count[line] < PER_LINE:
            count[line] += 1
            kept.append(access)
    return kept


def stub_accesses(router, index, own):
    """Via2 stacks on the net's own metal2 stubs, for a boxed-in label.

    The stub is widened to a via2's width where its neighbours leave
    room, and a metal3 dogleg runs from there to a grid node.
    """
    grid = router.grid
    own_rects = {shape for _, shape in own}
    found = []
    for layer, stub in own:
        if layer != "metal2" or stub.width > VIA1_PAD[0] \
                or stub.height < STUB_VIA2[1]:
            continue
        x = stub.centre[0]
        for y in range(stub.y0 + STUB_VIA2[1] // 2,
                       stub.y1 - STUB_VIA2[1] // 2 + 1, STUB_STEP):
            via = (x, y)
            near_i = grid.near(x, grid.x0, grid.nx)
            near_j = grid.near(y, grid.y0, grid.ny)
            for i in range(max(near_i - REACH, 0),
                           min(near_i + REACH, grid.nx - 1) + 1):
                for j in range(max(near_j - REACH, 0),
                               min(near_j + REACH, grid.ny - 1) + 1):
                    if any(router.blocked[grid.state(layer, i, j)]
                           for layer in (0, 1)):
                        continue
                    node = (grid.x(i), grid.y(j))
                    for corner in ((node[0], y), (x, node[1])):
                        shapes = [("metal2", Rect.around(x, y, *STUB_VIA2)),
                                  ("via2", Rect.around(x, y, VIA2, VIA2)),
                                  ("metal3", Rect.around(x, y, PAD, PAD))]
                        for start, end in ((via, corner), (corner, node)):
                            if start != end:
                                shapes.append(("metal3", Rect(
                                    min(start[0], end[0]) - WIRE // 2,
                                    min(start[1], end[1]) - WIRE // 2,
                                    max(start[0], end[0]) + WIRE // 2,
                                    max(start[1], end[1]) + WIRE // 2)))
                        shapes += [("metal3", Rect.around(*node, PAD, PAD)),
                                   ("via3", Rect.around(*node, VIA3, VIA3)),
                                   ("metal4", Rect.around(*node, PAD, PAD))]
                        if index.stack_clear(shapes, own_rects):
                            found.append(Access((i, j), tuple(shapes)))
    return thinned(found, 0)


def dogleg_length(access):
    via = access.shapes[0][1].centre
    node = access.shapes[-1][1].centre
    return abs(via[0] - node[0]) + abs(via[1] - node[1])
