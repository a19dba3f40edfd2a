# ==============================================================================
# test_pulses.py    Tests of the pulse measurements and startup post script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amaxon.measure import MeasureError
from amaxon.measure.pulses import (falling_edges, fft_rate, least_amplitude,
                                   mean_between, median_width, read_wrdata,
                                   rising_edges, sense_span, settle_rotations,
                                   single_pulse_window, supply_current)

ROOT      = Path(__file__).resolve().parents[1]
POST      = ROOT / "benches" / "startup" / "post.py"

TD        = 25e-6             # s, stage delay
PERIOD    = 6 * TD
WIDTH     = 1.5 * TD
EDGE      = 0.3e-6            # s, rise and fall time
STEP      = 0.2e-6
ROTATIONS = 45
FIRST     = 40e-6             # s, first edge, before the ramp end
RAMP_END  = 100e-6
VDD       = 3.3
LEVEL     = VDD / 2
DELAY     = 0.1e-6            # s, SENSE buffer after OUT6
BASE      = 0.8e-6            # A, supply current between spikes
SPIKE     = 0.4e-6            # A, added while OUT1 is high
OUTPUTS   = [f"out{number}" for number in range(1, 7)]


# ------------------------------------------------------------------------------
# Synthetic rings
# ------------------------------------------------------------------------------

def ring(gaps, start=FIRST, neurons=None):
    """Edge times and neurons from the gaps between consecutive edges."""
    times = start + np.concatenate(([0.0], np.cumsum(gaps)))
    if neurons is None:
        neurons = np.arange(times.size) % 6 + 1
    return times, np.asarray(neurons)


def clean(rotations=ROTATIONS, start=FIRST):
    return ring(np.full(6 * rotations - 1, TD), start)


def split(times, neurons):
    return [times[neurons == neuron] for neuron in range(1, 7)]


def window_of(times, neurons, end=None):
    """Window of a ring whose run ends one stage delay after its last edge."""
    return single_pulse_window(split(times, neurons),
                               times[-1] + TD if end is None else end)


def pulse(time, rises, width, amplitude):
    rises = np.asarray(rises)
    corners = np.column_stack((rises - EDGE / 2, rises + EDGE / 2,
                               rises + width - EDGE / 2, rises + width + EDGE / 2))
    levels = np.tile([0.0, amplitude, amplitude, 0.0], rises.size)
    return np.interp(time, corners.ravel(), levels, left=0.0, right=0.0)


def waves(times, neurons, end, amplitudes=(VDD,) * 6, widths=(WIDTH,) * 6):
    """Columns of a startup run: outputs, SENSE and the supply current."""
    time = np.arange(0.0, end + STEP / 2, STEP)
    columns = {"time": time}
    for neuron, name in enumerate(OUTPUTS, start=1):
        columns[name] = pulse(time, times[neurons == neuron], widths[neuron - 1],
                              amplitudes[neuron - 1])
    columns["sense"] = pulse(time, times[neurons == 6] + DELAY, widths[5], VDD)
    columns["ivdd"] = BASE + SPIKE * columns["out1"] / amplitudes[0]
    return columns


def clean_waves(**options):
    times, neurons = clean()
    return waves(times, neurons, FIRST + ROTATIONS * PERIOD, **options)


def write(path, columns, names=None, fmt="%.6e"):
    names = names or list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt=fmt, header=" ".join(names), comments="")
    return path


# ------------------------------------------------------------------------------
# Single-pulse window
# ------------------------------------------------------------------------------

def test_clean_ring_window_holds_every_edge():
    times, neurons = clean()
    window = window_of(times, neurons)
    assert window.times.size == 6 * ROTATIONS
    assert window.period == pytest.approx(PERIOD, rel=1e-9)
    assert window.stage_delay == pytest.approx(TD, rel=1e-9)
    assert window.rotations == ROTATIONS - 1
    assert settle_rotations(window, RAMP_END) == 0


@pytest.mark.parametrize("offset, expected", [
    (7.01, 7),
    (6.99, 6),
    (0.01, 0),
    (-0.01, 0),
])
def test_settle_rotations_count_whole_periods_after_the_ramp(offset, expected):
    times, neurons = clean(start=RAMP_END + offset * PERIOD)
    assert settle_rotations(window_of(times, neurons), RAMP_END) == expected


def test_ring_that_dies_after_12_rotations_has_no_window():
    times, neurons = clean(rotations=12)
    assert window_of(times, neurons, end=FIRST + ROTATIONS * PERIOD) is None


@pytest.mark.parametrize("burst, silence", [(8, 4), (15, 3)])
def test_burst_and_silence_has_no_window(burst, silence):
    gaps = []
    while len(gaps) < 6 * ROTATIONS:
        gaps += [TD] * (6 * burst - 1) + [TD + silence * PERIOD]
    times, neurons = ring(gaps[:6 * ROTATIONS - 1])
    cut = times <= FIRST + ROTATIONS * PERIOD
    assert window_of(times[cut], neurons[cut],
                     end=FIRST + (ROTATIONS + silence) * PERIOD) is None


@pytest.mark.parametrize("after, others", [(2.5 * TD, TD), (2.5 * TD, 0.7 * TD)])
def test_ring_with_one_synapse_open_has_no_window(after, others):
    # Neuron 4 fires on its own, after a fixed time; each period is equal
    gaps = np.tile([others, others, after, others, others, others], ROTATIONS)[:-1]
    times, neurons = ring(gaps)
    assert window_of(times, neurons) is None


def swapped(rotation):
    times, neurons = clean()
    neurons = neurons.copy()
    neurons[6 * rotation + 2], neurons[6 * rotation + 3] = 4, 3
    return times, neurons


def test_edge_out_of_order_late_in_the_run_leaves_no_window():
    assert window_of(*swapped(38)) is None


def test_edge_out_of_order_early_moves_the_window_start():
    window = window_of(*swapped(5))
    start = FIRST + (6 * 5 + 4) * TD
    assert window.start == pytest.approx(start)
    assert window.neurons[0] == 5
    assert settle_rotations(window, RAMP_END) == int((start - RAMP_END) / PERIOD)


def extra(rotation):
    """A second spike of neuron 2 between neurons 4 and 5."""
    times, neurons = clean()
    index = 6 * rotation + 4
    times = np.insert(times, index, times[index - 1] + TD / 2)
    return times, np.insert(neurons, index, 2)


def test_extra_edge_late_in_the_run_leaves_no_window():
    assert window_of(*extra(38)) is None


def test_extra_edge_early_moves_the_window_start():
    window = window_of(*extra(5))
    assert window.start == pytest.approx(FIRST + (6 * 5 + 4) * TD)
    assert window.rotations == ROTATIONS - 6


@pytest.mark.parametrize("stretch, passes", [(1.102, False), (1.098, True)])
def test_period_against_the_10_percent_spread(stretch, passes):
    gaps = np.full(6 * ROTATIONS - 1, TD)
    gaps[6 * 38:6 * 39] *= stretch
    window = window_of(*ring(gaps))
    if passes:
        assert window.times.size == 6 * ROTATIONS
    else:
        assert window is None


@pytest.mark.parametrize("gap, passes", [
    (1.51, False), (1.49, True), (0.49, False), (0.51, True),
])
def test_stage_gap_against_the_median_delay(gap, passes):
    gaps = np.full(6 * ROTATIONS - 1, TD)
    gaps[6 * 38 + 2] = gap * TD
    window = window_of(*ring(gaps))
    if passes:
        assert window.times.size == 6 * ROTATIONS
    else:
        assert window is None


@pytest.mark.parametrize("count, rotations", [(55, None), (60, None), (61, 10)])
def test_window_needs_ten_rotations(count, rotations):
    # Ring starts late and runs to the end
    times, neurons = ring(np.full(count - 1, TD), start=RAMP_END + 30 * PERIOD)
    window = window_of(times, neurons)
    if rotations is None:
        assert window is None
    else:
        assert window.rotations == rotations


@pytest.mark.parametrize("count, passes", [(24, False), (25, True)])
def test_trial_window_of_four_rotations(count, passes):
    times, neurons = ring(np.full(count - 1, TD))
    window = single_pulse_window(split(times, neurons), times[-1] + TD,
                                 rotations=4)
    assert (window is not None) == passes


@pytest.mark.parametrize("rotations", [0, -1, 2.5, True, "4"])
def test_trial_window_needs_a_whole_count(rotations):
    times, neurons = clean()
    with pytest.raises(MeasureError, match="positive whole number"):
        single_pulse_window(split(times, neurons), times[-1] + TD,
                            rotations=rotations)


@pytest.mark.parametrize("silence, passes", [(1.4, True), (1.6, False)])
def test_window_reaches_the_run_end(silence, passes):
    times, neurons = clean(rotations=30)
    window = window_of(times, neurons, end=times[-1] + silence * PERIOD)
    assert (window is not None) == passes


def test_no_edges_leave_no_window():
    assert single_pulse_window([[]] * 6, 1e-3) is None


def test_run_ending_before_its_last_edge_fails():
    times, neurons = clean()
    with pytest.raises(MeasureError, match="before its last edge"):
        window_of(times, neurons, end=times[-1] - TD)


def test_edge_that_is_not_finite_fails():
    edges = split(*clean())
    edges[2][4] = np.nan
    with pytest.raises(MeasureError, match="neuron 3"):
        single_pulse_window(edges, 1.0)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 1.0, 3.0, 3.0, 0.5, 0.0])
    assert rising_edges(time, wave, 2.0) == pytest.approx([1.5])
    assert falling_edges(time, wave, 2.0) == pytest.approx([3.4])


def test_crossing_with_time_that_does_not_rise_fails():
    with pytest.raises(MeasureError, match="rise"):
        rising_edges([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)


# ------------------------------------------------------------------------------
# Figures over whole rotations
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run():
    columns = clean_waves()
    edges = [rising_edges(columns["time"], columns[name], LEVEL) for name in OUTPUTS]
    window = single_pulse_window(edges, columns["time"][-1])
    return columns, window


def test_sense_span_covers_whole_rotations(run):
    columns, window = run
    first, last, rotations = sense_span(columns["time"], columns["sense"],
                                        window, LEVEL, 6)
    assert first == pytest.approx(FIRST + 5 * TD + DELAY, abs=1e-9)
    assert rotations == ROTATIONS - 1
    assert last - first == pytest.approx(rotations * PERIOD, abs=1e-9)


@pytest.mark.parametrize("lead, passes", [(0.5e-6, True), (0.49 * TD, True),
                                          (0.51 * TD, False)])
def test_sense_leading_its_neuron(lead, passes):
    # SENSE's own buffer can switch before OUT6's, whose pin load is larger
    columns = clean_waves()
    columns["sense"] = np.interp(columns["time"], columns["time"] - DELAY - lead,
                                 columns["sense"])
    edges = [rising_edges(columns["time"], columns[name], LEVEL) for name in OUTPUTS]
    window = single_pulse_window(edges, columns["time"][-1])
    if passes:
        first, _, _ = sense_span(columns["time"], columns["sense"], window, LEVEL, 6)
        assert first == pytest.approx(FIRST + 5 * TD - lead, abs=STEP / 4)
    else:
        with pytest.raises(MeasureError, match="SENSE"):
            sense_span(columns["time"], columns["sense"], window, LEVEL, 6)


@pytest.mark.parametrize("short", [0.3, 0.45])
def test_sense_edge_just_before_a_window_that_starts_at_neuron_1(short):
    # Sample 19 at tt in the clean-clone run of commit 05ec124: the window
    # starts at neuron 1 just after a short gap from neuron 6, so neuron 6's
    # edge and its copy on SENSE lie within half a stage delay before the
    # window. Only the neuron's own edges in the window are to be followed.
    gaps = np.array(([TD] * 5 + [short * TD]) * 4 + [TD] * (6 * ROTATIONS - 1))
    times, neurons = ring(gaps)
    columns = waves(times, neurons, times[-1] + 2 * TD)
    edges = [rising_edges(columns["time"], columns[name], LEVEL) for name in OUTPUTS]
    window = single_pulse_window(edges, columns["time"][-1])
    assert window.start == pytest.approx(times[24], abs=STEP / 4)
    assert window.neurons[0] == 1
    first, last, rotations = sense_span(columns["time"], columns["sense"],
                                        window, LEVEL, 6)
    assert first == pytest.approx(times[29] + DELAY, abs=STEP / 4)
    assert rotations == window.rotations
    assert last - first == pytest.approx(rotations * PERIOD, abs=1e-9)


def test_sense_with_an_extra_edge_inside_the_window_fails(run):
    columns, window = run
    sense = columns["sense"].copy()
    time = columns["time"]
    # A spike of its own on SENSE, half a period after one of OUT6's
    inside = (time > FIRST + 20.5 * PERIOD) & (time < FIRST + 20.5 * PERIOD + WIDTH)
    sense[inside] = VDD
    with pytest.raises(MeasureError, match="SENSE"):
        sense_span(time, sense, window, LEVEL, 6)


def test_sense_that_copies_another_neuron_fails(run):
    columns, window = run
    with pytest.raises(MeasureError, match="SENSE"):
        sense_span(columns["time"], columns["out5"], window, LEVEL, 6)


@pytest.mark.parametrize("delay", [25e-6, 21.3e-6, 47e-6])
@pytest.mark.parametrize("rotations", [10, 30])
def test_fft_rate_matches_a_train_of_known_rate(delay, rotations):
    # Held to 0.2 %, a tenth of the error that must be caught
    period = 6 * delay
    time = np.arange(0.0, 40 * period, STEP)
    start = 3.7 * delay
    sense = pulse(time, start + period * np.arange(40), 1.5 * delay, VDD)
    first = start + period
    rate = fft_rate(time, sense, first, first + rotations * period)
    assert rate == pytest.approx(1 / period, rel=2e-3)


def test_fft_rate_of_a_flat_wave_fails():
    time = np.arange(0.0, 1e-3, STEP)
    with pytest.raises(MeasureError, match="flat"):
        fft_rate(time, np.zeros_like(time), 1e-4, 9e-4)


def square_current(sign=1.0):
    """0.6 uA, and 1.8 uA for 37.5 us of each 150 us, corners on samples."""
    time = np.arange(0.0, 20 * PERIOD + STEP / 2, STEP)
    rises = 10e-6 + PERIOD * np.arange(20)
    corners = np.column_stack((rises - 0.2e-6, rises + 0.2e-6,
                               rises + WIDTH - 0.2e-6, rises + WIDTH + 0.2e-6))
    levels = np.tile([0.6e-6, 1.8e-6, 1.8e-6, 0.6e-6], rises.size)
    return time, sign * np.interp(time, corners.ravel(), levels)


def test_supply_current_against_a_hand_integral():
    # 0.6 uA + 1.2 uA x 37.5 / 150
    time, current = square_current()
    start = 2 * PERIOD + 31.7e-6
    mean = supply_current(time, current, start, start + 12 * PERIOD)
    assert mean * 1e6 == pytest.approx(0.9, rel=1e-9)


def test_mean_between_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0])
    assert mean_between(time, [0.0, 2.0, 2.0], 0.5, 1.5) == pytest.approx(1.75)


def test_negative_supply_current_fails():
    time, current = square_current(sign=-1.0)
    with pytest.raises(MeasureError, match="negative"):
        supply_current(time, current, PERIOD, 11 * PERIOD)


def test_span_outside_the_run_fails():
    time, current = square_current()
    with pytest.raises(MeasureError, match="span"):
        supply_current(time, current, PERIOD, time[-1] + PERIOD)


# ------------------------------------------------------------------------------
# Spike shape
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitudes", [
    (2.7, 3.3, 3.2, 3.3, 3.1, 3.3),
    (3.3, 3.1, 3.3, 3.2, 3.3, 2.7),
])
def test_amplitude_is_the_least_output(amplitudes):
    columns = clean_waves(amplitudes=amplitudes)
    outputs = [columns[name] for name in OUTPUTS]
    found = least_amplitude(columns["time"], outputs, FIRST, FIRST + 40 * PERIOD)
    assert found == pytest.approx(2.7, abs=1e-9)


def test_widths_of_each_output(run):
    columns, window = run
    widths = [1.5 * TD] * 6
    widths[3] = 1.2 * TD
    columns = clean_waves(widths=widths)
    for name, width in zip(OUTPUTS, widths):
        found = median_width(columns["time"], columns[name], LEVEL,
                             window.start, window.stop)
        assert found == pytest.approx(width, abs=1e-9)


def test_width_without_a_whole_spike_fails():
    time = np.arange(0.0, 10e-6, STEP)
    wave = np.where(time > 5e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="no whole spike"):
        median_width(time, wave, LEVEL, 0.0, time[-1])


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

NGSPICE = """\
 time                    v(out1)                 ivdd
 0.000000000000000e+00   0.000000000000000e+00   1.000000e-06
 1.000000e-04            1.650000e+00            1.100000e-06
 1.000000e-04            1.700000e+00            1.200000e-06
 2.000000e-04            3.300000e+00            1.300000e-06
"""


def test_read_wrdata_takes_ngspice_formatting(tmp_path):
    path = tmp_path / "startup.data"
    path.write_text(NGSPICE)
    columns = read_wrdata(path, ["ivdd", "out1"])
    assert columns["time"] == pytest.approx([0.0, 1e-4, 2e-4])
    assert columns["out1"] == pytest.approx([0.0, 1.65, 3.3])
    assert columns["ivdd"] == pytest.approx([1.0e-6, 1.1e-6, 1.3e-6])


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("0 1 2\n1 2 3\n", "no header"),
    ("time out1 ivdd\n0 0 0\n", "at least 2"),
    ("time out2 ivdd\n0 0 0\n1 1 1\n", "no column 'out1'"),
    ("time out1 ivdd out1\n0 0 0 0\n1 1 1 1\n", "appears 2 times"),
    ("time out1 ivdd\n0 0 0\n1 1\n", "2 values"),
    ("time out1 ivdd\n0 0 0\n1 high 1\n", "not a number"),
    ("time out1 ivdd\n0 0 0\n1 nan 1\n", "not finite"),
    ("time out1 ivdd\n0 0 0\n2 1 1\n1 1 1\n", "falls"),
    ("time out1 ivdd\n0 0 0\n0 1 1\n", "does not advance"),
])
def test_read_wrdata_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "startup.data"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["out1", "ivdd"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "startup.data", ["out1"])


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def post(folder, cwd=ROOT):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    write(folder / "startup.data", clean_waves())
    return folder


def test_post_figures_of_a_clean_ring(clean_run):
    found = figures(post(clean_run))
    assert set(found) == {"settle_rotations", "fft_rate_khz", "supply_ua",
                          "amplitude_v", "gap_high", "gap_low",
                          "window_rotations",
                          *(f"width_{name}_us" for name in OUTPUTS)}
    assert found["settle_rotations"] == 0
    assert found["fft_rate_khz"] == pytest.approx(1e-3 / PERIOD, rel=2e-3)
    assert found["supply_ua"] == pytest.approx(1e6 * (BASE + SPIKE * WIDTH / PERIOD),
                                               rel=1e-3)
    assert found["amplitude_v"] == pytest.approx(VDD, abs=1e-3)
    assert found["gap_high"] == pytest.approx(1.0, abs=1e-4)
    assert found["gap_low"] == pytest.approx(1.0, abs=1e-4)
    for name in OUTPUTS:
        assert found[f"width_{name}_us"] == pytest.approx(WIDTH * 1e6, abs=1e-3)
    assert found["window_rotations"] == ROTATIONS - 1


def test_post_reads_the_current_folder_without_signoff_dir(clean_run):
    assert figures(post(None, cwd=clean_run))["settle_rotations"] == 0


def test_post_without_a_window_prints_nothing(tmp_path):
    times, neurons = clean(rotations=12)
    write(tmp_path / "startup.data",
          waves(times, neurons, FIRST + ROTATIONS * PERIOD))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_post_with_swapped_supply_sign_fails(tmp_path):
    columns = clean_waves()
    columns["ivdd"] = -columns["ivdd"]
    result = post(write(tmp_path / "startup.data", columns).parent)
    assert result.returncode != 0
    assert "negative" in result.stderr


def failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    return result.stderr


def test_post_missing_file_fails(tmp_path):
    assert "cannot read" in failure(post(tmp_path))


def test_post_missing_column_fails(tmp_path):
    columns = clean_waves()
    names = [name for name in columns if name != "sense"]
    write(tmp_path / "startup.data", columns, names)
    assert "'sense'" in failure(post(tmp_path))


def test_post_garbled_file_fails(tmp_path):
    names = ["time", *OUTPUTS, "sense", "ivdd"]
    rows = ["0 0 0 0 0 0 0 0 1e-6", "1e-6 0 0 0 0 0 0 0 1e-6",
            "2e-6 0 0 0 * 0 0 0 1e-6"]
    (tmp_path / "startup.data").write_text("\n".join([" ".join(names), *rows]) + "\n")
    assert "not a number" in failure(post(tmp_path))
