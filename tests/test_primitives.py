# ==============================================================================
# test_primitives.py    Serpentine, MIM grid, ring and row tests
# ==============================================================================

import random
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from amaxon.layout import LayoutError
from amaxon.layout.arrange import propose
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import Pin, View
from amaxon.layout.floorplan import check_sequence
from amaxon.layout.geometry import Rect, connected_groups
from amaxon.layout.mim import DUMMY, array_slots, draw_grid
from amaxon.layout.resistors import (HEAD, PITCH, Serpentine, draw_array,
                                     split)
from amaxon.layout.ring import WIDTH, draw_ring
from amaxon.layout.rows import check_fixed, mirror, pair_common_centroid
from amaxon.netlist import read_netlist

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Serpentine
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length, segments", [(543, 6), (5428, 48),
                                              (1917.3, 18), (10, 1)])
def test_drawn_length_matches_the_request(length, segments):
    serpentine = Serpentine.of("R", length, segments)
    assert abs(serpentine.drawn_length - length * 1000) < HEAD
    assert serpentine.width == (segments - 1) * PITCH + 350


def test_segments_are_joined_in_series():
    serpentine = Serpentine.of("R", 400, 4)
    joins = serpentine.joins()
    assert len(joins) == 3
    assert [bar.y0 < 0 for bar in joins] == [True, False, True]
    start, end = serpentine.ends()
    assert start.y0 > 0 and end.y0 > 0


def test_odd_count_ends_at_the_bottom():
    start, end = Serpentine.of("R", 300, 3).ends()
    assert start.y0 > 0 > end.y1


def test_segments_and_joins_form_one_path():
    serpentine = Serpentine.of("R", 500, 5)
    canvas = Canvas("top")
    serpentine.draw(canvas, "segment", 0, 0)
    assert len(canvas.instances) == 5

    # Each segment as one piece from its bottom head to its top head
    segments = [serpentine.head(index, False).union(serpentine.head(index,
                                                                    True))
                for index in range(5)]
    assert len(connected_groups(canvas.rects("metal1") + segments)) == 1
    assert len(connected_groups(canvas.rects("metal1"))) == 4


@pytest.mark.parametrize("length, segments, message", [
    (-5, 2, "not a positive number"),
    ("long", 2, "not a positive number"),
    (100, 0, "not a positive whole number"),
    (100, 2.5, "not a positive whole number"),
    (1, 4, "too short to draw"),
])
def test_garbled_serpentines(length, segments, message):
    with pytest.raises(LayoutError, match=message):
        Serpentine.of("R", length, segments)


def test_pitch_under_the_resistor_spacing():
    with pytest.raises(LayoutError, match="under 830 nm"):
        Serpentine.of("R", 100, 2, pitch=820)


@pytest.mark.parametrize("length, longest, count", [(543, 115, 6),
                                                    (230, 115, 2),
                                                    (231, 115, 4),
                                                    (1, 115, 2)])
def test_split_gives_even_counts_within_the_longest(length, longest, count):
    assert split(length, longest) == count
    assert length / count <= longest


def test_array_pins_both_ends_on_top():
    serpentines = [Serpentine.of("RA", 200, 2), Serpentine.of("RB", 400, 4)]
    nets = {"RA": {"R0": "A", "R1": "B", "SUB": "VSS"},
            "RB": {"R0": "B", "R1": "C", "SUB": "VSS"}}
    array = draw_array("array", serpentines, nets,
                       {"RA": "segment_a", "RB": "segment_b"})
    assert [pin.terminal for pin in array.view.pins] == \
        ["RA.R0", "RA.R1", "RB.R0", "RB.R1"]
    assert array.nets == {"RA.R0": "A", "RA.R1": "B", "RB.R0": "B",
                          "RB.R1": "C"}
    assert len({pin.rect.y1 for pin in array.view.pins}) == 1
    assert len(array.canvas.instances) == 6


def test_array_refuses_an_end_at_the_bottom():
    with pytest.raises(LayoutError, match="leave an end at the bottom"):
        draw_array("array", [Serpentine.of("R", 300, 3)],
                   {"R": {"R0": "A", "R1": "B"}}, {"R": "segment"})


# ------------------------------------------------------------------------------
# MIM grid
# ------------------------------------------------------------------------------

def unit(name, side=28000):
    """A stand-in unit laid out as the generator draws one."""
    half = side // 2
    plate = Rect(-half - 930, -half - 200, half + 930, half + 200)
    top = Rect(-half + 465, -half + 195, half - 925, half - 195)
    return View(name, plate, (Pin("C0", "metal4", top, top.centre),
                              Pin("C1", "metal3", plate, plate.centre)),
                capm=top.grown(40))


VIEWS = {"CA": unit("cell_a"), "CB": unit("cell_b"),
         "CS": unit("cell_s", 10000)}
NETS  = {"CA": ("A", "VSS"), "CB": ("B", "VSS"), "CS": ("S", "VSS")}


def instances(tcl, cell):
    return len(re.findall(rf"^getcell {cell} ", tcl, re.MULTILINE))


@pytest.mark.parametrize("rows, columns, count", [(2, 2, 4), (3, 3, 8),
                                                  (1, 5, 5), (4, 1, 3)])
def test_array_unit_count(rows, columns, count):
    slots = array_slots("CA", rows, columns, count)
    grid = draw_grid("mims", slots, VIEWS, NETS)
    assert instances(grid.canvas.tcl(), "cell_a") == count
    assert len(grid.units) == count


def test_array_plates_are_strapped_into_one_net():
    grid = draw_grid("mims", array_slots("CA", 3, 3), VIEWS, NETS)
    tops = [unit.top for unit in grid.units]
    straps = [strap for _, strap in grid.straps]
    assert len(connected_groups(tops + straps)) == 1
    assert grid.block.nets == {"C1": "VSS", "CA.C0": "A"}
    assert len(grid.canvas.rects("metal3")) == 1


def test_straps_never_join_two_nets():
    slots = (("CA", "CB"), ("CA", "CB"))
    grid = draw_grid("mims", slots, VIEWS, NETS)
    for net in ("CA", "CB"):
        mine = [unit.top for unit in grid.units if unit.device == net]
        others = [unit.top for unit in grid.units if unit.device != net]
        straps = [strap for device, strap in grid.straps if device == net]
        assert not any(strap.overlaps(other) for strap in straps
                       for other in others)
        assert len(connected_groups(mine + straps)) == 1


def test_dummies_fill_spare_slots():
    slots = array_slots("CA", 2, 2, 3, dummies=True)
    assert slots[1][1] == DUMMY
    grid = draw_grid("mims", slots, VIEWS, NETS)
    assert instances(grid.canvas.tcl(), "cell_a") == 4
    assert len(grid.canvas.rects("metal4")) == 1 + len(
        [strap for _, strap in grid.straps])


def test_each_device_needs_a_unit_in_the_bottom_row():
    with pytest.raises(LayoutError, match="CS has no unit in the bottom"):
        draw_grid("mims", (("CA", "CA"), ("CS", None)), VIEWS, NETS)


def test_units_of_one_device_apart_are_refused():
    with pytest.raises(LayoutError, match="2 unstrapped groups"):
        draw_grid("mims", (("CA", "CB", "CA"),), VIEWS, NETS)


def test_bottom_plates_on_two_nets_are_refused():
    nets = {**NETS, "CB": ("B", "VDD")}
    with pytest.raises(LayoutError, match="cannot share one sheet"):
        draw_grid("mims", (("CA", "CB"),), VIEWS, nets)


@pytest.mark.parametrize("slots, message", [
    ((), "rows of device names"),
    ("CA", "rows of device names"),
    ((("CA", "CA"), ("CA",)), "differ in length"),
    (((1, "CA"),), "is not a name"),
    ((("CZ",),), "no unit view or nets for CZ"),
    (((None,),), "no MIM in the slots"),
])
def test_garbled_slots(slots, message):
    with pytest.raises(LayoutError, match=message):
        draw_grid("mims", slots, VIEWS, NETS)


@pytest.mark.parametrize("rows, columns, count", [(0, 2, None),
                                                  (2, "two", None),
                                                  (2, 2, 5), (2, 2, 0)])
def test_garbled_array_sizes(rows, columns, count):
    with pytest.raises(LayoutError):
        array_slots("CA", rows, columns, count)


# ------------------------------------------------------------------------------
# Guard ring and rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [WIDTH, 1200])
def test_ring_width(width):
    canvas = Canvas("top")
    inner = Rect(0, 0, 10000, 8000)
    sides = draw_ring(canvas, inner, width)
    assert sides.left.width == width and sides.bottom.height == width
    assert len(canvas.rects("psubdiff")) == 4


def test_ring_too_narrow_for_its_contacts():
    with pytest.raises(LayoutError, match="cannot enclose"):
        draw_ring(Canvas("top"), Rect(0, 0, 1000, 1000), 300)


def test_mirror_and_pair_rows():
    assert mirror("DL", ("M1", "M2"), "DR") == ("DL", "M1", "M2", "DR")
    assert pair_common_centroid(("A1", "A2"), ("B1", "B2")) == \
        ("A1", "B1", "B2", "A2")
    with pytest.raises(LayoutError, match="two dummies"):
        mirror("DL", (), "DR")
    with pytest.raises(LayoutError, match="needs two devices"):
        pair_common_centroid("A1", ("B1", "B2"))


@pytest.fixture
def ring_bias():
    path = ROOT / "build/xschem/ring_bias.spice"
    if not path.is_file():
        pytest.skip("make netlists writes the ring_bias netlist")
    return read_netlist(path, "ring_bias")


def test_dummies_stand_at_the_ends(ring_bias):
    check_fixed(ring_bias, ("MBDL", "MB", "MBDR"))
    with pytest.raises(LayoutError, match="MBDL stands inside"):
        check_fixed(ring_bias, ("MB", "MBDL", "MBDR"))


def test_pair_sides_must_match(ring_bias):
    check_fixed(ring_bias, ("P1A", "P2A", "P2B", "P1B"))
    with pytest.raises(LayoutError, match="not the halves of one side"):
        check_fixed(ring_bias, ("P1A", "P2A", "P1B", "P2B"))


def test_fixed_sequence_must_stand_whole_in_a_row():
    rows = (("DL", "M1", "DR", "nmos"), ("pmos",))
    check_sequence(rows, ("DL", "M1", "DR"))
    with pytest.raises(LayoutError, match="no row holds DL DR"):
        check_sequence(rows, ("DL", "DR"))


def test_moves_never_split_a_fixed_sequence():
    chooser = random.Random(1)
    fixed = [SimpleNamespace(rows=(0,), name=f"F{index}")
             for index in range(3)]
    free = [SimpleNamespace(rows=(0,), orientation="0", variants={"0": None},
                            name=f"M{index}") for index in range(4)]
    rows = [list(fixed) + free[:2], free[2:]]
    kept = {id(item) for item in fixed}
    for _ in range(300):
        propose(rows, free, chooser, kept)
        places = [rows[0].index(item) for item in fixed]
        assert places == list(range(places[0], places[0] + 3))
