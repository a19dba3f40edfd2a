# ==============================================================================
# test_transfer_hand.py    Hand calculations against the extracted neuron
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import pytest

from amaxon.measure import MeasureError

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "neuron.spice"

# Currents on the unit NB and PB biases of the bench, 5 nA each. Each
# timing source is strings of the unit, and a string of n units carries a
# little more than 1/n of it (5.5 nA for four strings of four at tt)
ISYN  = 5.5e-9     # A, four strings of four unit pMOS on PB
IDOWN = 0.25e-9    # A, four nMOS of L 20 um in series on NB, 1/20 unit
IRST  = 7.0e-9     # A, four strings of three unit nMOS on NB
ILEAK = 2.5e-9     # A, two strings of four unit pMOS on PB
VDD   = 3.3        # V
SPREAD = 0.25      # relative, catches a factor of 2


# ------------------------------------------------------------------------------
# One simulation of the extracted cell
# ------------------------------------------------------------------------------

def wire_capacitance(netlist, node):
    """Sum of the plain capacitors of netlist that touch node."""
    total, count = 0.0, 0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if node not in (fields[1].lower(), fields[2].lower()):
            continue
        total += float(fields[3])
        count += 1
    if not count:
        raise MeasureError(f"no wiring capacitor on {node} in {netlist}")
    return total


@pytest.fixture(scope="module")
def simulation(transfer_bench):
    """The timing figures and capacitances, or the reason they are missing.

    A missing input is returned as a message, so that every test fails on
    it rather than erroring in setup.
    """
    if not EXTRACTED.is_file():
        return f"{EXTRACTED} is missing, run make extract"
    if isinstance(transfer_bench, str):
        return transfer_bench

    bench = transfer_bench
    bench.NETLIST = str(EXTRACTED)
    try:
        figures = bench.timing(str(EXTRACTED), "hand")
        membrane, feedback = bench.mim_caps(EXTRACTED)
        wire = wire_capacitance(EXTRACTED, "mem")
    except (bench.BenchError, MeasureError, ValueError, IndexError) as error:
        return f"extracted neuron not measured: {error}"
    if figures is None:
        return f"no spike on the extracted neuron (decks in {bench.WORK})"

    return SimpleNamespace(figures=figures, membrane=membrane, feedback=feedback,
                           wire=wire, total=membrane + feedback + wire,
                           dv=bench.THRESHOLD_DV)


def measured(simulation, name):
    if isinstance(simulation, str):
        pytest.fail(simulation, pytrace=False)
    if name not in simulation.figures:
        pytest.fail(f"no {name} figure from the extracted neuron", pytrace=False)
    return simulation.figures[name]


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

def test_delay(simulation):
    td = measured(simulation, "td")

    # Cm, Cfb and the wiring charged through THRESHOLD_DV, less the charge
    # that the wiring of S1 brings from VDD when the synapse switches on
    kick = wire_capacitance(EXTRACTED, "s1") * (VDD - simulation.figures["bias_b_v"])
    expected = (simulation.total * simulation.dv - kick) / (ISYN - IDOWN)
    assert td == pytest.approx(expected, rel=SPREAD)


def test_width(simulation):
    td, tw = measured(simulation, "td"), measured(simulation, "tw")

    # IN overlaps the spike for tw - td, but the synapse is held off while
    # the neuron's own pulse is high, so only the reset and IDOWN discharge
    # the Cfb step
    assert tw > td
    expected = simulation.feedback * VDD / (IRST + IDOWN)
    assert tw == pytest.approx(expected, rel=SPREAD)


def test_recovery_ramp(simulation):
    ramp = measured(simulation, "ramp")

    expected = (ILEAK - IDOWN) / simulation.total
    assert ramp == pytest.approx(expected, rel=SPREAD)


def test_delay_rejects_wrong_sense(simulation):
    td = measured(simulation, "td")

    # Cfb left out and ISYN doubled
    wrong = (simulation.membrane + simulation.wire) * simulation.dv / (2 * ISYN - IDOWN)
    assert td != pytest.approx(wrong, rel=SPREAD)
