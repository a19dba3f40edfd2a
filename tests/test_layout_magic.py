# ==============================================================================
# test_layout_magic.py    Tests of the Magic runs and the built layout
# ==============================================================================

import re
from pathlib import Path

import pytest

from amaxon import magic
from amaxon.build import build
from amaxon.layout.devices import generation_script, read_view
from amaxon.layout.floorplan import Recipe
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
    cell = read_netlist(CASES / "neuron_like.spice")
    names = {"M1": "nmos", "M8": "nmos", "M2": "pmos", "C2": "mim"}
    cells = [(f"test_{name}", cell.device(name)) for name in names]
    magic.run(generation_script(cells), folder / "run", folder,
              outputs=[folder / f"test_{name}.mag" for name in names])
    return {name: read_view(folder / f"test_{name}.mag", kind)
            for name, kind in names.items()}


def terminals(view):
    return sorted(pin.terminal for pin in view.pins)


def test_two_finger_nmos(generated):
    assert terminals(generated["M1"]) == ["D", "G", "G", "S", "S"]


def test_native_nmos(generated):
    assert terminals(generated["M8"]) == ["D", "G", "S"]


def test_pmos_reaches_its_well(generated):
    assert terminals(generated["M2"]) == ["B", "D", "G", "S"]


def test_mim_plates(generated):
    pins = {pin.terminal: pin for pin in generated["C2"].pins}
    assert (pins["C0"].layer, pins["C1"].layer) == ("metal4", "metal3")
    assert pins["C1"].rect.width > pins["C0"].rect.width


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    recipe = Recipe(rows=(("nmos",), ("pmos", "mim")),
                    probes=("MEM", "SPK", "X"))
    drawing = build("neuron", CASES / "neuron_like.spice", root, recipe)
    return root, drawing


def test_cell_is_drc_clean_and_written(built):
    root, drawing = built
    assert (root / "build/gds/neuron.gds").stat().st_size > 0
    assert len(drawing.placed) == 29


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


def test_area_stays_near_the_budget(built):
    _, drawing = built
    assert drawing.area_um2 < 4000


@pytest.mark.parametrize("line", [
    'Error parsing "run.tcl": invalid command name "foo"',
    '"nonexist" is not one of the DRC styles Magic knows.',
    "Cell neuron_M1 couldn't be read",
])
def test_complaints_that_the_log_check_knows(line):
    log = "Loading sky130A Device Generator Menu ...\n" + line + "\n"
    assert magic.error_lines(log) == [line]
