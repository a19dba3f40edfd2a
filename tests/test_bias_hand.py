# ==============================================================================
# test_bias_hand.py    Hand calculations against the extracted bias network
# ==============================================================================

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from amaxon.measure import MeasureError

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ring_bias.spice"
SCHEMATIC = ROOT / "build" / "xschem" / "ring_bias.spice"
DEPTH     = 0.25     # V, VB below VREP where D is clamped
CLAMPED   = 5e-3     # V, largest D past the clamp
SPREAD    = 0.25     # relative, catches a factor of 2


# ------------------------------------------------------------------------------
# Design values from the schematic netlist
# ------------------------------------------------------------------------------

def design(netlist):
    """Resistor lengths and mirror units of the schematic, by instance name."""
    lengths, counts = {}, {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        name = fields[0][1:].upper()
        sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        if "res_xhigh_po" in line:
            lengths[name] = float(sizes["L"])
        elif "fet" in line:
            # units counted over m, fingers and repeated instances PT1, PT2
            group = re.sub(r"\d+$", "", name)
            units = int(sizes.get("m", 1)) * int(sizes.get("nf", 1))
            counts[group] = counts.get(group, 0) + units
    return lengths, counts


@pytest.fixture(scope="module")
def sweep(transfer_bench):
    """The VINT-to-VB curve of the extracted cell, or the reason it is missing."""
    for path, hint in ((EXTRACTED, "make extract"), (SCHEMATIC, "make netlists")):
        if not path.is_file():
            return f"{path} is missing, run {hint}"
    if isinstance(transfer_bench, str):
        return transfer_bench

    bench = transfer_bench
    try:
        columns = bench.bias_sweep(str(EXTRACTED))
        lengths, counts = design(SCHEMATIC)
    except (bench.BenchError, MeasureError, ValueError, KeyError, OSError) as error:
        return f"extracted bias network not measured: {error}"
    return SimpleNamespace(columns=columns, lengths=lengths, counts=counts)


def ready(sweep):
    if isinstance(sweep, str):
        pytest.fail(sweep, pytrace=False)
    return sweep.columns, sweep.lengths, sweep.counts


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

# VREP over RT sets the reference current, a copy of PTT/PT of it steers
# through RSH at full steering, and PD/PT of it flows through R1 at A
def tail_drop(lengths, counts, vrep):
    reference = lengths["RTA"] + lengths["RTB"]
    return vrep * counts["PTT"] / counts["PT"] * lengths["RSH"] / reference


def seed_offset_a(lengths, counts, vrep):
    reference = lengths["RTA"] + lengths["RTB"]
    return vrep * counts["PD"] / counts["PT"] * lengths["R1"] / reference


def test_drop_at_full_steering(sweep):
    columns, lengths, counts = ready(sweep)
    vrep, vb = columns["xbias.vrep"], columns["vb"]

    expected = tail_drop(lengths, counts, vrep[0])
    assert vb[0] - vb[-1] == pytest.approx(expected, rel=SPREAD)


def test_seed_offset_at_a(sweep):
    columns, lengths, counts = ready(sweep)
    vrep, vb, vb1 = columns["xbias.vrep"], columns["vb"], columns["vb1"]

    expected = seed_offset_a(lengths, counts, vrep[0])
    assert vb1[0] - vb[0] == pytest.approx(expected, rel=SPREAD)


def clamp_depth(lengths, counts, vrep):
    # The seed current PD/PT of VREP / RT meets the copy NSD/NS of the
    # steered current, which RSH turns into the depth below VREP
    reference = lengths["RTA"] + lengths["RTB"]
    seed = vrep * counts["PD"] / counts["PT"] / reference
    return seed * lengths["RSH"] / (counts["NSD"] / counts["NS"])


def fall_of_seed_offset(lengths, counts, depth):
    # Below the clamp the copy of the steered current depth / RSH flows
    # through R1 against the seed current
    return counts["NSD"] / counts["NS"] * lengths["R1"] / lengths["RSH"] * depth


def depth_index(vrep, vb, depth):
    index = int(np.argmax(vb < vrep[0] - depth))
    assert index > 0
    return index


def test_seed_offset_falls_with_steering(sweep):
    columns, lengths, counts = ready(sweep)
    vrep, vb, vb1 = columns["xbias.vrep"], columns["vb"], columns["vb1"]

    index = depth_index(vrep, vb, clamp_depth(lengths, counts, vrep[0]) / 2)
    fall = (vb1[0] - vb[0]) - (vb1[index] - vb[index])
    expected = fall_of_seed_offset(lengths, counts, vrep[index] - vb[index])
    assert fall == pytest.approx(expected, rel=SPREAD)


def test_seed_offset_clamped_past_its_depth(sweep):
    columns, lengths, counts = ready(sweep)
    vrep, vb, vb1 = columns["xbias.vrep"], columns["vb"], columns["vb1"]

    assert clamp_depth(lengths, counts, vrep[0]) < DEPTH
    index = depth_index(vrep, vb, DEPTH)
    assert abs(vb1[index] - vb[index]) < CLAMPED


def test_drop_rejects_inverted_mirror(sweep):
    columns, lengths, counts = ready(sweep)
    vrep, vb = columns["xbias.vrep"], columns["vb"]

    inverted = dict(counts, PTT=counts["PT"], PT=counts["PTT"])
    assert vb[0] - vb[-1] != pytest.approx(tail_drop(lengths, inverted, vrep[0]),
                                           rel=SPREAD)


def test_seed_offset_rejects_swapped_sense(sweep):
    columns, lengths, counts = ready(sweep)
    vrep, vb, vb1 = columns["xbias.vrep"], columns["vb"], columns["vb1"]

    # D rising with steering instead of falling
    index = depth_index(vrep, vb, clamp_depth(lengths, counts, vrep[0]) / 2)
    fall = (vb1[0] - vb[0]) - (vb1[index] - vb[index])
    wrong = -fall_of_seed_offset(lengths, counts, vrep[index] - vb[index])
    assert fall != pytest.approx(wrong, rel=SPREAD)
