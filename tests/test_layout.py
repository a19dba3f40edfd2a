# ==============================================================================
# test_layout.py    Tests of geometry, routing and floorplan without Magic
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from amaxon.build import read_drc
from amaxon.cells import recipe
from amaxon.layout import LayoutError, route
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import (Pin, View, overrides, read_mag,
                                   transistor_view)
from amaxon.layout.floorplan import Recipe, draw_cell, expand_rows
from amaxon.layout.geometry import Rect, connected_groups, nanometres
from amaxon.netlist import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases" / "netlists"

ROWS = (("nmos",), ("pmos", "mim"))


# ------------------------------------------------------------------------------
# Stand-in device views
# ------------------------------------------------------------------------------

def transistor(kind):
    pins = [Pin("G", "metal1", Rect(-230, 500, 230, 730), (0, 615)),
            Pin("S", "metal1", Rect(-510, -210, -280, 210), (-395, 0)),
            Pin("D", "metal1", Rect(280, -210, 510, 210), (395, 0))]
    if kind == "pmos":
        pins.append(Pin("B", "metal1", Rect(-1435, 1220, 1435, 1450),
                        (-1275, 1335)))
    return View(f"stand_in_{kind}", Rect(-1500, -1000, 1500, 1600),
                tuple(pins))


def capacitor():
    return View("stand_in_mim", Rect(-4000, -4000, 4000, 4000),
                (Pin("C0", "metal4", Rect(-3500, -3500, 2500, 3500), (0, 0)),
                 Pin("C1", "metal3", Rect(-4000, -4000, 4000, 4000), (0, 0))))


def views_of(cell):
    return {name: capacitor() if device.model.kind == "mim"
            else transistor(device.model.kind)
            for name, device in cell.devices.items()}


@pytest.fixture
def neuron():
    return read_netlist(CASES / "neuron_like.spice")


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def test_touching_rectangles_form_one_group():
    rects = [Rect(0, 0, 10, 10), Rect(10, 0, 20, 10), Rect(50, 50, 60, 60)]
    for order in (rects, rects[::-1]):
        assert sorted(connected_groups(order), key=lambda r: r.x0) == \
            [Rect(0, 0, 20, 10), Rect(50, 50, 60, 60)]


def test_group_joins_two_earlier_groups():
    rects = [Rect(0, 0, 10, 10), Rect(20, 0, 30, 10), Rect(5, 0, 25, 5)]
    assert connected_groups(rects) == [Rect(0, 0, 30, 10)]


def test_lengths_off_the_grid_are_refused():
    assert nanometres(0.42) == 420
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        nanometres(0.4333)


def test_inverted_rectangle():
    with pytest.raises(LayoutError, match="inverted"):
        Rect(10, 0, 0, 10)


# ------------------------------------------------------------------------------
# Tracks and columns
# ------------------------------------------------------------------------------

def spans_on_tracks(columns):
    channel = route.Channel(0)
    for net, x in columns:
        channel.add_stub(net, x)
    channel.assign_tracks()
    return channel


def test_spans_just_clear_of_each_other_share_a_track():
    gap = 2 * route.TRACK_END + route.TRACK_SPACE
    for columns in ([("A", 0), ("B", gap)], [("B", gap), ("A", 0)]):
        assert set(spans_on_tracks(columns).tracks.values()) == {0}


def test_spans_just_too_close_take_two_tracks():
    gap = 2 * route.TRACK_END + route.TRACK_SPACE - 5
    for columns in ([("A", 0), ("B", gap)], [("B", gap), ("A", 0)]):
        channel = spans_on_tracks(columns)
        assert channel.tracks == {"A": 0, "B": 1}


def test_open_net_runs_to_the_left_on_the_first_track():
    channel = route.Channel(0)
    channel.add_stub("A", 0)
    channel.add_stub("VSS", 5000)
    channel.open_left.add("VSS")
    channel.assign_tracks()
    assert channel.span("VSS")[0] == -math.inf
    assert channel.tracks == {"VSS": 0, "A": 1}


def test_leg_takes_the_leftmost_free_column():
    channel = route.Channel(0)
    channel.add_stub("A", 1000)
    assert channel.free_column(500, 5000) == 1000 + route.STUB_CLEARANCE
    assert channel.free_column(2000, 5000) == 2000


def test_leg_just_inside_the_stub_clearance_is_refused():
    channel = route.Channel(0)
    channel.add_stub("A", 1000)
    low = 1000 + route.STUB_CLEARANCE - route.LEG_STEP
    with pytest.raises(LayoutError, match="no free column"):
        channel.free_column(low, low)


def test_legs_keep_apart():
    channel = route.Channel(0)
    first = channel.add_leg("A", 0, 10000)
    second = channel.add_leg("B", 0, 10000)
    assert (first, second) == (0, route.LEG_CLEARANCE)


def test_pin_above_its_track():
    channel = spans_on_tracks([("A", 0)])
    with pytest.raises(LayoutError, match="above its track"):
        route.stub(Canvas("test"), channel, "A", 0, 5000)


@pytest.mark.parametrize("distance, bridged", [(400, True), (900, False)])
def test_close_pads_of_one_net_are_bridged(distance, bridged):
    channel = spans_on_tracks([("A", 0), ("A", distance)])
    canvas = Canvas("test")
    route.draw_tracks(canvas, channel, 0)
    y = channel.track_y("A")
    bridge = Rect(0, y - route.PAD_HEIGHT // 2, distance,
                  y + route.PAD_HEIGHT // 2)
    assert (bridge in canvas.rects("metal2")) == bridged


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def test_neuron_like_cell_labels_ports_in_order(neuron):
    drawing = draw_cell("neuron", neuron,
                        Recipe(ROWS, probes=("MEM", "SPK", "X")),
                        views_of(neuron))
    ports = sorted((label.port, label.text)
                   for label in drawing.canvas.labels if label.port)
    assert [text for _, text in ports] == neuron.ports
    assert [index for index, _ in ports] == list(range(1, 11))

    probes = {label.text for label in drawing.canvas.labels
              if label.port is None}
    assert probes == {"MEM", "SPK", "X"}
    assert len(drawing.placed) == 29


def test_every_device_is_placed_once(neuron):
    rows = expand_rows(Recipe((("M1", "nmos"), ("pmos", "mim"))), neuron)
    names = [device.name for row in rows for device in row]
    assert names[0] == "M1"
    assert sorted(names) == sorted(neuron.devices)


def test_recipe_naming_a_device_the_netlist_lacks(neuron):
    with pytest.raises(NetlistError, match="no device M99"):
        expand_rows(Recipe((("M99", "nmos"), ("pmos", "mim"))), neuron)


def test_device_left_out_of_the_recipe(neuron):
    with pytest.raises(LayoutError, match="places no C1, C2"):
        expand_rows(Recipe((("nmos",), ("pmos",))), neuron)


def test_device_placed_twice(neuron):
    with pytest.raises(LayoutError, match="M1 is placed twice"):
        expand_rows(Recipe((("M1", "M1", "nmos"), ("pmos", "mim"))), neuron)


def test_mim_in_the_bottom_row(neuron):
    with pytest.raises(LayoutError, match="bottom row"):
        draw_cell("neuron", neuron, Recipe((("nmos", "mim"), ("pmos",))),
                  views_of(neuron))


def test_transistor_after_a_mim(neuron):
    with pytest.raises(LayoutError, match="transistors follow a MIM"):
        draw_cell("neuron", neuron, Recipe((("nmos",), ("mim", "pmos"))),
                  views_of(neuron))


def test_nmos_body_off_the_substrate(neuron):
    device = neuron.devices["M3"]
    neuron.devices["M3"] = replace(device, nets={**device.nets, "B": "VB"})
    with pytest.raises(LayoutError, match="M3: nMOS body on VB"):
        draw_cell("neuron", neuron, Recipe(ROWS), views_of(neuron))


def test_port_that_reaches_no_device(neuron):
    neuron.ports.append("SPARE")
    with pytest.raises(LayoutError, match="port SPARE reaches no device"):
        draw_cell("neuron", neuron, Recipe(ROWS), views_of(neuron))


def test_substrate_missing_from_the_netlist(neuron):
    with pytest.raises(LayoutError, match="substrate net GND is not in"):
        draw_cell("neuron", neuron, Recipe(ROWS, substrate="GND"),
                  views_of(neuron))


def test_neuron_recipe_exists():
    assert recipe("neuron").substrate == "VSS"
    with pytest.raises(LayoutError, match="no layout recipe for nocell"):
        recipe("nocell")


# ------------------------------------------------------------------------------
# Generator parameters and files
# ------------------------------------------------------------------------------

def test_finger_off_the_grid(neuron):
    device = replace(neuron.device("M1"), width=1.3, fingers=3)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        overrides(device)


def test_resistor_has_no_drawing():
    resistor = read_netlist(CASES / "resistor.spice").device("R1")
    with pytest.raises(LayoutError, match="no drawing for"):
        overrides(resistor)


def test_garbled_cell_file(tmp_path):
    path = tmp_path / "broken.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\n"
                    "rect 0 0 ten 10\n<< end >>\n")
    with pytest.raises(LayoutError, match="garbled rect"):
        read_mag(path)


def test_missing_and_empty_cell_files(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        read_mag(tmp_path / "absent.mag")

    path = tmp_path / "empty.mag"
    path.write_text("magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(LayoutError, match="holds no shapes"):
        read_mag(path)


def test_metal_that_belongs_to_no_terminal():
    layers = {"metal1":   [Rect(0, 0, 50, 50), Rect(500, 0, 550, 50),
                           Rect(1000, 0, 1050, 50), Rect(2000, 0, 2050, 50)],
              "polycont": [Rect(0, 0, 50, 50)],
              "mvndiffc": [Rect(500, 0, 550, 50), Rect(1000, 0, 1050, 50)]}
    with pytest.raises(LayoutError, match="belongs to no terminal"):
        transistor_view("stray", layers, "nmos")


def test_pmos_without_a_well_tap_on_metal():
    layers = {"metal1":   [Rect(0, 0, 50, 50), Rect(500, 0, 550, 50),
                           Rect(1000, 0, 1050, 50)],
              "polycont": [Rect(0, 0, 50, 50)],
              "mvpdiffc": [Rect(500, 0, 550, 50), Rect(1000, 0, 1050, 50)]}
    with pytest.raises(LayoutError, match="0 well taps on metal for a pmos"):
        transistor_view("untapped", layers, "pmos")


def test_strips_alternate_from_the_left():
    layers = {"metal1":   [Rect(1000, 0, 1050, 50), Rect(0, 0, 50, 50),
                           Rect(500, 0, 550, 50), Rect(250, 900, 300, 950)],
              "polycont": [Rect(250, 900, 300, 950)],
              "mvndiffc": [Rect(0, 0, 50, 50), Rect(500, 0, 550, 50),
                           Rect(1000, 0, 1050, 50)]}
    view = transistor_view("fingers", layers, "nmos")
    strips = [(pin.terminal, pin.rect.x0) for pin in view.pins
              if pin.terminal != "G"]
    assert strips == [("S", 0), ("D", 500), ("S", 1000)]


def test_garbled_and_missing_drc_reports(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        read_drc(tmp_path / "absent.txt")

    path = tmp_path / "drc.txt"
    path.write_text("Metal1 spacing < 0.14um (met1.2)\t0 0 10\n")
    with pytest.raises(LayoutError, match="garbled line"):
        read_drc(path)

    path.write_text("Metal1 spacing < 0.14um (met1.2)\t0 0 10 20\n")
    assert read_drc(path) == [("Metal1 spacing < 0.14um (met1.2)",
                               (0.0, 0.0, 0.05, 0.1))]
