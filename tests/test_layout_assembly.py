# ==============================================================================
# test_layout_assembly.py    Tests of built-cell reading, routing and assembly
# ==============================================================================

import re
from pathlib import Path

import pytest

from amaxon import magic
from amaxon.build import build
from amaxon.layout import LayoutError
from amaxon.layout.assembly import Assembly, place
from amaxon.layout.built import BuiltCell, Placement, flatten, read_cell
from amaxon.layout.canvas import Canvas
from amaxon.layout.geometry import Rect, distance
from amaxon.layout.maze import (SPACING, WIDE_SPACING, Access, Index, Router,
                                Routed, Terminal, accesses, notched,
                                stack_shapes)
from amaxon.layout.ring import TAP_SPACE, bridge, draw_ring
from amaxon.netlist import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases" / "netlists"


# ------------------------------------------------------------------------------
# Instances in the netlist
# ------------------------------------------------------------------------------

def test_instances_map_ports_to_nets():
    top = read_netlist(CASES / "tiles.spice")
    assert top.name == "tiles"
    assert list(top.instances) == ["xt", "xl", "xr", "xs"]
    assert top.instance("xl").cell == "tile"
    assert top.instance("xl").nets == {"P": "P", "Q": "N", "VSS": "VSS"}
    assert "N" in top.nets()
    assert not top.devices


def test_instance_with_a_port_missing(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt top A\nx1 A tile\n.ends\n"
                    ".subckt tile P Q\n"
                    "XM1 P Q P P sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42\n"
                    ".ends\n")
    with pytest.raises(NetlistError, match="x1 has 1 nets, tile has 2 ports"):
        read_netlist(path)


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

CHILD = """magic
tech sky130A
magscale 1 2
<< metal1 >>
rect 0 0 400 52
<< via1 >>
rect 300 0 352 52
<< metal2 >>
rect 300 -200 352 0
rect 300 52 352 60
rect 1000 1000 1100 1100
<< labels >>
rlabel metal1 0 0 400 52 0 A
port 1 nsew
<< end >>
"""

PARENT = """magic
tech sky130A
magscale 1 2
use child  c1
timestamp 0
transform -1 0 1000 0 1 200
box 0 -200 1100 1100
<< end >>
"""


@pytest.fixture
def parent(tmp_path):
    (tmp_path / "child.mag").write_text(CHILD)
    (tmp_path / "parent.mag").write_text(PARENT)
    return tmp_path


def test_uses_are_flattened_with_their_transform(parent):
    child = read_cell(parent, "child")
    assert child.box == Rect(0, -1000, 5500, 5500)
    assert child.port("A").rect == Rect(0, 0, 2000, 260)

    # Mirrored, then moved by (5000, 1000) nm
    shapes = flatten(parent, "parent", {})
    assert shapes["metal1"] == [Rect(3000, 1000, 5000, 1260)]
    assert Rect(-500, 6000, 0, 6500) in shapes["metal2"]


def test_net_follows_vias_and_touching_metal(parent):
    child = read_cell(parent, "child")
    net = child.net("A")
    assert ("via1", Rect(1500, 0, 1760, 260)) in net
    assert ("metal2", Rect(1500, -1000, 1760, 0)) in net
    assert ("metal2", Rect(5000, 5000, 5500, 5500)) not in net


def test_placement_mirrors_ports_and_shapes(parent):
    child = read_cell(parent, "child")
    placed = Placement(child, "c1", 1000, 200, "h")
    assert placed.port("A").rect == Rect(-1000, 200, 1000, 460)
    assert placed.box == Rect(-4500, -800, 1000, 5700)
    with pytest.raises(LayoutError, match="no orientation"):
        Placement(child, "c2", 0, 0, "45")


def test_cell_without_ports(tmp_path):
    (tmp_path / "bare.mag").write_text(CHILD.split("<< labels >>")[0])
    with pytest.raises(LayoutError, match="no port labels"):
        read_cell(tmp_path, "bare")


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------

AREA = Rect(0, 0, 20000, 12000)


def pad_terminal(router, name, i, j):
    x, y = router.grid.x(i), router.grid.y(j)
    shapes = (("metal3", Rect.around(x, y, 500, 500)),
              ("via3",   Rect.around(x, y, 320, 320)),
              ("metal4", Rect.around(x, y, 500, 500)))
    return Terminal(name, [Access((i, j), shapes)])


def gap(first, second):
    dx, dy = distance(first, second)
    return max(dx, dy)


def test_route_goes_round_an_obstacle():
    wall = Rect(9000, 0, 10000, 9000)
    router = Router(AREA, [("metal3", wall), ("metal4", wall)])
    routed = router.route("A", "signal", [pad_terminal(router, "a", 2, 2),
                                          pad_terminal(router, "b", 22, 2)])
    assert set(routed.used) == {"a", "b"}
    for layer, rect in routed.shapes:
        if layer in ("metal3", "metal4"):
            assert gap(rect, wall) >= SPACING[layer]


def test_walled_off_terminal_has_no_path():
    wall = Rect(9000, 0, 10000, 12000)
    router = Router(AREA, [("metal3", wall), ("metal4", wall)])
    with pytest.raises(LayoutError, match="A: no path to b"):
        router.route("A", "signal", [pad_terminal(router, "a", 2, 2),
                                     pad_terminal(router, "b", 22, 2)])


def test_crossing_nets_keep_their_spacing():
    router = Router(AREA, [])
    first = router.route("A", "signal", [pad_terminal(router, "a", 1, 7),
                                         pad_terminal(router, "b", 23, 7)])
    second = router.route("B", "signal", [pad_terminal(router, "c", 12, 1),
                                          pad_terminal(router, "d", 12, 13)])
    for layer, rect in first.shapes:
        for other_layer, other in second.shapes:
            if layer == other_layer and layer in ("metal3", "metal4"):
                assert gap(rect, other) >= SPACING[layer]


def test_stacks_keep_clear_of_other_metal2():
    router = Router(AREA, [])
    track = Rect(2000, 5000, 12000, 5260)
    neighbour = Rect(6000, 5500, 6260, 5820)
    found = accesses(router, Index([("metal2", neighbour)]), track,
                     [("metal1", track)])
    assert found
    for access in found:
        via = access.shapes[0][1]
        assert track.x0 + 120 <= via.x0 and via.x1 <= track.x1 - 120
        for layer, rect in access.shapes:
            if layer in ("via1", "metal2"):
                dx, dy = distance(rect, neighbour)
                assert dx * dx + dy * dy >= SPACING["metal2"] ** 2


def test_notch_between_pieces_of_one_net():
    low = Rect(0, 0, 400, 400)
    high = Rect(0, 420, 400, 800)
    assert notched(low, high, [low, high], SPACING["metal2"])
    assert not notched(low, high, [low, high, Rect(0, 300, 400, 500)],
                       SPACING["metal2"])
    assert notched(low, high, [low, high, Rect(50, 300, 400, 500)],
                   SPACING["metal2"])
    assert not notched(low, Rect(0, 540, 400, 800), [], SPACING["metal2"])


def test_stack_keeps_clear_of_its_own_stub():
    # A neuron's stub rises from the via1 that the stack reuses, and the
    # stack's via2 pad ends 135 nm short of it (met2.2 in pulse_ring)
    via = Rect(143290, 83030, 143550, 83290)
    own = [("via1", via),
           ("metal2", Rect(143290, 83000, 143550, 83320)),
           ("metal2", Rect(143320, 83320, 143520, 91000))]
    shapes = stack_shapes((143420, 83160), (143000, 83800),
                          (143000, 83160))
    assert not Index(own).stack_clear(shapes, {rect for _, rect in own})
    clear = stack_shapes((143420, 83160), (142600, 83800),
                         (142600, 83160))
    assert Index(own).stack_clear(clear, {rect for _, rect in own})


def stub_terminal(router, name, i, j):
    """An access whose metal3 pad stands off the grid, halfway up a row."""
    x, y = router.grid.x(i), router.grid.y(j)
    shapes = (("metal3", Rect.around(x, y + 400, 500, 500)),
              ("metal3", Rect(x - 200, y, x + 200, y + 400)),
              ("metal3", Rect.around(x, y, 500, 500)),
              ("via3",   Rect.around(x, y, 320, 320)),
              ("metal4", Rect.around(x, y, 500, 500)))
    return Terminal(name, [Access((i, j), shapes)])


@pytest.mark.parametrize("rise, open_", [(1200, True), (1150, False)])
def test_other_net_beside_an_access_closes_it_only_when_too_near(rise, open_):
    # The other net's pad claims the row above the access, and used to
    # close the access at any distance
    router = Router(AREA, [])
    terminal = stub_terminal(router, "a", 5, 5)
    x, y = router.grid.x(5), router.grid.y(5)
    router.add(Routed("B"), [("metal3", Rect.around(x, y + rise, 500, 500))])
    assert bool(router.open_accesses("A", terminal)) == open_


def test_stack_keeps_the_wide_spacing_from_a_wide_plate():
    # A 100 nm sliver of a MIM's bottom plate stands 380 nm from the pad
    # (met3.3d in pulse_ring)
    plate = [("metal3", Rect(59250, 9180, 76390, 25000)),
             ("via3", Rect(58930, 9180, 59250, 25000)),
             ("metal3", Rect(58830, 9180, 58930, 25000))]
    pad = Rect(57950, 22750, 58450, 23250)
    assert not Index(plate).clear("metal3", pad, set())
    assert Index(plate[:1]).clear("metal3", pad, set())
    assert WIDE_SPACING["metal3"] > 380 >= SPACING["metal3"]


def test_router_keeps_wires_the_wide_spacing_from_a_wide_plate():
    # A wire that ends on the node left of the plate stops 390 nm from it
    plate = Rect(2590, 2000, 9000, 10000)
    router = Router(AREA, [("metal3", plate)])
    grid = router.grid
    for j in range(grid.ny):
        for i in range(grid.nx):
            if not router.blocked[grid.state(0, i, j)]:
                end = Rect.around(grid.x(i), grid.y(j), 400, 400)
                assert gap(end, plate) >= WIDE_SPACING["metal3"]


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def tile_box():
    return BuiltCell("tile", Rect(-1000, -1000, 19000, 9000), {}, {})


def test_columns_abut_under_the_top_cell():
    tiles = read_netlist(CASES / "tiles.spice")
    recipe = Assembly(top="xt", columns=(("xl",), ("xr", "xs")), channel=8.0)
    plan = place(tiles, recipe, {"tile": tile_box()})
    boxes = {name: placed.box for name, placed in plan.placements.items()}
    assert boxes == {"xt": Rect(14000, 20000, 34000, 30000),
                     "xl": Rect(0, 10000, 20000, 20000),
                     "xr": Rect(28000, 10000, 48000, 20000),
                     "xs": Rect(28000, 0, 48000, 10000)}
    assert plan.placements["xl"].orientation == "h"
    assert plan.channel == Rect(20000, 0, 28000, 20000)
    assert plan.inner == Rect(0, 0, 48000, 30000)


@pytest.mark.parametrize("gap, filled", [(0, 0), (205, 1),
                                         (TAP_SPACE - 5, 1),
                                         (TAP_SPACE, 0)])
def test_ring_bridges_a_cell_ring_too_close(gap, filled):
    canvas = Canvas("top")
    inner = Rect(0, 0, 48000, 30000)
    box = Rect(gap, 20000, 40000, 30000)
    painted = bridge(canvas, inner, box)
    assert len(painted) == filled
    for rect in painted:
        assert rect == Rect(0, 20000, gap, 30000)
        assert rect in canvas.rects("psubdiff")
        assert rect in canvas.rects("metal1")


def test_recipe_that_leaves_an_instance_out():
    tiles = read_netlist(CASES / "tiles.spice")
    recipe = Assembly(top="xt", columns=(("xl",), ("xr",)))
    with pytest.raises(LayoutError, match="the recipe places"):
        place(tiles, recipe, {"tile": tile_box()})


def draw_tile(folder):
    """A tile cell with two port tracks inside its p-tap ring."""
    canvas = Canvas("tile")
    ring = draw_ring(canvas, Rect(0, 0, 20000, 10000))
    for number, (name, rect) in enumerate(
            (("P", Rect(2000, 3000, 14000, 3260)),
             ("Q", Rect(4000, 6000, 16000, 6260))), start=1):
        canvas.paint("metal1", rect)
        canvas.label(name, "metal1", rect, port=number)
    canvas.label("VSS", "metal1", ring.left, port=3)
    magic.run(canvas.tcl() + "\nsave tile", folder / "run", folder,
              outputs=[folder / "tile.mag"])


def test_tiles_are_routed_drc_clean(tmp_path):
    draw_tile(tmp_path / "build" / "mag")
    recipe = Assembly(top="xt", columns=(("xl",), ("xr", "xs")), channel=6.0,
                      bias=("P",))
    drawing = build("tiles", CASES / "tiles.spice", tmp_path, recipe)
    assert (tmp_path / "build/gds/tiles.gds").stat().st_size > 0
    assert drawing.unit == "instances"

    text = (tmp_path / "build/mag/tiles.mag").read_text()
    labels = re.findall(r"^rlabel (\w+) [-\d ]+ (\S+)\nport (\d+)", text,
                        re.MULTILINE)
    assert sorted(labels, key=lambda label: int(label[2])) == [
        ("metal4", "P", "1"), ("metal4", "Q", "2"), ("metal1", "VSS", "3")]


def test_stacks_reuse_a_cell_via_or_stay_off_it():
    router = Router(AREA, [])
    track = Rect(2000, 5000, 12000, 5260)
    via = Rect(6130, 5000, 6390, 5260)
    own = [("metal1", track), ("via1", via)]
    found = accesses(router, Index(own), track, own)
    vias = [access.shapes[0][1] for access in found]
    assert via in vias
    assert all(other == via or not other.touches(via) for other in vias)
