# ==============================================================================
# test_layout_magic.py    Tests of the Magic runs and the built layout
# ==============================================================================

import re
from dataclasses import replace
from pathlib import Path

import pytest

from amaxon import magic
from amaxon.build import build
from amaxon.cells import recipe as recipe_of
from amaxon.census import drawn_counts, extracted_counts
from amaxon.layout.arrange import STEPS
from amaxon.layout.devices import (TCL_PROCEDURE, generation_script,
                                   generator_call, read_view)
from amaxon.layout.resistors import (GENERATOR, Snake, check_snake,
                                     draw_array, snake_overrides)
from amaxon.magic import MagicError
from amaxon.netlist import read_netlist

CASES = Path(__file__).parent / "cases" / "netlists"


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_script_writes_its_output(tmp_path):
    script = ("cellname create square\nload square\n"
              "box values 0um 0um 1um 1um\npaint metal1\nsave square")
    log = magic.run(script, tmp_path / "run", tmp_path,
                    outputs=[tmp_path / "square.mag"])
    assert "Loading" in log
    assert (tmp_path / "run" / "magic.log").is_file()


def test_tcl_error_fails(tmp_path):
    with pytest.raises(MagicError, match="exited with 1"):
        magic.run("no_such_command", tmp_path / "run", tmp_path)


def test_complaint_in_the_log_fails(tmp_path):
    script = "cellname create square\nload square\npaint no_such_layer"
    with pytest.raises(MagicError, match="Unrecognized layer"):
        magic.run(script, tmp_path / "run", tmp_path)


def test_missing_output_fails(tmp_path):
    stale = tmp_path / "square.mag"
    stale.write_text("left over from an earlier run")
    with pytest.raises(MagicError, match="did not write"):
        magic.run("puts done", tmp_path / "run", tmp_path, outputs=[stale])


def test_run_past_its_time_out_fails(tmp_path):
    with pytest.raises(MagicError, match="ran past 2 s"):
        magic.run("after 20000", tmp_path / "run", tmp_path, timeout=2)


def test_magic_missing_from_the_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError, match="not on the PATH"):
        magic.run("puts done", tmp_path / "run", tmp_path)


# ------------------------------------------------------------------------------
# Device views from the kit's generators
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    like = read_netlist(CASES / "neuron_like.spice")
    grown = read_netlist(CASES / "neuron_grown.spice")
    devices = {"M1": like.device("M1"), "M8": like.device("M8"),
               "M2": like.device("M2"), "C2": like.device("C2"),
               "MNL1": grown.device("MNL1")}
    cells = [(f"test_{name}", device, True)
             for name, device in devices.items()]
    cells.append(("test_M2_bare", devices["M2"], False))
    magic.run(generation_script(cells), folder / "run", folder,
              outputs=[folder / f"{name}.mag" for name, _, _ in cells])
    return {name.removeprefix("test_"):
            read_view(folder / f"{name}.mag", device.model.kind, tapped)
            for name, device, tapped in cells}


def terminals(view):
    return sorted(pin.terminal for pin in view.pins)


def test_two_finger_nmos(generated):
    assert terminals(generated["M1"]) == ["D", "G", "G", "S", "S"]


def test_native_nmos(generated):
    assert terminals(generated["M8"]) == ["D", "G", "S"]


def test_pmos_reaches_its_well(generated):
    assert terminals(generated["M2"]) == ["B", "D", "G", "S"]


def test_bare_pmos_keeps_its_ring(generated):
    assert terminals(generated["M2_bare"]) == ["D", "G", "S"]
    assert generated["M2_bare"].box == generated["M2"].box


def test_mim_plates(generated):
    view = generated["C2"]
    pins = {pin.terminal: pin for pin in view.pins}
    assert (pins["C0"].layer, pins["C1"].layer) == ("metal4", "metal3")
    assert pins["C1"].rect.width > pins["C0"].rect.width
    top, capm, plate = pins["C0"].rect, view.capm, pins["C1"].rect
    assert plate.x0 < capm.x0 < top.x0 and top.x1 < capm.x1 < plate.x1
    assert plate.y0 < capm.y0 < top.y0 and top.y1 < capm.y1 < plate.y1


def test_wide_finger_turns(generated):
    view = generated["MNL1"]
    flat = view.oriented("90")
    assert flat.box.width == view.box.height
    assert len({pin.via[0] for pin in flat.pins}) == 3


# ------------------------------------------------------------------------------
# Snake resistors
# ------------------------------------------------------------------------------

# Unequal heights on one side and equal on the other, as in the ring
SNAKES = [Snake("RA", 543000, 6), Snake("RB", 120000, 4),
          Snake("RC", 120000, 4)]
RES    = "sky130_fd_pr__res_xhigh_po_0p35"


@pytest.fixture(scope="module")
def snake_array(tmp_path_factory):
    """Three generated snakes drawn as an array, its GDS and extraction."""
    folder = tmp_path_factory.mktemp("snakes")
    cells = {snake.name: f"test_{snake.name}" for snake in SNAKES}
    script = [TCL_PROCEDURE] + [generator_call(cells[snake.name], GENERATOR,
                                               snake_overrides(snake))
                                for snake in SNAKES]
    magic.run("\n".join(script), folder / "devices", folder,
              outputs=[folder / f"{cell}.mag" for cell in cells.values()])
    for snake in SNAKES:
        check_snake(folder / f"{cells[snake.name]}.mag", snake)

    nets = {"RA": {"R0": "A", "R1": "B"}, "RB": {"R0": "B", "R1": "C"},
            "RC": {"R0": "C", "R1": "D"}}
    array = draw_array("test_array", SNAKES, nets, cells)
    script = [array.canvas.tcl(), "save test_array",
              "gds write test_array.gds"]
    magic.run("\n".join(script), folder / "array", folder,
              outputs=[folder / "test_array.mag", folder / "test_array.gds"])

    # Magic finds no device in a cell flattened in the same session, so
    # the extraction reads the saved cell in a fresh one.
    script = ["load test_array", "extract all", "ext2spice lvs", "ext2spice"]
    magic.run("\n".join(script), folder / "extract", folder,
              outputs=[folder / "test_array.spice"])
    return folder


def test_snakes_extract_at_their_sized_lengths(snake_array):
    netlist = snake_array / "test_array.spice"
    assert extracted_counts(netlist) == {RES: 3}
    lengths = sorted(float(value) * 1000 for value in
                     re.findall(rf"{RES} l=([\d.]+)", netlist.read_text()))
    assert lengths == pytest.approx(sorted(snake.extracted
                                           for snake in SNAKES), abs=10)


def test_array_holds_its_snakes_flat(snake_array):
    text = (snake_array / "test_array.mag").read_text()
    assert not re.search(r"^use ", text, re.MULTILINE)
    assert drawn_counts(snake_array, "test_array") == {RES: 3}


def test_array_implant_meets_the_kit_deck(snake_array):
    # urpm.1a and urpm.2 of the KLayout deck
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(snake_array / "test_array.gds"))
    implant = db.Region(layout.top_cell().begin_shapes_rec(
        layout.layer(79, 20))).merged()
    assert implant.count() == 1
    assert implant.width_check(1270).count() == 0
    assert implant.space_check(840).count() == 0


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

def built_cell(tmp_path_factory, netlist):
    root = tmp_path_factory.mktemp("root")
    # The case netlists hold none of the neuron's multi-unit devices, and
    # the default search turns a device of the grown one
    recipe = replace(recipe_of("neuron"), caps=("mim",), fingers=(),
                     steps=STEPS)
    drawing = build("neuron", CASES / netlist, root, recipe)
    return root, drawing


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return built_cell(tmp_path_factory, "neuron_like.spice")


@pytest.fixture(scope="module")
def grown(tmp_path_factory):
    return built_cell(tmp_path_factory, "neuron_grown.spice")


def test_cell_is_drc_clean_and_written(built):
    root, drawing = built
    assert (root / "build/gds/neuron.gds").stat().st_size > 0
    assert len(drawing.placed) + len(drawing.caps) == 29


def test_ports_are_labelled_in_schematic_order(built):
    root, _ = built
    text = (root / "build/mag/neuron.mag").read_text()
    labels = re.findall(r"^rlabel metal1 [-\d ]+ (\S+)\nport (\d+)", text,
                        re.MULTILINE)
    ports = [name for name, _ in sorted(labels, key=lambda pair:
                                        int(pair[1]))]
    assert ports == ["IN", "KICK", "OUT", "SENSE", "VB", "VL", "NB", "PB",
                     "VDD", "VSS"]


def test_probes_are_plain_labels(built):
    root, _ = built
    text = (root / "build/mag/neuron.mag").read_text()
    for probe in ("MEM", "SPK", "X"):
        assert re.search(rf"^rlabel metal1 [-\d ]+ {probe}\n(?!port)", text,
                         re.MULTILINE)


def test_shared_rings_use_bare_pmos(built):
    root, drawing = built
    followers = [item for item in drawing.placed if not item.lead]
    assert followers
    text = (root / "build/mag/neuron.mag").read_text()
    for item in followers:
        assert f"use neuron_{item.device.name}_bare " in text


def test_caps_sit_over_the_rows(built):
    _, drawing = built
    for cap in drawing.caps:
        assert any(cap.box.overlaps(item.box) for item in drawing.placed)


def test_forty_devices_stay_within_the_area_budget(grown):
    root, drawing = grown
    assert len(drawing.placed) + len(drawing.caps) == 40
    assert drawing.area_um2 <= 2500
    text = (root / "build/mag/neuron.mag").read_text()
    assert any(item.turned for item in drawing.placed)
    assert re.search(r"^transform 0 ", text, re.MULTILINE)


@pytest.mark.parametrize("line", [
    'Error parsing "run.tcl": invalid command name "foo"',
    '"nonexist" is not one of the DRC styles Magic knows.',
    "Cell neuron_M1 couldn't be read",
])
def test_complaints_that_the_log_check_knows(line):
    log = "Loading sky130A Device Generator Menu ...\n" + line + "\n"
    assert magic.error_lines(log) == [line]
