# ==============================================================================
# test_layout.py    Tests of geometry, routing and floorplan without Magic
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from amaxon.build import read_drc
from amaxon.cells import recipe
from amaxon.layout import LayoutError, arrange, route
from amaxon.layout.canvas import Canvas
from amaxon.layout.devices import (Pin, View, overrides, read_mag,
                                   transistor_view)
from amaxon.layout.floorplan import (CAPM_SPACE, PORT_REACH,
                                     SHORT_LEG_CLEARANCE, Recipe,
                                     clear_length, drawn_as_fingers,
                                     check_caps, draw_cell, expand_rows,
                                     open_ports, plan_legs, plan_risers,
                                     reachable_track)
from amaxon.layout.geometry import (Rect, bounding, connected_groups,
                                    distance, nanometres, turned,
                                    turned_point)
from amaxon.netlist import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases" / "netlists"

ROWS = (("nmos", "pmos"),) * 3

# A short search keeps these tests quick
QUICK = {"steps": 300, "seeds": (1,)}


def quick(rows=ROWS, **settings):
    return Recipe(rows, **{**QUICK, **settings})


# ------------------------------------------------------------------------------
# Stand-in device views
# ------------------------------------------------------------------------------

def transistor(kind, height=2600):
    pins = [Pin("G", "metal1", Rect(-230, 500, 230, 730), (0, 615)),
            Pin("S", "metal1", Rect(-510, -210, -280, 210), (-395, 0)),
            Pin("D", "metal1", Rect(280, -210, 510, 210), (395, 0))]
    if kind == "pmos":
        pins.append(Pin("B", "metal1", Rect(-1435, 1220, 1435, 1450),
                        (-1275, 1335)))
    return View(f"stand_in_{kind}", Rect(-1500, -1000, 1500, height - 1000),
                tuple(pins))


def tall_transistor():
    """A stand-in with long source and drain strips, as a wide finger has."""
    pins = (Pin("G", "metal1", Rect(-480, 4200, 480, 4430), (0, 4315)),
            Pin("S", "metal1", Rect(-760, -4350, -530, 4050), (-645, -150)),
            Pin("D", "metal1", Rect(530, -4350, 760, 4050), (645, -150)))
    return View("stand_in_tall", Rect(-1640, -5340, 1640, 5340), pins)


def capacitor(side=8000):
    half = side // 2
    plate = Rect(-half, -half, half, half)
    top = Rect(-half + 400, -half + 400, half - 1500, half - 400)
    return View("stand_in_mim", plate,
                (Pin("C0", "metal4", top, top.centre),
                 Pin("C1", "metal3", plate, plate.centre)),
                capm=top.grown(200))


def views_of(cell):
    return {name: capacitor() if device.model.kind == "mim"
            else transistor(device.model.kind)
            for name, device in cell.devices.items()}


@pytest.fixture
def neuron():
    return read_netlist(CASES / "neuron_like.spice")


@pytest.fixture
def drawn(neuron):
    return draw_cell("neuron", neuron, quick(probes=("MEM", "SPK", "X")),
                     views_of(neuron))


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


@pytest.mark.parametrize("orientation, point", [
    ("0", (100, 20)), ("h", (-100, 20)), ("v", (100, -20)),
    ("90", (20, -100)), ("270", (-20, 100))])
def test_orientations_follow_magic(orientation, point):
    # Magic writes "90" as the transform 0 1 / -1 0
    assert turned_point((100, 20), orientation) == point


def test_turned_rectangle_stays_upright():
    assert turned(Rect(0, 0, 100, 20), "90") == Rect(0, -100, 20, 0)


def test_distance_between_rectangles():
    assert distance(Rect(0, 0, 10, 10), Rect(15, 30, 20, 40)) == (5, 20)
    assert distance(Rect(0, 0, 10, 10), Rect(5, 5, 20, 20)) == (0, 0)


# ------------------------------------------------------------------------------
# Tracks and columns
# ------------------------------------------------------------------------------

def spans_on_tracks(columns):
    channel = route.Channel(0)
    for net, x in columns:
        channel.add_column(net, x)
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


@pytest.mark.parametrize("side, first", [("left", "VSS"), ("right", "A")])
def test_open_net_runs_out_to_its_side(side, first):
    channel = route.Channel(0)
    channel.add_column("A", 0)
    channel.add_column("VSS", 5000)
    channel.open_side["VSS"] = side
    channel.assign_tracks()
    assert math.inf in map(abs, channel.span("VSS"))
    assert channel.tracks[first] == 0
    rect = channel.track_rect("VSS", -9000, 9000)
    assert (rect.x0, rect.x1) == ((-9000, 5250) if side == "left"
                                  else (4750, 9000))


def test_empty_channel_has_no_height():
    assert route.track_band(0) == 0
    assert route.track_band(2) == (2 * route.CHANNEL_MARGIN + route.TRACK
                                   + route.PITCH)


@pytest.mark.parametrize("kind, other, clearance", [
    ("riser", "stub", route.RISER_CLEARANCE),
    ("leg", "stub", route.STUB_CLEARANCE),
    ("leg", "leg", route.LEG_CLEARANCE)])
def test_wire_just_at_its_clearance(kind, other, clearance):
    channel = route.Channel(0)
    channel.add_column("A", 1000, other)
    blocked = channel.blocked(kind)
    assert route.free_x(blocked, 0, 5000, 1000 + clearance) == \
        1000 + clearance
    assert route.free_x(blocked, 1000, 1000 + clearance - 5, 1000) is None


def test_free_column_nearest_the_target():
    blocked = [(0, 1000), (1500, 3000)]
    assert route.free_x(blocked, -2000, 5000, 700) == 1000
    assert route.free_x(blocked, -2000, 5000, 2400) == 3000
    assert route.free_x(blocked, 0, 5000, 1203) == 1200


def test_pin_above_its_track():
    channel = spans_on_tracks([("A", 0)])
    with pytest.raises(LayoutError, match="above its track"):
        route.stub(Canvas("test"), channel, "A", 0, 5000)


def test_track_of_a_net_the_channel_lacks():
    channel = spans_on_tracks([("A", 0)])
    with pytest.raises(LayoutError, match="no track for B"):
        channel.track_y("B")


def test_riser_joins_two_tracks():
    lower, upper = spans_on_tracks([("A", 0)]), spans_on_tracks([("A", 0)])
    upper.y0 = 5000
    canvas = Canvas("test")
    route.riser(canvas, lower, upper, "A", 0)
    wire = max(canvas.rects("metal2"), key=lambda rect: rect.height)
    assert (wire.y0, wire.y1) == (lower.track_y("A"), upper.track_y("A"))
    assert len(canvas.rects("via1")) == 2


def test_riser_stands_beside_crowded_rows():
    channels = {0: route.Channel(0), 1: route.Channel(1)}
    for x in range(0, 5000, 400):
        channels[0].add_column("B", x)
        channels[1].add_column("C", x)
    channels[0].add_column("A", 2000)
    channels[1].add_column("A", 2400)
    [(net, lower, upper, x)] = plan_risers(channels, "VSS", 0, 4800)
    assert (net, lower, upper) == ("A", 0, 1)
    assert x <= -route.RISER_CLEARANCE or x >= 4800 + route.RISER_CLEARANCE
    assert x in channels[0].columns["A"] and x in channels[1].columns["A"]


@pytest.mark.parametrize("distance, bridged", [(600, True), (700, False)])
def test_close_pads_of_one_net_are_bridged(distance, bridged):
    channel = spans_on_tracks([("A", 0), ("A", distance)])
    canvas = Canvas("test")
    route.draw_tracks(canvas, channel, 0, 0)
    y = channel.track_y("A")
    bridge = Rect(0, y - route.PAD_HEIGHT // 2, distance,
                  y + route.PAD_HEIGHT // 2)
    assert (bridge in canvas.rects("metal2")) == bridged


# ------------------------------------------------------------------------------
# Packing and search
# ------------------------------------------------------------------------------

def placed(device, view, orientation="0"):
    return arrange.Placed(device, 0, {"0": view, "h": view.oriented("h")},
                          orientation=orientation, rows=(0,))


def test_pmos_of_one_height_share_a_ring_side(neuron):
    first, second = (placed(neuron.device(name), transistor("pmos"))
                     for name in ("M9", "M10"))
    right = arrange.pack_row([first, second], 0)
    assert right == 2 * 3000 - arrange.SHARED_RING
    assert (first.lead, second.lead) == (True, False)
    assert [pin.terminal for _, pin in second.wired_pins()] == ["G", "S",
                                                                "D"]


def test_pmos_of_two_heights_only_abut(neuron):
    first = placed(neuron.device("M9"), transistor("pmos"))
    second = placed(neuron.device("M10"), transistor("pmos", 2605))
    assert arrange.pack_row([first, second], 0) == 6000
    assert second.lead


@pytest.mark.parametrize("names, space", [
    (("M1", "M11"), 0), (("M1", "M9"), arrange.KIND_GAP)])
def test_neighbours_of_other_kinds(neuron, names, space):
    items = [placed(neuron.device(name),
                    transistor(neuron.device(name).model.kind))
             for name in names]
    assert arrange.pack_row(items, 0) == 6000 + space


def test_pmos_of_two_body_nets_keep_their_wells_apart(neuron):
    device = neuron.device("M10")
    other = replace(device, nets={**device.nets, "B": "SPK"})
    items = [placed(neuron.device("M9"), transistor("pmos")),
             placed(other, transistor("pmos"))]
    assert arrange.pack_row(items, 0) == 6000 + arrange.WELL_GAP


def test_track_count_with_just_enough_space():
    space = route.TRACK_SPACE
    assert arrange.track_count([(0, 100), (100 + space, 900)]) == 1
    assert arrange.track_count([(0, 100), (95 + space, 900)]) == 2


def test_risers_between_apart_reaches_lengthen_both():
    joined = arrange.joined([{"A": (0, 100)}, {"A": (1000, 1200)},
                             {"VSS": (0, 10)}], "VSS")
    assert joined[0]["A"] == (0, 550)
    assert joined[1]["A"] == (550, 1200)
    assert joined[2] == {"VSS": (0, 10)}


@pytest.mark.parametrize("anchor, extra", [((1200, 2000), 0),
                                           ((1210, 2000), 10),
                                           ((-500, -10), 10)])
def test_leg_just_beyond_the_reach_lengthens_the_wire(anchor, extra):
    reaches = [{"MEM": (0, 1000)}, {"X": (0, 10)}, {"MEM": (200, 1200)}]
    base = 1000 + 1000 + 2 * arrange.RISE_LENGTH
    assert arrange.wire_length(reaches, "MEM") == base
    assert arrange.wire_length(reaches, "MEM", [anchor]) == base + extra


def test_short_net_wire_costs_area(neuron):
    device = neuron.device("M9")
    item, net = placed(device, transistor("pmos")), device.nets["D"]
    plain = arrange.estimate([[item]], "VSS", [])
    length = arrange.wire_length([arrange.reach([item])], net, [(9000,
                                                                9500)])
    costed = arrange.estimate([[item]], "VSS", [],
                              short={net: [(9000, 9500)]}, wire_cost=2.0)
    assert length > 0
    assert costed == pytest.approx(plain + 2.0 * length / 1000)


class PlateStandIn:
    """Two plates side by side that share one channel."""

    name, channel = "C", 0

    def __init__(self, width):
        self.rects = {"C0": Rect(0, 0, width, 5000),
                      "C1": Rect(0, 0, width, 5000)}
        self.device = type("Device", (), {"nets": {"C0": "MEM",
                                                   "C1": "PULSE"}})

    def pins(self):
        return [(self.device.nets[terminal],
                 Pin(terminal, "metal4", rect, (0, 0)))
                for terminal, rect in self.rects.items()]


@pytest.mark.parametrize("width, short, apart", [
    (10000, ("MEM",), True),
    (10000, (), False),
    (3600, ("MEM",), False)])
def test_short_net_legs_keep_apart_where_the_plate_has_room(width, short,
                                                           apart):
    channel = route.Channel(0)
    legs = plan_legs([PlateStandIn(width)], {0: channel}, 0, short)
    distance = abs(legs[0][2] - legs[1][2])
    assert (distance >= SHORT_LEG_CLEARANCE) == apart
    assert distance >= route.LEG_CLEARANCE


def test_search_is_repeatable(neuron):
    views = views_of(neuron)
    transistors = [device for device in neuron.devices.values()
                   if device.model.kind != "mim"]

    def run():
        rows = [[], []]
        for number, device in enumerate(transistors):
            for copy in range(device.count):
                rows[number % 2].append(arrange.Placed(
                    device, copy, {"0": views[device.name],
                                   "h": views[device.name].oriented("h")},
                    rows=(0, 1)))
        found, cost = arrange.arrange(rows, "VSS", [], steps=400, seed=3)
        return cost, [[(item.name, item.orientation) for item in row]
                      for row in found]

    first, second = run(), run()
    assert first == second
    assert all(first[1])


def test_search_shrinks_the_estimate(neuron):
    views = views_of(neuron)
    row = [arrange.Placed(device, copy, {"0": views[name],
                                         "h": views[name].oriented("h")},
                          rows=(0,))
           for name, device in neuron.devices.items()
           if device.model.kind == "nmos"
           for copy in range(device.count)]
    start = arrange.estimate([row], "VSS", [])
    _, cost = arrange.arrange([row], "VSS", [], steps=600)
    assert cost <= start


# ------------------------------------------------------------------------------
# Turned transistors
# ------------------------------------------------------------------------------

def test_turned_transistor_has_a_column_per_pin():
    view = tall_transistor().oriented("90")
    assert view.orientation == "90"
    assert (view.box.width, view.box.height) == (10680, 3280)
    xs = sorted(pin.via[0] for pin in view.pins)
    assert len(set(xs)) == 3
    for pin in view.pins:
        assert pin.rect.x0 <= pin.via[0] <= pin.rect.x1
        assert pin.rect.y0 <= pin.via[1] <= pin.rect.y1


def test_transistor_with_short_strips_cannot_turn():
    with pytest.raises(LayoutError, match="too short to turn"):
        transistor("nmos").oriented("90")


def test_view_turns_once():
    with pytest.raises(LayoutError, match="already turned"):
        tall_transistor().oriented("h").oriented("90")


def test_tall_devices_may_turn(neuron):
    views = views_of(neuron)
    views["M11"] = tall_transistor()
    drawing = draw_cell("neuron", neuron, quick(turn=6.0), views)
    tall = next(item for item in drawing.placed if item.name == "M11")
    assert set(tall.variants) == {"0", "h", "90", "270"}

    plain = draw_cell("neuron", neuron, quick(), views)
    tall = next(item for item in plain.placed if item.name == "M11")
    assert set(tall.variants) == {"0", "h"}


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def test_neuron_like_cell_labels_ports_in_order(neuron, drawn):
    ports = sorted((label.port, label.text)
                   for label in drawn.canvas.labels if label.port)
    assert [text for _, text in ports] == neuron.ports
    assert [index for index, _ in ports] == list(range(1, 11))

    probes = {label.text for label in drawn.canvas.labels
              if label.port is None}
    assert probes == {"MEM", "SPK", "X"}
    assert len(drawn.placed) == 27
    assert [cap.name for cap in drawn.caps] == ["C1", "C2"]


def test_caps_lie_over_the_transistors(drawn):
    for cap in drawn.caps:
        assert cap.box.x0 >= drawn.box.x0 and cap.box.x1 <= drawn.box.x1
        assert cap.box.y0 >= drawn.box.y0 and cap.box.y1 <= drawn.box.y1
    assert any(cap.box.overlaps(item.box) for cap in drawn.caps
               for item in drawn.placed)


def test_no_other_metal3_near_a_capm(drawn):
    for cap in drawn.caps:
        plate = cap.plate().rect
        for rect in drawn.canvas.rects("metal3"):
            if not rect.touches(plate):
                assert max(distance(rect, cap.capm)) >= CAPM_SPACE


def test_top_plate_comes_down_outside_its_bottom_plate(drawn):
    for cap in drawn.caps:
        plate = cap.plate().rect
        for rect in drawn.canvas.rects("via3"):
            if abs(rect.centre[0] - plate.centre[0]) < plate.width // 2:
                assert not rect.overlaps(plate)


def test_only_legs_use_metal3_and_metal4(drawn):
    legs = {layer for layer, _ in drawn.canvas.shapes} & {"metal3",
                                                          "metal4"}
    assert legs == {"metal3", "metal4"}
    for rect in drawn.canvas.rects("metal4"):
        assert any(rect.touches(cap.box) for cap in drawn.caps)


def metal3_pad_near(drawing, gap):
    """A canvas with the drawing's shapes and a metal3 pad gap from a capm."""
    cap = drawing.caps[0]
    canvas = Canvas("test")
    capm = cap.capm
    canvas.paint("metal3", Rect(capm.x0 - gap - 500, capm.y0,
                                capm.x0 - gap, capm.y0 + 500))
    return canvas, cap


def test_metal3_just_clear_of_a_capm(drawn):
    canvas, cap = metal3_pad_near(drawn, CAPM_SPACE)
    check_caps(canvas, [cap])


def test_metal3_just_inside_the_capm_spacing(drawn):
    canvas, cap = metal3_pad_near(drawn, CAPM_SPACE - 5)
    with pytest.raises(LayoutError, match="within 1340 nm of the MIM"):
        check_caps(canvas, [cap])


def test_every_device_is_placed_once(neuron):
    rows, caps = expand_rows(Recipe((("M1", "nmos"), ("pmos",))), neuron)
    names = [device.name for row in rows for device in row]
    assert names[0] == "M1"
    assert sorted(names + [cap.name for cap in caps]) == \
        sorted(neuron.devices)


def test_kind_in_two_rows_is_shared(neuron):
    rows, _ = expand_rows(Recipe((("nmos",), ("nmos",), ("pmos",))), neuron)
    assert abs(len(rows[0]) - len(rows[1])) <= 1
    assert {device.model.kind for device in rows[0] + rows[1]} == {"nmos"}


def test_recipe_naming_a_device_the_netlist_lacks(neuron):
    with pytest.raises(NetlistError, match="no device M99"):
        expand_rows(Recipe((("M99", "nmos"), ("pmos",))), neuron)


def test_device_left_out_of_the_recipe(neuron):
    with pytest.raises(LayoutError, match="places no C1, C2"):
        expand_rows(Recipe((("nmos",), ("pmos",)), caps=()), neuron)


def test_device_placed_twice(neuron):
    with pytest.raises(LayoutError, match="M1 is placed twice"):
        expand_rows(Recipe((("M1", "M1", "nmos"), ("pmos",))), neuron)


@pytest.mark.parametrize("rows, caps, message", [
    ((("nmos", "mim"), ("pmos",)), ("mim",), "MIMs go over the rows"),
    ((("nmos", "C1"), ("pmos",)), ("C2",), "C1 is a MIM"),
    ((("nmos",), ("pmos",)), ("M1", "mim"), "M1 in caps is not a MIM")])
def test_mim_out_of_place(neuron, rows, caps, message):
    with pytest.raises(LayoutError, match=message):
        expand_rows(Recipe(rows, caps=caps), neuron)


def test_nmos_body_off_the_substrate(neuron):
    device = neuron.devices["M3"]
    neuron.devices["M3"] = replace(device, nets={**device.nets, "B": "VB"})
    with pytest.raises(LayoutError, match="M3: nMOS body on VB"):
        draw_cell("neuron", neuron, quick(), views_of(neuron))


def test_resistor_has_no_row_place():
    cell = read_netlist(CASES / "resistor.spice")
    with pytest.raises(LayoutError, match="R1: no row place for a "
                                          "resistor"):
        draw_cell("resistor", cell, quick((("R1",),), caps=()),
                  {"R1": transistor("nmos")})


def test_port_that_reaches_no_device(neuron):
    neuron.ports.append("SPARE")
    with pytest.raises(LayoutError, match="port SPARE reaches no device"):
        draw_cell("neuron", neuron, quick(), views_of(neuron))


def test_substrate_missing_from_the_netlist(neuron):
    with pytest.raises(LayoutError, match="substrate net GND is not in"):
        draw_cell("neuron", neuron, quick(substrate="GND"),
                  views_of(neuron))


def test_cell_of_mims_alone(neuron):
    for name in [name for name, device in neuron.devices.items()
                 if device.model.kind != "mim"]:
        del neuron.devices[name]
    with pytest.raises(LayoutError, match="no transistor to lay out"):
        draw_cell("neuron", neuron, quick(), views_of(neuron))


def test_cap_too_wide_for_any_leg_column(neuron):
    views = views_of(neuron)
    views["C2"] = capacitor(2000)
    with pytest.raises(LayoutError, match="no free column for a leg of C2"):
        draw_cell("neuron", neuron, quick(), views)


def test_caps_wider_than_the_rows(neuron):
    kept = [name for name, device in neuron.devices.items()
            if device.model.kind != "mim"][:3]
    for name in [name for name in neuron.devices
                 if name not in kept and not name.startswith("C")]:
        del neuron.devices[name]
    nets = {net for device in neuron.devices.values()
            for net in device.nets.values()}
    neuron.ports[:] = [port for port in neuron.ports if port in nets]
    views = views_of(neuron)
    views["C1"] = views["C2"] = capacitor(16000)

    drawing = draw_cell("neuron", neuron, quick(), views)
    rows = bounding(item.box for item in drawing.placed)
    caps = bounding(cap.box for cap in drawing.caps)
    assert caps.width > rows.width
    assert drawing.box.x0 <= caps.x0 and caps.x1 <= drawing.box.x1


def test_mim_with_a_multiplier_is_drawn_twice(neuron):
    neuron.devices["C2"] = replace(neuron.device("C2"), count=2)
    drawing = draw_cell("neuron", neuron, quick(), views_of(neuron))
    assert [cap.name for cap in drawing.caps] == ["C1", "C2_0", "C2_1"]


def test_layout_is_repeatable(neuron):
    first, second = (draw_cell("neuron", neuron, quick(), views_of(neuron))
                     for _ in range(2))
    assert first.canvas.tcl() == second.canvas.tcl()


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


def test_bare_pmos_has_no_tap_contacts(neuron):
    device = neuron.device("M9")
    assert overrides(device)["viagt"] == 100
    assert overrides(device, tapped=False)["viagt"] == 0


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
    view = transistor_view("bare", layers, "pmos", tapped=False)
    assert sorted(pin.terminal for pin in view.pins) == ["D", "G", "S"]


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


# ------------------------------------------------------------------------------
# Units drawn as fingers
# ------------------------------------------------------------------------------

def units():
    return read_netlist(Path(__file__).parent / "cases" / "netlists" /
                        "mirror_units.spice", "mirror_units")


def test_units_become_the_fingers_of_one_device():
    subckt = drawn_as_fingers(units(), ("PT",))
    device = subckt.devices["PT"]
    assert (device.count, device.fingers) == (1, 10)
    assert device.width == pytest.approx(20.0)
    assert device.finger_width == pytest.approx(2.0)


def test_devices_not_named_keep_their_copies():
    subckt = drawn_as_fingers(units(), ("PD",))
    assert (subckt.devices["PT"].count, subckt.devices["PT"].fingers) == (10, 1)
    assert (subckt.devices["PD"].count, subckt.devices["PD"].fingers) == (1, 1)


def test_unknown_device_to_draw_as_fingers_fails():
    with pytest.raises(LayoutError, match="no such device"):
        drawn_as_fingers(units(), ("PX",))


def test_capacitor_is_not_drawn_as_fingers():
    with pytest.raises(LayoutError, match="only a transistor"):
        drawn_as_fingers(units(), ("C",))


# ------------------------------------------------------------------------------
# Ports clear of the MIMs
# ------------------------------------------------------------------------------

class StandInCap:
    """A MIM stand-in at a box, as the port checks read it."""

    def __init__(self, box):
        self.box = box


def test_clear_length_between_boxes_in_either_order():
    track = Rect(0, 0, 20000, 200)
    boxes = [Rect(2000, -500, 5000, 500), Rect(9000, -500, 12000, 500)]
    for ordered in (boxes, boxes[::-1]):
        assert clear_length(track, ordered) == 8000


def test_clear_length_ignores_a_box_above_the_track():
    track = Rect(0, 0, 6000, 200)
    assert clear_length(track, [Rect(0, 300, 6000, 900)]) == 6000


def test_clear_length_of_a_covered_track():
    track = Rect(1000, 0, 3000, 200)
    assert clear_length(track, [Rect(0, -100, 4000, 300)]) == 0


@pytest.mark.parametrize("clear, reached", [(PORT_REACH, True),
                                            (PORT_REACH - 5, False)])
def test_track_just_clear_of_a_mim(clear, reached):
    cap = StandInCap(Rect(0, -500, 10000, 500))
    track = Rect(2000, 0, 10000 + clear, 200)
    if reached:
        assert reachable_track("OUT", [track], [cap]) == track
    else:
        with pytest.raises(LayoutError, match="OUT has no track clear"):
            reachable_track("OUT", [track], [cap])


def test_short_track_wholly_clear_is_reached():
    track = Rect(20000, 0, 20600, 200)
    cap = StandInCap(Rect(0, -500, 10000, 500))
    assert reachable_track("IN", [track], [cap]) == track


def test_second_track_is_taken_when_the_first_is_covered():
    cap = StandInCap(Rect(0, -500, 10000, 500))
    covered, open_track = Rect(1000, 0, 9000, 200), Rect(1000, 3000, 9000, 3200)
    assert reachable_track("OUT", [covered, open_track], [cap]) == open_track


def covered_channel():
    channel = route.Channel(0, y0=0)
    channel.add_column("OUT", 3000)
    channel.add_column("SENSE", 4000)
    channel.assign_tracks()
    return channel


def test_port_under_a_mim_runs_out_past_it():
    channel = covered_channel()
    cap = StandInCap(Rect(-1000, -500, 16000, 2000))
    open_ports({0: channel}, [cap], ["OUT", "SENSE"], 0, 40000)
    for net in ("OUT", "SENSE"):
        assert max(channel.columns[net]) >= 16000 + PORT_REACH
    assert max(channel.columns["OUT"]) != max(channel.columns["SENSE"])


def test_port_under_a_mim_as_wide_as_the_rows():
    channel = covered_channel()
    cap = StandInCap(Rect(-1000, -500, 41000, 2000))
    with pytest.raises(LayoutError, match="no room beside them"):
        open_ports({0: channel}, [cap], ["OUT"], 0, 40000)


def test_port_clear_of_the_mims_keeps_its_columns():
    channel = covered_channel()
    cap = StandInCap(Rect(10000, -500, 20000, 2000))
    open_ports({0: channel}, [cap], ["OUT"], 0, 40000)
    assert channel.columns["OUT"] == [3000]
