# ==============================================================================
# test_netlist.py    Tests of the xschem netlist reader
# ==============================================================================

from pathlib import Path

import pytest

from amaxon.netlist import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases" / "netlists"


# ------------------------------------------------------------------------------
# Readable netlists
# ------------------------------------------------------------------------------

def test_neuron_like_ports_and_devices():
    cell = read_netlist(CASES / "neuron_like.spice")
    assert cell.name == "neuron"
    assert cell.ports == ["IN", "KICK", "OUT", "SENSE", "VB", "VL", "NB",
                          "PB", "VDD", "VSS"]
    assert len(cell.devices) == 28

    first_stage = cell.device("M1")
    assert first_stage.model.name == "sky130_fd_pr__nfet_g5v0d10v5"
    assert first_stage.nets == {"D": "X", "G": "MEM", "S": "VSS", "B": "VSS"}
    assert (first_stage.length, first_stage.width) == (1.0, 2.0)
    assert first_stage.fingers == 2
    assert first_stage.finger_width == 1.0


def test_mim_terminals_keep_the_top_plate_first():
    feedback = read_netlist(CASES / "neuron_like.spice").device("C2")
    assert feedback.nets == {"C0": "SPK", "C1": "MEM"}
    assert (feedback.width, feedback.length) == (6.5, 6.5)


def test_continuation_line_carries_the_multiplier():
    output = read_netlist(CASES / "neuron_like.spice").device("M19")
    assert output.count == 2


def test_xschem_simulation_format_with_expressions():
    cell = read_netlist(CASES / "xschem_continued.spice")
    assert list(cell.devices) == ["M1", "C1"]
    assert cell.device("M1").nets["D"] == "OUT"
    assert cell.device("M1").count == 1
    assert cell.device("C1").count == 1


def test_cell_is_picked_by_name():
    assert read_netlist(CASES / "two_cells.spice").name == "first"

    second = read_netlist(CASES / "two_cells.spice", "second")
    assert second.ports == ["P", "Q", "VDD"]
    assert second.device("M2").count == 3
    assert second.device("M1").finger_width == 2.0


def test_nets_include_ports_and_inner_nets():
    nets = read_netlist(CASES / "neuron_like.spice").nets()
    assert {"MEM", "SPK", "X", "VDD", "VSS"} <= nets


# ------------------------------------------------------------------------------
# Refused netlists
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_netlist(tmp_path / "absent.spice")


def test_device_the_netlist_lacks():
    cell = read_netlist(CASES / "neuron_like.spice")
    with pytest.raises(NetlistError, match="no device M99"):
        cell.device("M99")


def test_model_outside_the_five():
    with pytest.raises(NetlistError, match="nfet_01v8 is not one of"):
        read_netlist(CASES / "bad_model.spice")


def test_length_just_below_the_bins():
    with pytest.raises(NetlistError, match="L = 0.495 um is outside"):
        read_netlist(CASES / "short_length.spice")


def test_finger_just_below_the_bins():
    with pytest.raises(NetlistError, match="W = 0.4 um is outside"):
        read_netlist(CASES / "narrow_finger.spice")


def test_garbled_parameter():
    with pytest.raises(NetlistError, match="line 6: parameter W= is garbled"):
        read_netlist(CASES / "garbled.spice")


def test_unbalanced_quote():
    with pytest.raises(NetlistError, match="unbalanced quote"):
        read_netlist(CASES / "unbalanced.spice")


def test_ideal_element():
    with pytest.raises(NetlistError, match="C1 is not a subcircuit call"):
        read_netlist(CASES / "ideal.spice")


def test_top_level_devices_without_subckt():
    with pytest.raises(NetlistError, match="no .subckt block"):
        read_netlist(CASES / "no_subckt.spice")


def test_cell_that_is_not_in_the_file():
    with pytest.raises(NetlistError, match="no .subckt third block"):
        read_netlist(CASES / "two_cells.spice", "third")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(NetlistError, match="no .subckt block"):
        read_netlist(path)


def test_multipliers_that_disagree():
    with pytest.raises(NetlistError, match="multipliers that disagree"):
        read_netlist(CASES / "multipliers.spice")
