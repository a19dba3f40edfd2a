# ==============================================================================
# test_until_settled.py    Early end of the ring runs on synthetic rings
# ==============================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amaxon.measure.pulses import single_pulse_window

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = Path("benches") / "ring" / "until_settled.spice"
STARTUP   = ROOT / "benches" / "startup" / "startup.spice"
POST      = ROOT / "benches" / "startup" / "post.py"

TD        = 25e-6             # s, stage delay
PERIOD    = 6 * TD
WIDTH     = 1.5 * TD
EDGE      = 0.3e-6            # s, rise and fall time
FIRST     = 40e-6             # s, first OUT1 edge
LAG       = 2e-6              # s, SENSE after OUT6
VDD       = 3.3
LEVEL     = VDD / 2
VINT      = 1.0               # V, integrator output
STEP      = 0.5e-6
MOST      = 42
WINDOW    = 10
AFTER     = 2
DRIFT     = 2e-3              # V, VINT move per rotation
CAP       = 60 * PERIOD       # s, past MOST rotations of the slowest ring here
OUTPUTS   = [f"out{number}" for number in range(1, 7)]
SETTINGS  = {"level": LEVEL, "step": STEP, "cap": CAP, "most": MOST,
             "window": WINDOW, "early": 1}


# ------------------------------------------------------------------------------
# Synthetic rings
# ------------------------------------------------------------------------------

def gaps(rotations=MOST + 2):
    """Gaps between consecutive edges of a regular ring."""
    return np.full(6 * rotations - 1, TD)


def gap_index(rotation, neuron):
    """Index of the gap that follows neuron's edge in rotation, from 1."""
    return 6 * (rotation - 1) + neuron - 1


def ring(between=None, neurons=None):
    """Edge times and neurons from the gaps between consecutive edges."""
    between = gaps() if between is None else between
    times = FIRST + np.concatenate(([0.0], np.cumsum(between)))
    if neurons is None:
        neurons = np.arange(times.size) % 6 + 1
    return times, np.asarray(neurons)


def sense_edges(times, neurons, lag=LAG):
    return times[neurons == 6] + lag


def still(times, neurons, move=0.0):
    """VINT at each SENSE edge, moving by move a rotation."""
    return VINT + move * np.arange(np.count_nonzero(neurons == 6))


def spikes(rises, end):
    """PWL text of spikes rising through LEVEL at rises.

    A spike lasts WIDTH, or half the time to the next one when that is less.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0:
        return f"0 0 {end:.9g} 0"
    widths = np.minimum(WIDTH, np.diff(rises, append=np.inf) / 2)
    points = ["0 0"]
    for rise, width in zip(rises, widths):
        points += [f"{rise - EDGE / 2:.9g} 0", f"{rise + EDGE / 2:.9g} {VDD}",
                   f"{rise + width - EDGE / 2:.9g} {VDD}",
                   f"{rise + width + EDGE / 2:.9g} 0"]
    return " ".join(points)


def standin(times, neurons, vint, lag=LAG, ports=None, name="ring", ground="0",
            leave_out=()):
    """A subcircuit whose sources play the ring's outputs, SENSE and VINT."""
    end = CAP + PERIOD
    if ports is None:
        ports = " ".join(output for output in OUTPUTS if output not in leave_out)
    lines = [f".subckt {name} {ports}"]
    for number, output in enumerate(OUTPUTS, start=1):
        if output not in leave_out:
            wave = spikes(times[neurons == number], end)
            lines.append(f"v{output} {output} {ground} pwl({wave})")
    sense = sense_edges(times, neurons, lag)
    if "sense" not in leave_out:
        lines.append(f"vsense sense {ground} pwl({spikes(sense, end)})")
    if "vint" not in leave_out:
        corners = " ".join(f"{edge:.9g} {value:.9g}" for edge, value in zip(sense, vint))
        lines.append(f"vvint vint {ground} pwl(0 {vint[0]:.9g} {corners})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def settle_deck(times, neurons, vint, settings=SETTINGS, **options):
    """A deck that runs the ending script on a stand-in ring."""
    ports = " ".join(output for output in OUTPUTS
                     if output not in options.get("leave_out", ()))
    lines = ["* synthetic ring", standin(times, neurons, vint, **options),
             f"xdut {ports} ring", ".control"]
    lines += [f"let {name} = {value}" for name, value in settings.items()]
    lines += [f"source {SCRIPT}", 'echo "rotations = $&rotations"',
              'echo "settled = $&settled"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, name="ring.spice"):
    """ngspice on one deck in folder, with the project root on its sourcepath
    as signoff sets it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / name).write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def printed(output):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE)}


def clean(code, output):
    assert code == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    return printed(output)


def ending(tmp_path, times, neurons, vint, settings=SETTINGS, **options):
    """(rotations, settled) of the ending script on a stand-in ring."""
    found = clean(*simulate(tmp_path, settle_deck(times, neurons, vint, settings,
                                                  **options)))
    return int(found["rotations"]), int(found["settled"])


def reference(times, neurons, vint, window=WINDOW, early=True, restart=0.0):
    """(rotations, settled) by the single-pulse definition in Python.

    Edges before restart are left out, as the script leaves out those before
    a burst.
    """
    sense = sense_edges(times, neurons)
    sense = sense[sense < CAP]
    size = 6 * window + 1
    settled = 0
    for rotation, edge in enumerate(sense, start=1):
        inside = (times < edge) & (times > restart)
        last, cells = times[inside][-size:], neurons[inside][-size:]
        if rotation <= window or last.size < size:
            continue
        found = single_pulse_window([last[cells == neuron] for neuron in range(1, 7)],
                                    edge, rotations=window)
        moves = np.diff(vint[rotation - window - 1:rotation])
        if found is not None and np.abs(moves).max() <= DRIFT:
            settled = rotation
            break
    finish = settled + AFTER if settled and early else MOST
    return min(finish, sense.size), settled


# ------------------------------------------------------------------------------
# Regular ring and VINT
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [LAG, -LAG])
def test_regular_ring_ends_two_rotations_after_its_window(tmp_path, lag):
    times, neurons = ring()
    vint = still(times, neurons)
    expected = (WINDOW + 1 + AFTER, WINDOW + 1)
    assert ending(tmp_path, times, neurons, vint, lag=lag) == expected
    assert reference(times, neurons, vint) == expected


def test_end_after_most_rotations_is_held_to_most(tmp_path):
    times, neurons = ring()
    settings = {**SETTINGS, "most": WINDOW + 2}
    assert ending(tmp_path, times, neurons, still(times, neurons), settings) == \
        (WINDOW + 2, WINDOW + 1)


def test_early_zero_runs_to_most_rotations(tmp_path):
    times, neurons = ring()
    settings = {**SETTINGS, "early": 0}
    assert ending(tmp_path, times, neurons, still(times, neurons), settings) == \
        (MOST, WINDOW + 1)


@pytest.mark.parametrize("move, expected", [
    (2.1e-3, (MOST, 0)),
    (-2.1e-3, (MOST, 0)),
    (1.9e-3, (WINDOW + 1 + AFTER, WINDOW + 1)),
    (-1.9e-3, (WINDOW + 1 + AFTER, WINDOW + 1)),
])
def test_vint_moving_each_rotation(tmp_path, move, expected):
    times, neurons = ring()
    vint = still(times, neurons, move)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


@pytest.mark.parametrize("rotation, move", [
    (1, 2.1e-3), (1, -2.1e-3), (6, 2.1e-3), (6, -2.1e-3),
])
def test_vint_step_holds_the_end_until_it_leaves_the_window(tmp_path, rotation, move):
    times, neurons = ring()
    vint = still(times, neurons, 0.5e-3)
    vint[rotation:] += move - 0.5e-3
    expected = (rotation + WINDOW + 1 + AFTER, rotation + WINDOW + 1)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


@pytest.mark.parametrize("rotation", [1, 6])
def test_vint_spike_with_no_net_move_holds_the_end(tmp_path, rotation):
    times, neurons = ring()
    vint = still(times, neurons)
    vint[rotation] += 2.1e-3
    expected = (rotation + WINDOW + 2 + AFTER, rotation + WINDOW + 2)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


@pytest.mark.parametrize("lone", [1, 3])
def test_single_edge_between_two_sense_edges_is_recorded(tmp_path, lone):
    # Sample 4 at tt in the clean-clone run of commit 05ec124: when only one
    # neuron fires between two SENSE edges, its edge must still be recorded.
    # Neuron 6 fires first here, once on its own or three times before the
    # ring takes up its order.
    neurons = np.concatenate((np.full(lone, 6), np.arange(6 * MOST) % 6 + 1))
    between = np.concatenate((np.full(lone, PERIOD), gaps(MOST)))
    times, neurons = ring(between, neurons)
    vint = still(times, neurons)
    found = ending(tmp_path, times, neurons, vint)
    assert found == reference(times, neurons, vint)
    assert found[1] > 0


# ------------------------------------------------------------------------------
# Stage gaps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("neuron", [6, 3])
@pytest.mark.parametrize("scale, expected", [
    (1.52, (MOST, 0)),
    (1.48, (WINDOW + 1 + AFTER, WINDOW + 1)),
    (0.48, (MOST, 0)),
    (0.52, (WINDOW + 1 + AFTER, WINDOW + 1)),
])
def test_stage_gap_against_the_median_delay(tmp_path, neuron, scale, expected):
    between = gaps()
    between[gap_index(1, neuron)::6] *= scale
    times, neurons = ring(between)
    vint = still(times, neurons)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


@pytest.mark.parametrize("rotation", [2, 5])
def test_one_long_gap_holds_the_end_until_it_leaves_the_window(tmp_path, rotation):
    between = gaps()
    between[gap_index(rotation, 2)] *= 1.7
    times, neurons = ring(between)
    vint = still(times, neurons)
    expected = (rotation + WINDOW + AFTER, rotation + WINDOW)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


def test_swapped_neurons_never_end_early(tmp_path):
    times, neurons = ring()
    neurons = neurons.copy()
    second = np.flatnonzero(neurons == 2)
    neurons[second], neurons[second + 1] = 3, 2
    vint = still(times, neurons)
    assert ending(tmp_path, times, neurons, vint) == (MOST, 0)
    assert reference(times, neurons, vint) == (MOST, 0)


# ------------------------------------------------------------------------------
# Rotation periods
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, expected", [
    (1.11, (MOST, 0)),
    (0.89, (MOST, 0)),
    (1.09, (WINDOW + 1 + AFTER, WINDOW + 1)),
    (0.91, (WINDOW + 1 + AFTER, WINDOW + 1)),
])
def test_every_fifth_rotation_off_the_median_period(tmp_path, scale, expected):
    between = gaps()
    for rotation in range(3, MOST + 2, 5):
        between[gap_index(rotation, 1):gap_index(rotation, 1) + 6] *= scale
    times, neurons = ring(between)
    vint = still(times, neurons)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


@pytest.mark.parametrize("rotation", [2, 9])
def test_one_long_rotation_holds_the_end_until_it_leaves_the_window(tmp_path, rotation):
    between = gaps()
    between[gap_index(rotation, 1):gap_index(rotation, 1) + 6] *= 1.11
    times, neurons = ring(between)
    vint = still(times, neurons)
    expected = (rotation + WINDOW + AFTER, rotation + WINDOW)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


# ------------------------------------------------------------------------------
# Bursts and dead rings
# ------------------------------------------------------------------------------

def burst(rotation, count):
    """A regular ring in which neuron 3 fires count times more in rotation."""
    times, neurons = ring()
    start = times[gap_index(rotation, 3)]
    extra = start + (np.arange(count) + 1) * TD / (count + 1)
    times = np.concatenate((times, extra))
    neurons = np.concatenate((neurons, np.full(count, 3)))
    order = np.argsort(times, kind="stable")
    return times[order], neurons[order], start


def test_three_firings_in_a_rotation_hold_the_end(tmp_path):
    times, neurons, _ = burst(8, 2)
    vint = still(times, neurons)
    expected = (8 + WINDOW + AFTER, 8 + WINDOW)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint) == expected


def test_burst_restarts_the_record(tmp_path):
    times, neurons, start = burst(8, 7)
    vint = still(times, neurons)
    sense = sense_edges(times, neurons)
    restart = sense[sense > start][0]
    expected = (8 + WINDOW + 1 + AFTER, 8 + WINDOW + 1)
    assert ending(tmp_path, times, neurons, vint) == expected
    assert reference(times, neurons, vint, restart=restart) == expected


def test_ring_that_dies_runs_to_the_cap(tmp_path):
    times, neurons = ring(gaps(5))
    vint = still(times, neurons)
    assert ending(tmp_path, times, neurons, vint) == (5, 0)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def failed(code, output, *words):
    assert code != 0
    errors = [line for line in output.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    assert errors
    for word in words:
        assert any(word in line for line in errors), errors
    assert not re.search(r"^settled = \d", output, re.MULTILINE)


@pytest.mark.parametrize("node", ["vint", "sense", "out3"])
def test_missing_node_fails(tmp_path, node):
    times, neurons = ring()
    deck = settle_deck(times, neurons, still(times, neurons), leave_out=(node,))
    failed(*simulate(tmp_path, deck), node)


@pytest.mark.parametrize("name, value", [
    ("most", None), ("window", None), ("early", None), ("level", None),
    ("window", 2.5), ("window", 0), ("most", WINDOW), ("most", 41.5),
    ("early", 2), ("cap", STEP / 2), ("step", -STEP), ("level", 0),
    ("window", "vector(3) + 10"),
])
def test_garbled_setting_fails(tmp_path, name, value):
    times, neurons = ring()
    settings = {key: item for key, item in {**SETTINGS, name: value}.items()
                if item is not None}
    failed(*simulate(tmp_path, settle_deck(times, neurons, still(times, neurons),
                                           settings)), "until_settled")


def test_missing_script_fails(tmp_path):
    times, neurons = ring()
    deck = settle_deck(times, neurons, still(times, neurons))
    deck = deck.replace(str(SCRIPT), "benches/ring/absent.spice")
    code, output = simulate(tmp_path, deck)
    assert code != 0
    assert re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    assert not re.search(r"^rotations = \d", output, re.MULTILINE)


# ------------------------------------------------------------------------------
# Startup deck on a stand-in ring
# ------------------------------------------------------------------------------

def startup(folder, times, neurons, vint, early=1, **options):
    """Figures of the startup deck and of its post script on a stand-in ring."""
    text = STARTUP.read_text()
    assert len(re.findall(r"^let early\s*=\s*1$", text, re.MULTILINE)) == 1
    text = re.sub(r"^let early(\s*)=\s*1$", rf"let early\g<1>= {early}", text,
                  flags=re.MULTILINE)
    cell = standin(times, neurons, vint, name="pulse_ring", ground="vss",
                   ports="vdd vss ibias kick out1 out2 out3 out4 out5 out6", **options)
    cell = cell.replace(".ends", "ribias ibias vss 1meg\nxbias vss bias\n.ends")
    # A stand-in bias network holds VREP, which the deck probes
    cell = ".subckt bias vss\nvvrep vrep vss 0.93\n.ends\n" + cell
    text = text.replace("\n.control\n", f"\n{cell}\n.control\n", 1)
    code, output = simulate(folder, text, "startup.spice")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    return code, output, post


def test_startup_deck_ends_early_and_post_finds_the_window(tmp_path):
    times, neurons = ring()
    code, output, post = startup(tmp_path, times, neurons, still(times, neurons))
    deck = clean(code, output)
    assert deck["rotations"] == WINDOW + 1 + AFTER
    assert deck["timepoints"] > 0
    assert deck["rate_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-4)
    assert post.returncode == 0, post.stderr
    figures = printed(post.stdout)
    assert "rotations" not in figures
    assert figures["settle_rotations"] == 0
    assert figures["window_rotations"] >= WINDOW


def test_startup_deck_with_early_zero_prints_the_same_figures(tmp_path):
    times, neurons = ring()
    vint = still(times, neurons)
    early = startup(tmp_path / "early", times, neurons, vint)
    full = startup(tmp_path / "full", times, neurons, vint, early=0)
    assert clean(*early[:2])["rotations"] == WINDOW + 1 + AFTER
    assert clean(*full[:2])["rotations"] == MOST
    assert clean(*full[:2])["rate_khz"] == pytest.approx(clean(*early[:2])["rate_khz"],
                                                         rel=1e-4)
    short, long = printed(early[2].stdout), printed(full[2].stdout)
    assert set(short) == set(long)
    for name in short:
        if name not in ("window_rotations", "fft_rate_khz", "supply_ua"):
            assert short[name] == long[name], name
    assert short["fft_rate_khz"] == pytest.approx(long["fft_rate_khz"], rel=2e-3)
    assert short["supply_ua"] == pytest.approx(long["supply_ua"], rel=1e-3)


@pytest.mark.parametrize("rotations, move", [(5, 0.0), (20, 3e-3)])
def test_startup_deck_on_a_dying_ring_prints_no_figure(tmp_path, rotations, move):
    times, neurons = ring(gaps(rotations))
    code, output, post = startup(tmp_path, times, neurons, still(times, neurons, move))
    deck = clean(code, output)
    assert deck["rotations"] == rotations
    assert "rate_khz" not in deck
    assert post.returncode == 0, post.stderr
    assert post.stdout == ""


def test_startup_deck_without_vint_fails(tmp_path):
    times, neurons = ring()
    code, output, post = startup(tmp_path, times, neurons, still(times, neurons),
                                 leave_out=("vint",))
    failed(code, output, "vint")
    assert post.returncode != 0
    assert post.stdout == ""


# ------------------------------------------------------------------------------
# Transfer bench ring run on a stand-in ring
# ------------------------------------------------------------------------------

VB        = 0.60              # V, stand-in rest level
VB1       = 0.65              # V, stand-in seed rest level


@pytest.fixture()
def transfer(tmp_path, monkeypatch):
    """The transfer bench module, working in tmp_path on an empty header."""
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    path = ROOT / "benches" / "transfer" / "run.py"
    spec = importlib.util.spec_from_file_location("transfer_run", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "header.spice").write_text("* no models\n")
    bench.HEADER, bench.WORK, bench.VDD = str(tmp_path / "header.spice"), tmp_path, VDD
    return bench


def ring_netlist(folder, times, neurons, vint):
    cell = standin(times, neurons, vint, name="pulse_ring", ground="vss",
                   ports="vdd vss ibias kick out1 out2 out3 out4 out5 out6")
    cell = cell.replace(".ends", f"ribias ibias vss 1meg\nvvb vb vss {VB}\n"
                                 f"vvb1 vb1 vss {VB1}\n.ends")
    path = folder / "ring_cell.spice"
    path.write_text(f"* stand-in ring\n{cell}")
    return path


def test_transfer_ring_run_ends_after_two_settling_windows(transfer, tmp_path, capsys):
    times, neurons = ring()
    found = transfer.ring_steady(ring_netlist(tmp_path, times, neurons,
                                              still(times, neurons)))
    window = 2 * transfer.WINDOW_COUNT
    assert capsys.readouterr().out == f"ring_rotations = {window + 1 + AFTER}\n"
    assert found["vb"] == pytest.approx((VB, 0.0), abs=1e-9)
    assert found["vb1"] == pytest.approx((VB1, 0.0), abs=1e-9)
    assert found["vint"] == pytest.approx((VINT, 0.0), abs=1e-9)
    assert found["wander"] == pytest.approx(0.0, abs=1e-9)


def test_transfer_ring_run_of_a_dying_ring_gives_nothing(transfer, tmp_path, capsys):
    times, neurons = ring(gaps(5))
    assert transfer.ring_steady(ring_netlist(tmp_path, times, neurons,
                                             still(times, neurons))) is None
    assert capsys.readouterr().out == "ring_rotations = 5\n"


def test_transfer_ring_run_without_the_script_fails(transfer, tmp_path):
    transfer.RING_RUN = tmp_path / "absent.spice"
    times, neurons = ring()
    with pytest.raises(transfer.BenchError):
        transfer.ring_steady(ring_netlist(tmp_path, times, neurons,
                                          still(times, neurons)))
