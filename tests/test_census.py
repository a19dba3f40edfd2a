# ==============================================================================
# test_census.py    Device counts of drawn cells and extracted netlists
# ==============================================================================

import re
from pathlib import Path

import pytest

from amaxon.census import (CensusError, drawn_counts, extracted_counts,
                           main, table)
from amaxon.netlist import read_netlist

CASES = Path(__file__).parent / "cases" / "census"
ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NVT  = "sky130_fd_pr__nfet_03v3_nvt"
RES  = "sky130_fd_pr__res_xhigh_po_0p35"
MIM  = "sky130_fd_pr__cap_mim_m3_1"


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

def test_known_netlist():
    assert extracted_counts(CASES / "extracted.spice") == {
        RES: 2, NFET: 2, PFET: 1, MIM: 1, NVT: 1}


@pytest.mark.parametrize("case, message", [
    ("unknown_model.spice", "not one of the kit's models"),
    ("cut_short.spice", "no nets or model"),
    ("no_ends.spice", "no complete .subckt"),
    ("parasitics_only.spice", "holds no kit device"),
])
def test_garbled_netlists(case, message):
    with pytest.raises(CensusError, match=message):
        extracted_counts(CASES / case)


def test_missing_netlist():
    with pytest.raises(CensusError, match="does not exist"):
        extracted_counts(CASES / "absent.spice")


def test_unbalanced_brace(tmp_path):
    path = tmp_path / "brace.spice"
    path.write_text(".subckt small A B VSS\n"
                    "X0 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l={542\n"
                    ".ends\n")
    with pytest.raises(CensusError, match="unbalanced"):
        extracted_counts(path)


def test_report_of_two_netlists(capsys):
    assert main([str(CASES / "extracted.spice"),
                 str(CASES / "extracted.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("extracted.spice: 7 devices")
    assert re.fullmatch(rf"  {NFET} +2", lines[3])
    assert len(lines) == 12


def test_report_fails_on_a_missing_netlist(capsys):
    assert main([str(CASES / "extracted.spice"),
                 str(CASES / "absent.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_table_is_sorted_and_aligned():
    lines = table({RES: 9, MIM: 24})
    assert [line.split()[0] for line in lines] == [MIM, RES]
    assert len({len(line) for line in lines}) == 1


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def test_known_hierarchy():
    # Three uses of a two-finger nMOS, one painted and one generated snake,
    # three straight resistors and two MIM units
    assert drawn_counts(CASES, "top") == {NFET: 6, RES: 5, MIM: 2}


def test_generated_snake_counts_once():
    assert drawn_counts(CASES, "snake") == {RES: 1}


@pytest.mark.parametrize("cell, message", [
    ("no_nf", "give no nf"),
    ("bad_nf", "nf = two"),
    ("odd_words", "odd number of words"),
    ("unknown", "not one of the kit's models"),
    ("wide", "name no model"),
    ("loop", "holds itself"),
    ("orphan", "absent.mag does not exist"),
    ("plain", "holds no device"),
])
def test_cells_that_cannot_be_counted(cell, message):
    with pytest.raises(CensusError, match=message):
        drawn_counts(CASES, cell)


@pytest.mark.parametrize("case, old, new, message", [
    ("wide", "rect 0 -836", "rect 0 x", "garbled rect"),
    ("top", "array 0 1 200", "array 0 one 200", "garbled array"),
    ("top", "magscale 1 2", "magscale 1", "garbled magscale"),
])
def test_garbled_lines(tmp_path, case, old, new, message):
    for path in CASES.glob("*.mag"):
        (tmp_path / path.name).write_text(path.read_text())
    text = (CASES / f"{case}.mag").read_text()
    assert old in text
    (tmp_path / f"{case}.mag").write_text(text.replace(old, new))
    with pytest.raises(CensusError, match=message):
        drawn_counts(tmp_path, case)


# ------------------------------------------------------------------------------
# Built ring
# ------------------------------------------------------------------------------

def built(*paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing, run make extract",
                    pytrace=False)


@pytest.mark.parametrize("cell", ["neuron", "ring_bias", "pulse_ring"])
def test_drawn_counts_match_the_extraction(cell):
    netlist = BUILD / "extracted" / f"{cell}.spice"
    built(netlist, BUILD / "mag" / f"{cell}.mag")
    assert drawn_counts(BUILD / "mag", cell) == extracted_counts(netlist)


def schematic_resistors():
    schematic = BUILD / "xschem" / "ring_bias.spice"
    built(schematic)
    return [device
            for device in read_netlist(schematic, "ring_bias").devices.values()
            if device.model.kind == "resistor"]


@pytest.mark.parametrize("cell", ["ring_bias", "pulse_ring"])
def test_one_device_per_schematic_resistor(cell):
    netlist = BUILD / "extracted" / f"{cell}.spice"
    built(netlist)
    assert extracted_counts(netlist)[RES] == len(schematic_resistors())


def test_extracted_lengths_meet_the_schematic():
    extracted = BUILD / "extracted" / "ring_bias.spice"
    schematic = BUILD / "xschem" / "ring_bias.spice"
    built(extracted, schematic)

    # Nets of the inner cell come out in lower case
    lengths = {}
    for line in extracted.read_text().splitlines():
        if RES in line:
            words = line.split()
            nets = frozenset(net.lower() for net in words[1:3])
            value = words[-1].removeprefix("l=")
            scale = 1000 if value.endswith("k") else 1
            lengths[nets] = float(value.rstrip("k")) * scale

    resistors = schematic_resistors()
    assert len(resistors) == len(lengths) == 10
    for device in resistors:
        nets = frozenset(device.nets[terminal].lower()
                         for terminal in ("R0", "R1"))
        assert lengths[nets] == pytest.approx(device.length, rel=0.005), \
            device.name
