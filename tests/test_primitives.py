# ==============================================================================
# test_primitives.py    Snake, MIM grid, ring and row tests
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
from amaxon.layout.resistors import (HEAD, PITCH, Snake, centreline,
                                     check_snake, draw_array,
                                     extracted_length, finger_count,
                                     finger_length, snake_overrides)
from amaxon.layout.ring import WIDTH, draw_ring
from amaxon.layout.rows import check_fixed, mirror, pair_common_centroid
from amaxon.netlist import read_netlist

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Snake sizing
# ------------------------------------------------------------------------------

def test_hand_calculated_snake():
    # Eight fingers of 40 um: the centreline adds two 0.52 um ends and
    # seven bends of 0.83 - 0.35 um. Magic adds 0.08 um at each end and
    # takes 0.35 um off each bend.
    assert centreline(40000, 8) == 320000 + 1040 + 7 * 480 == 324400
    assert extracted_length(40000, 8) == 324400 + 160 - 7 * 350 == 322110
    assert finger_length(322110, 8) == 40000


@pytest.mark.parametrize("length, fingers", [(543000, 6), (2002000, 18),
                                             (5428000, 46), (5428000, 44),
                                             (10000, 2)])
def test_finger_length_meets_the_schematic_length(length, fingers):
    finger = finger_length(length, fingers)
    assert finger % 10 == 0
    assert abs(extracted_length(finger, fingers) - length) <= 5 * fingers


@pytest.mark.parametrize("length, count", [(201330, 2), (201350, 4),
                                           (601850, 6), (601900, 8)])
def test_least_even_count_just_past_the_longest(length, count):
    # Two fingers of exactly 100 um extract as 201330 nm, six as 601850 nm
    assert finger_count(length, 100000) == count
    assert finger_length(length, count) <= 100000
    if count > 2:
        assert finger_length(length, count - 2) > 100000


def test_longer_fingers_never_need_more_of_them():
    counts = [finger_count(5428000, longest)
              for longest in (100000, 125000, 150000)]
    assert counts == sorted(counts, reverse=True)
    assert counts[0] > counts[-1]


@pytest.mark.parametrize("fingers", [0, 1, 2.0, "8"])
def test_finger_count_that_cannot_snake(fingers):
    with pytest.raises(LayoutError, match="at least 2"):
        finger_length(100000, fingers)


def test_longest_finger_with_no_body_between_the_bends():
    with pytest.raises(LayoutError, match="no body"):
        finger_count(100000, 700)


# ------------------------------------------------------------------------------
# Snake
# ------------------------------------------------------------------------------

def test_snake_from_the_schematic_length():
    snake = Snake.of("R2", 5428, 123)
    assert (snake.fingers, snake.finger) == (46, 117850)
    assert snake.extracted == 5428150
    assert snake.width == 45 * PITCH + 350
    assert snake.height == 117850 + 520 + HEAD


def test_both_ends_on_top_at_the_outer_fingers():
    snake = Snake("R", 100000, 4)
    start, end = snake.ends()
    assert start.y1 == end.y1 == snake.height // 2 - 30
    assert start.centre[0] == 0 and end.centre[0] == 3 * PITCH


def test_generator_draws_the_contacts_at_the_bottom():
    snake = Snake("R", 100000, 4)
    first, last = snake.contacts()
    assert first.y0 == last.y0 == -snake.height // 2
    assert first.height == HEAD
    assert last.centre[0] - first.centre[0] == 3 * PITCH
    assert first.centre[0] == -last.centre[0]


def test_snake_is_placed_upside_down_with_metal_heads():
    snake = Snake("R", 100000, 4)
    canvas = Canvas("top")
    ends = snake.draw(canvas, "snake", 1000, 2000)
    assert canvas.instances == [("snake", "R", 1000 + snake.offset, 2000,
                                 "v")]
    lines = canvas.tcl().splitlines()
    assert lines.index("flatten -doinplace R") > lines.index("identify R")
    assert canvas.rects("metal1") == ends
    vias = canvas.rects("viali")
    assert len(vias) == 2
    assert all(end.x0 < via.x0 and via.x1 < end.x1 and end.y0 < via.y0
               and via.y1 < end.y1 for via, end in zip(vias, ends))


@pytest.mark.parametrize("length, fingers, message", [
    (100000, 3, "leave an end at the bottom"),
    (100000, 1, "at least 2"),
    (100000, 4.0, "at least 2"),
    (2000, 2, "too short to draw"),
])
def test_snakes_that_cannot_be_drawn(length, fingers, message):
    with pytest.raises(LayoutError, match=message):
        Snake("R", length, fingers)


@pytest.mark.parametrize("length, longest, message", [
    (-5, 100, "length -5 um"),
    ("long", 100, "length 'long' um"),
    (float("nan"), 100, "length nan um"),
    (100, 0, "longest finger 0 um"),
    (100, None, "longest finger None um"),
])
def test_garbled_snakes(length, longest, message):
    with pytest.raises(LayoutError, match=message):
        Snake.of("R", length, longest)


def snake_file(path, snake, shift=0):
    """A generated snake's poly as Magic saves it, contacts moved by shift."""
    def line(rect):
        return f"rect {rect.x0 // 10} {rect.y0 // 10} {rect.x1 // 10} " \
               f"{rect.y1 // 10}"
    box = Rect.around(0, 0, snake.width, snake.height)
    body = Rect(box.x0, box.y0 + HEAD, box.x1, box.y1)
    contacts = [rect.moved(shift, 0) for rect in snake.contacts()]
    path.write_text("\n".join(["magic", "tech sky130A", "<< xpolycontact >>",
                               *map(line, contacts), "<< xpolyres >>",
                               line(body), "<< end >>", ""]))
    return path


def test_generated_snake_as_expected(tmp_path):
    snake = Snake("R", 100000, 4)
    check_snake(snake_file(tmp_path / "snake.mag", snake), snake)


def test_generated_snake_with_a_moved_contact(tmp_path):
    snake = Snake("R", 100000, 4)
    with pytest.raises(LayoutError, match="contacts"):
        check_snake(snake_file(tmp_path / "snake.mag", snake, 830), snake)


def test_generated_snake_of_another_length(tmp_path):
    path = snake_file(tmp_path / "snake.mag", Snake("R", 100000, 4))
    with pytest.raises(LayoutError):
        check_snake(path, Snake("R", 120000, 4))


def test_generated_snake_missing(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        check_snake(tmp_path / "absent.mag", Snake("R", 100000, 4))


def test_snake_overrides_for_the_generator():
    snake = Snake("R", 322110, 8)
    assert snake_overrides(snake) == {"l": 40.0, "nx": 8, "snake": 1,
                                      "guard": 0, "m": 1}


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

def test_array_pins_both_ends_on_top():
    snakes = [Snake.of("RA", 200, 125), Snake.of("RB", 400, 125)]
    nets = {"RA": {"R0": "A", "R1": "B", "SUB": "VSS"},
            "RB": {"R0": "B", "R1": "C", "SUB": "VSS"}}
    array = draw_array("array", snakes, nets,
                       {"RA": "snake_a", "RB": "snake_b"})
    assert [pin.terminal for pin in array.view.pins] == \
        ["RA.R0", "RA.R1", "RB.R0", "RB.R1"]
    assert array.nets == {"RA.R0": "A", "RA.R1": "B", "RB.R0": "B",
                          "RB.R1": "C"}
    assert len({pin.rect.y1 for pin in array.view.pins}) == 1
    assert len(array.canvas.instances) == 2


def test_array_keeps_the_pitch_between_snakes():
    snakes = [Snake("RA", 100000, 2), Snake("RB", 100000, 4)]
    array = draw_array("array", snakes, {"RA": {"R0": "A", "R1": "B"},
                                         "RB": {"R0": "B", "R1": "C"}},
                       {"RA": "snake_a", "RB": "snake_b"})
    xs = [pin.rect.centre[0] for pin in array.view.pins]
    assert xs == [0, PITCH, 2 * PITCH, 5 * PITCH]


def test_array_of_no_resistor():
    with pytest.raises(LayoutError, match="no resistor"):
        draw_array("array", [], {}, {})


def test_array_resistor_without_nets():
    with pytest.raises(LayoutError, match="no nets or cell"):
        draw_array("array", [Snake("R", 100000, 2)], {}, {"R": "snake"})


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
