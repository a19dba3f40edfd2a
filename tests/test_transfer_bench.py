# ==============================================================================
# test_transfer_bench.py    Helpers of the transfer testbench
# ==============================================================================

import importlib.util
import re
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
    # Compared in fF because approx() keeps an absolute tolerance of 1e-12,
    # which would pass any value in farads.
    assert membrane * 1e15 == pytest.approx(2 * 15.15 * 15.15, rel=1e-9)
    assert feedback * 1e15 == pytest.approx(2 * 7.65 * 7.65, rel=1e-9)
    assert 1 + membrane / feedback == pytest.approx(4.922, abs=1e-3)


def test_mim_caps_missing_feedback_fails(bench):
    bench.NETLIST = str(CASES / "no_feedback.spice")
    with pytest.raises(bench.BenchError):
        bench.mim_caps()


def test_mim_caps_missing_netlist_fails(bench):
    bench.NETLIST = str(CASES / "absent.spice")
    with pytest.raises(FileNotFoundError):
        bench.mim_caps()


def test_mim_caps_argument_overrides_default(bench):
    bench.NETLIST = str(CASES / "absent.spice")
    membrane, feedback = bench.mim_caps(CASES / "neuron_caps.spice")
    assert membrane * 1e15 == pytest.approx(2 * 15.15 * 15.15, rel=1e-9)
    assert feedback * 1e15 == pytest.approx(2 * 7.65 * 7.65, rel=1e-9)


def test_mim_caps_multiplier(bench, tmp_path):
    netlist = tmp_path / "neuron_multiplier.spice"
    netlist.write_text("* neuron with a doubled membrane capacitor\n"
                       ".subckt neuron IN KICK OUT SENSE VB NB PB VDD VSS\n"
                       "XCM MEM VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=2\n"
                       "XCFB MEM PULSE sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 m=1\n"
                       ".ends\n")
    membrane, _ = bench.mim_caps(netlist)
    assert membrane * 1e15 == pytest.approx(2 * 2 * 15.15 * 15.15, rel=1e-9)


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


# ------------------------------------------------------------------------------
# Spike on OUT
# ------------------------------------------------------------------------------

def pulses(bench, *edges):
    time = np.linspace(0.0, 10.0, 101)
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave[(time > rise) & (time < fall)] = bench.VDD
    return time, wave


def test_one_spike_of_one_pulse(bench):
    assert bench.one_spike(*pulses(bench, (2.0, 5.0))) == pytest.approx((2.1, 5.0))


def test_one_spike_of_two_pulses_is_none(bench):
    assert bench.one_spike(*pulses(bench, (2.0, 4.0), (6.0, 8.0))) is None


def test_one_spike_after_falling_edge_is_none(bench):
    assert bench.one_spike(*pulses(bench, (-1.0, 2.0), (5.0, 11.0))) is None


def test_one_spike_still_high_at_stop_is_none(bench):
    assert bench.one_spike(*pulses(bench, (5.0, 11.0))) is None


def test_one_spike_without_pulse_is_none(bench):
    assert bench.one_spike(*pulses(bench)) is None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

FIGURES = {
    "fire_v":   0.9305,
    "bias_b_v": 0.6805,
    "td":       30.5e-6,
    "tw":       48.5e-6,
    "tready":   99.5e-6,
    "ramp":     2431.7,
    "supply":   106.2e-9,
}


def reported(bench, capsys, figures, suffix=""):
    bench.report(figures, suffix)
    lines = capsys.readouterr().out.splitlines()
    for line in lines:
        assert re.fullmatch(r"[a-z_]+ = -?\d+\.\d+", line), line
    return dict(line.split(" = ") for line in lines)


def test_report_values(bench, capsys):
    values = reported(bench, capsys, FIGURES)

    # 48.5 us / 30.5 us, 2431.7 V/s in V/ms
    assert values == {
        "fire_v":         "0.9305",
        "bias_b_v":       "0.6805",
        "td_us":          "30.500",
        "tw_us":          "48.500",
        "tw_td":          "1.590",
        "tready_us":      "99.500",
        "tready_td":      "3.262",
        "ramp_v_per_ms":  "2.4317",
        "supply_na":      "106.20",
    }


def test_report_without_tready(bench, capsys):
    figures = {name: value for name, value in FIGURES.items() if name != "tready"}
    values = reported(bench, capsys, figures)

    assert not [name for name in values if name.startswith("tready")]
    assert len(values) == 7


def test_report_schematic_suffix(bench, capsys):
    values = reported(bench, capsys, FIGURES, "_sch")

    assert set(values) == {"fire_sch_v", "bias_b_sch_v", "td_sch_us", "tw_sch_us",
                           "tw_sch_td", "tready_sch_us", "tready_sch_td",
                           "ramp_sch_v_per_ms", "supply_sch_na"}
    assert values["tw_sch_td"] == "1.590"


# ------------------------------------------------------------------------------
# Solver settings of the ring run
# ------------------------------------------------------------------------------

def test_ring_run_shares_the_startup_solver_line(bench):
    line = bench.startup_options()
    deck = (ROOT / "benches/startup/startup.spice").read_text()
    assert line.startswith(".option ")
    assert re.findall(r"^\.option\b.*$", deck, re.MULTILINE) == [line]


def test_startup_deck_without_a_solver_line_fails(bench, tmp_path):
    deck = tmp_path / "startup.spice"
    deck.write_text("* startup\n.control\n.endc\n.end\n")
    bench.STARTUP = deck
    with pytest.raises(bench.BenchError, match="no single .option line"):
        bench.startup_options()
