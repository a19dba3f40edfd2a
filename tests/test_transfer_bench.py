# ==============================================================================
# test_transfer_bench.py    Helpers of the transfer testbench
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "transfer_bench"


@pytest.fixture()
def bench():
    spec = importlib.util.spec_from_file_location("transfer_run", ROOT / "benches/transfer/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Feedback bound
# ------------------------------------------------------------------------------

def test_mim_caps_against_hand_calculation(bench):
    bench.NETLIST = str(CASES / "neuron_caps.spice")
    membrane, feedback = bench.mim_caps()

    # 2 fF/um2 on the drawn side plus 0.15 um
    assert membrane == pytest.approx(2e-15 * 15.15 * 15.15, rel=1e-9)
    assert feedback == pytest.approx(2e-15 * 7.65 * 7.65, rel=1e-9)
    assert 1 + membrane / feedback == pytest.approx(4.922, abs=1e-3)


def test_mim_caps_missing_feedback_fails(bench):
    bench.NETLIST = str(CASES / "no_feedback.spice")
    with pytest.raises(bench.BenchError):
        bench.mim_caps()


def test_mim_caps_missing_netlist_fails(bench):
    bench.NETLIST = str(CASES / "absent.spice")
    with pytest.raises(FileNotFoundError):
        bench.mim_caps()


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_edges_of_one_pulse(bench):
    time = np.linspace(0.0, 10.0, 101)
    wave = np.where((time > 2.0) & (time < 5.0), 3.3, 0.0)
    assert bench.rising(time, wave, 1.65) == pytest.approx([2.1])
    assert bench.falling(time, wave, 1.65) == pytest.approx([5.0])


def test_edges_of_inverted_pulse_swap(bench):
    time = np.linspace(0.0, 10.0, 101)
    wave = np.where((time > 2.0) & (time < 5.0), 0.0, 3.3)
    assert bench.rising(time, wave, 1.65) == pytest.approx([5.0])
    assert bench.falling(time, wave, 1.65) == pytest.approx([2.1])
