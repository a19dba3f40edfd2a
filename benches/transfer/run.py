# ==============================================================================
# run.py    Transfer and timing testbench of the neuron
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from amaxon.measure import MeasureError                                  # noqa: E402
from amaxon.measure.bias import (least_headroom, settled_window,        # noqa: E402
                                 value_at_fall)
from amaxon.measure.pulses import rising_edges, single_pulse_window     # noqa: E402
from amaxon.measure.transfer import (bisection_steps, find_regions,     # noqa: E402
                                     ramp_slope, ratio, read_sweep,
                                     rising_crossing, self_firing_point,
                                     shortest_firing_delay)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

IBIAS_UNIT   = 5e-9        # A, unit current of NB and PB
THRESHOLD_DV = 0.25        # V, rest below the firing point at B
MIM_AREA_CAP = 2e-15       # F/um2, kit nominal
MIM_GROWTH   = 0.15        # um, kit nominal edge growth
COARSE_STEP  = 1e-3
FINE_STEP    = 1e-4
FINE_MARGIN  = 0.03
AC_POINT     = 0.5         # share of the gain region below the test point
FIRST_PACKET = 40e-6       # s, IN width of the first spike
START        = 20e-6       # s, IN rising edge
TIME_STEP    = 0.05e-6
READY_STEP   = 0.02        # td, resolution of the readiness search
READY_LIMIT  = 6.0         # td, upper end of the readiness search
RAMP_SETTLE  = 3e-6        # s, after the spike end
RAMP_DEPTH   = 0.12        # V, below VB where the ramp window closes
SCHEMATIC    = Path("build/xschem/neuron.spice").resolve()

IBIAS        = 100e-9      # A, into the bias network's IBIAS pin
RAMP_HOLD    = 2e-3        # s, VINT held at each end of its ramp
RAMP_TIME    = 40e-3       # s, VINT ramp from 0 V to RAMP_TOP and back
RAMP_TOP     = 1.0         # V, VINT that steers the whole tail
RAMP_STEP    = 20e-6
SWEEP_STEP   = 10e-3       # V, VINT grid of the curve
RING_COUNT   = 30          # most rotations of SENSE in the steady-state run
RING_STOP    = 10e-3       # s, longest steady-state run
RING_STEP    = 0.5e-6
RING_RUN     = Path(__file__).resolve().parents[1] / "ring" / "until_settled.spice"
STARTUP      = Path(__file__).resolve().parents[1] / "startup" / "startup.spice"
RAMP_UP      = 100e-6      # s, supply ramp of the ring
WINDOW_COUNT = 7           # periods in each settling window
SETTLE_LIMIT = 10e-3       # V, move of a mean between two windows
TRIAL_COUNT  = 5           # rotations of a VSINGLE trial
TRIAL_PASS   = 4           # whole rotations that a trial must carry
TRIAL_STEPS  = 4           # bisection steps of VSINGLE
KICK_WIDTH   = 2.0         # td, KICK that launches a trial spike

# Devices of the folded steering path and the nodes across each
FOLDED = {
    "P1":   ("pf", "s1"),   "P2":  ("vdd", "s2"),  "TT": ("tail", "0"),
    "PF":   ("vdd", "pf"),  "PFO": ("vdd", "nfc"),
    "PFOC": ("nfc", "nf"),  "NF":  ("nf", "0"),
    "NS":   ("vb", "0"),    "NSD": ("vb1", "0"),
}

WORK    = Path(os.environ.get("SIGNOFF_DIR", "build/transfer"))
HEADER  = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD     = float(os.environ.get("SIGNOFF_VDD", "3.3"))


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# KLU is left off: with it the DC sweep of the extracted cell converged to a
# false spike at 22 of 2001 points at tt.
def preamble(netlist, vb):
    return f"""* transfer testbench
.include {HEADER}
.include {netlist}
vdd  vdd 0 {VDD}
vdut vdut 0 {VDD}
ipb  pb 0 {IBIAS_UNIT}
xpb  pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 nf=1
inb  vdd nb {IBIAS_UNIT}
xnb  nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1
vvb  vb 0 {vb}
cout out 0 100f
xdut in kick out sense vb nb pb vdut 0 neuron
"""


def simulate(name, text):
    deck = WORK / f"{name}.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK,
                            capture_output=True, text=True)
    (WORK / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}")


def sweep(netlist, name, start, stop, step):
    """(vmem, spike node, pulse node) of a DC sweep of the membrane."""
    simulate(name, preamble(netlist, 0.4) + f"""vin in 0 0
vkick kick 0 0
vmem xdut.mem 0 0
.control
dc vmem {start} {stop} {step}
wrdata {name}_spk.txt v(xdut.spk)
wrdata {name}_pulse.txt v(xdut.pulse)
.endc
.end
""")
    vmem, spike = read_sweep(WORK / f"{name}_spk.txt")
    _, pulse = read_sweep(WORK / f"{name}_pulse.txt")
    return vmem, spike, pulse


def ac_gain(netlist, vmem):
    simulate("ac", preamble(netlist, 0.4) + f"""vin in 0 0
vkick kick 0 0
vmem xdut.mem 0 dc {vmem} ac 1
.control
ac lin 1 1 1
let gain = mag(v(xdut.spk))
print gain
.endc
.end
""")
    text = (WORK / "ac.out").read_text()
    match = re.search(r"^gain\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError("no .ac gain in the output")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def rising(time, wave, level):
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    return time[index + 1]


def falling(time, wave, level):
    above = wave >= level
    index = np.where(above[:-1] & ~above[1:])[0]
    return time[index + 1]


def transient(netlist, name, vb, in_width, stop, kick_start=None, kick_width=0.0):
    """Time, OUT, membrane and the DUT's supply current."""
    kick = "vkick kick 0 0"
    if kick_start is not None:
        kick = f"vkick kick 0 pulse(0 {VDD} {kick_start} 10n 10n {kick_width} 1)"
    simulate(name, preamble(netlist, vb) + f"""vin in 0 pulse(0 {VDD} {START} 10n 10n {in_width} 1)
{kick}
.ic v(xdut.mem)={vb}
.control
tran {TIME_STEP} {stop}
wrdata {name}_out.txt v(out)
wrdata {name}_mem.txt v(xdut.mem)
wrdata {name}_idd.txt i(vdut)
.endc
.end
""")
    time, out = read_sweep(WORK / f"{name}_out.txt")
    _, membrane = read_sweep(WORK / f"{name}_mem.txt")
    _, current = read_sweep(WORK / f"{name}_idd.txt")
    return time, out, membrane, -current


def one_spike(time, out):
    """(start, end) of the only spike on OUT, or None."""
    ups, downs = rising(time, out, VDD / 2), falling(time, out, VDD / 2)
    if len(ups) != 1 or len(downs) != 1 or downs[0] < ups[0]:
        return None
    return ups[0], downs[0]


# ------------------------------------------------------------------------------
# Feedback bound from the MIM sizes
# ------------------------------------------------------------------------------

def mim_caps(netlist=None):
    caps = {}
    for line in Path(netlist or NETLIST).read_text().splitlines():
        if "cap_mim_m3_1" not in line:
            continue
        fields = line.split()
        nodes = frozenset(node.lower() for node in fields[1:3])
        sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line.lower()))
        width, length = float(sizes["w"]), float(sizes["l"])
        count = float(sizes.get("m", 1))
        caps[nodes] = caps.get(nodes, 0.0) + \
            count * MIM_AREA_CAP * (width + MIM_GROWTH) * (length + MIM_GROWTH)
    membrane = caps.get(frozenset({"mem", "vss"}))
    feedback = caps.get(frozenset({"mem", "pulse"}))
    if membrane is None or feedback is None:
        raise BenchError("membrane or feedback capacitor missing from the netlist")
    return membrane, feedback


# ------------------------------------------------------------------------------
# Timing of one netlist
# ------------------------------------------------------------------------------

def firing_point(netlist, name):
    """Membrane voltage at which the pulse node rises through VDD/2."""
    vmem, _, pulse = sweep(netlist, name, 0.0, 2.0, COARSE_STEP)
    return rising_crossing(vmem, pulse, VDD / 2)


def timing(netlist, tag, fire=None):
    """td, tw, tready, recovery ramp and supply current at B.

    fire is the firing point when a sweep of netlist has found it already.
    Returns None when a spike that the search needs is missing.
    """
    if fire is None:
        fire = firing_point(netlist, f"fire_{tag}")
    vb = fire - THRESHOLD_DV
    figures = {"fire_v": fire, "bias_b_v": vb}

    # A long packet, then one as wide as the spike, as in the ring
    time, out, _, _ = transient(netlist, f"first_{tag}", vb, FIRST_PACKET, 300e-6)
    spike = one_spike(time, out)
    if spike is None:
        return None
    width = spike[1] - spike[0]
    delay = spike[0] - START
    stop = START + delay + 8 * delay
    time, out, membrane, current = transient(netlist, f"spike_{tag}", vb, width, stop)
    spike = one_spike(time, out)
    if spike is None:
        return None
    start, end = spike
    delay, width = start - START, end - start
    figures.update(td=delay, tw=width)

    # Recovery ramp from the Cfb step back towards VB
    after = time > end + RAMP_SETTLE
    shallow = np.flatnonzero(after & (membrane >= vb - RAMP_DEPTH))
    if shallow.size:
        figures["ramp"] = ramp_slope(time, membrane, end + RAMP_SETTLE,
                                     time[shallow[0]])

    # Supply current of one firing per 6 td
    window = (time >= start) & (time <= start + 6 * delay)
    figures["supply"] = float(np.trapezoid(current[window], time[window])
                              / (time[window][-1] - time[window][0]))

    # Readiness: shortest kick delay after the spike start that fires again
    def fires(kick_delay):
        stop = start + kick_delay + width + 3 * delay
        kick_time, kick_out, _, _ = transient(netlist, f"kick_{tag}", vb, width, stop,
                                              start + kick_delay, width)
        return len(rising(kick_time, kick_out, VDD / 2)) >= 2

    high = READY_LIMIT * delay
    try:
        steps = bisection_steps(high - width, READY_STEP * delay)
        figures["tready"] = shortest_firing_delay(fires, width, high, steps)
    except MeasureError as error:
        print(f"readiness of the {tag} netlist not found: {error}", file=sys.stderr)
    return figures


# ------------------------------------------------------------------------------
# Bias network
# ------------------------------------------------------------------------------

PORTS = ("vdd", "0", "vb", "vb1")


def node(name):
    return name if name in PORTS else f"xbias.{name}"


def bias_preamble(netlist):
    return f"""* bias testbench
.include {HEADER}
.include {netlist}
vdd   vdd 0 {VDD}
ibias vdd ibias {IBIAS}
xbias ibias sense vb vb1 nb pb vint vdd 0 ring_bias
"""


def bias_sweep(netlist):
    """VINT-to-VB curve: columns of every node that the figures need.

    VINT is forced and ramped up and back down slowly, and the two branches
    are averaged, which cancels the lag of the VB and VB1 poles to first
    order. A DC sweep of the extracted cell jumped to points far outside
    the rails at tt and ss_cold with the simulator settings of the run.
    """
    nodes = ["vb", "vb1", "nb", "pb", "xbias.vrep"]
    nodes += sorted({node(name) for pair in FOLDED.values() for name in pair}
                    - {"0", "vdd"} - set(nodes))
    vectors = " ".join(f"v({name})" for name in nodes)
    hold, ramp = RAMP_HOLD, RAMP_TIME
    top = hold + ramp
    simulate("bias_sweep", bias_preamble(netlist) + f"""vsense sense 0 0
vint vint 0 pwl(0 0 {hold} 0 {top} {RAMP_TOP} {top + hold} {RAMP_TOP} {top + hold + ramp} 0)
.control
tran {RAMP_STEP} {top + hold + ramp}
wrdata bias_sweep.txt {vectors} v(vint) i(vdd)
.endc
.end
""")
    data = np.loadtxt(WORK / "bias_sweep.txt", ndmin=2)
    time = data[:, 0]
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(nodes)}
    vint = data[:, 2 * len(nodes) + 1]
    supply = -data[:, 2 * len(nodes) + 3]
    if not all(np.isfinite(wave).all() for wave in waves.values()) or \
            min(wave.min() for wave in waves.values()) < -0.3 or \
            max(wave.max() for wave in waves.values()) > VDD + 0.3:
        raise BenchError("VINT ramp left the rails")

    # Up and down branches on one VINT grid
    grid = np.arange(0.0, RAMP_TOP + SWEEP_STEP / 2, SWEEP_STEP)
    up = (time >= hold) & (time <= top)
    down = (time >= top + hold) & (time <= top + hold + ramp)
    columns = {"vint": grid}
    for name, wave in waves.items():
        rising = np.interp(grid, vint[up], wave[up])
        falling = np.interp(grid, vint[down][::-1], wave[down][::-1])
        columns[name] = (rising + falling) / 2
    columns["supply"] = np.full(grid.shape, np.interp(hold, time, supply))
    return columns


def held_preamble(netlist, rails):
    """Neuron alone, with NB and PB held at the bias network's levels."""
    return f"""* neuron on the bias network's NB and PB
.include {HEADER}
.include {netlist}
vdd vdd 0 {VDD}
vnb nb 0 {rails['nb']}
vpb pb 0 {rails['pb']}
vin in 0 0
vkick kick 0 0
"""


def bias_fire(netlist, rails):
    """Neuron firing point with its NB and PB from the bias network."""
    simulate("bias_fire", held_preamble(netlist, rails) + f"""xdut in kick out sense_dut vb nb pb vdd 0 neuron
vvb vb 0 0.4
vmem xdut.mem 0 0
.control
dc vmem 0 2 {COARSE_STEP}
wrdata bias_fire.txt v(xdut.pulse)
.endc
.end
""")
    vmem, pulse = read_sweep(WORK / "bias_fire.txt")
    return rising_crossing(vmem, pulse, VDD / 2)


def bias_gain(netlist, rails, vmem):
    """(.ac magnitude from the membrane to the spike node, VB pin current)."""
    simulate("bias_gain", held_preamble(netlist, rails) + f"""vrest rest 0 {vmem}
xdut in kick out sense_dut rest nb pb vdd 0 neuron
vmem xdut.mem 0 dc {vmem} ac 1
.control
op
let load = i(vrest)
print load
ac lin 1 1 1
let gain = mag(v(xdut.spk))
print gain
.endc
.end
""")
    text = (WORK / "bias_gain.out").read_text()
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
             for name in ("gain", "load")}
    if not all(found.values()):
        raise BenchError("no .ac gain or VB load in the bias output")
    return float(found["gain"].group(1)), float(found["load"].group(1))


def startup_options():
    """The startup testbench's solver line, which the ring run shares."""
    found = re.findall(r"^\.option\b.*$", STARTUP.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{STARTUP} has no single .option line")
    return found[0]


def ring_steady(netlist):
    """Settled (mean, peak to peak) of VB, VB1 and VINT in the ring's own
    single-pulse steady state, after a supply ramp, or None without one."""
    outputs = " ".join(f"out{number}" for number in range(1, 7))
    loads = "\n".join(f"cout{number} out{number} 0 100f" for number in range(1, 7))

    # The run's own window spans the two settling windows of VB
    simulate("ring", f"""* ring to steady state
.include {HEADER}
.include {netlist}
vdd vdd 0 pwl(0 0 {RAMP_UP} {VDD})
ibias vdd ibias pwl(0 0 {RAMP_UP} {IBIAS})
vkick kick 0 0
xdut vdd 0 ibias kick {outputs} pulse_ring
{loads}
{startup_options()}
.control
set wr_singlescale
let level  = {VDD / 2}
let step   = {RING_STEP}
let cap    = {RING_STOP}
let most   = {RING_COUNT}
let window = {2 * WINDOW_COUNT}
let early  = 1
source {RING_RUN}
echo "rotations = $&rotations"
wrdata ring.txt {" ".join(f"v(out{number})" for number in range(1, 7))} v(xdut.vb) v(xdut.vb1) v(xdut.vint)
.endc
.end
""")
    printed = re.search(r"^rotations\s*=\s*(\d+)\s*$", (WORK / "ring.out").read_text(),
                        re.MULTILINE)
    if printed is None:
        raise BenchError("the ring run printed no rotations")
    print(f"ring_rotations = {printed.group(1)}")

    data = np.loadtxt(WORK / "ring.txt", ndmin=2)
    time = data[:, 0]
    edges = [rising_edges(time, data[:, number], VDD / 2) for number in range(1, 7)]
    window = single_pulse_window(edges, time[-1])
    if window is None:
        return None
    inside = time >= window.start
    found = {name: settled_window(time[inside], data[inside, column],
                                  window.period, WINDOW_COUNT, SETTLE_LIMIT)
             for name, column in (("vb", 7), ("vb1", 8), ("vint", 9))}

    # Spread of VB's mean from one rotation to the next
    means = [data[(time > stop - window.period) & (time <= stop), 7].mean()
             for stop in time[-1] - window.period * np.arange(2 * WINDOW_COUNT)]
    found["wander"] = max(means) - min(means)
    return found


def carries_one_spike(netlist, rails, vb, td):
    """True when six neurons resting at vb carry one kicked spike around."""
    stop = START + TRIAL_COUNT * 6 * td
    lines = []
    for number in range(1, 7):
        before = 6 if number == 1 else number - 1
        kick = "kick" if number == 1 else "0"
        lines.append(f"x{number} sense{before} {kick} out{number} sense{number} "
                     f"vb nb pb vdd 0 neuron")
    simulate("single", held_preamble(netlist, rails).replace("vkick kick 0 0\n", "")
             + f"""vvb vb 0 {vb}
vkick kick 0 pulse(0 {VDD} {START} 10n 10n {KICK_WIDTH * td} 1)
""" + "\n".join(lines) + f"""
.control
tran {TIME_STEP * 10} {stop}
wrdata single.txt {" ".join(f"v(out{number})" for number in range(1, 7))}
.endc
.end
""")
    data = np.loadtxt(WORK / "single.txt", ndmin=2)
    time = data[:, 0]
    edges = [rising_edges(time, data[:, 2 * number - 1], VDD / 2)
             for number in range(1, 7)]
    if any(edge < START for found in edges for edge in found):
        return False
    # Every edge in ring order from neuron 1, and the last rotations even;
    # the first rotation runs faster, because the neurons start at rest
    order = [neuron for _, neuron in
             sorted((edge, neuron) for neuron, found in enumerate(edges, start=1)
                    for edge in found)]
    if order != [index % 6 + 1 for index in range(len(order))]:
        return False
    return single_pulse_window(edges, time[-1], rotations=TRIAL_PASS) is not None


def single_spike_level(netlist, rails, low, high, td):
    """Highest VB between low (carries) and high (does not) that carries one
    spike, by bisection, or None when low does not carry one."""
    if not carries_one_spike(netlist, rails, low, td):
        return None
    for _ in range(TRIAL_STEPS):
        middle = (low + high) / 2
        if carries_one_spike(netlist, rails, middle, td):
            low = middle
        else:
            high = middle
    return low


def headroom(sweep, index):
    voltages = {}
    for device, (high, low) in FOLDED.items():
        top = VDD if high == "vdd" else sweep[node(high)][index]
        bottom = 0.0 if low == "0" else sweep[node(low)][index]
        voltages[device] = top - bottom
    return least_headroom(voltages)


def bias_figures(netlist, neuron, self_firing):
    """Rest levels A and B, seed offsets, tracking, ripple and the gains."""
    sweep = bias_sweep(netlist)
    rails = {"nb": sweep["nb"][0], "pb": sweep["pb"][0]}
    fire = bias_fire(netlist, rails)
    vrep = sweep["xbias.vrep"]
    vb, vb1, vint = sweep["vb"], sweep["vb1"], sweep["vint"]

    # A: SENSE low
    vb_a, vb1_a = vb[0], vb1[0]
    print(f"fire_bias_v = {fire:.4f}")
    print(f"vrep_a_v = {vrep[0]:.4f}")
    print(f"replica_offset_mv = {(vrep[0] - fire) * 1e3:.2f}")
    print(f"replica_error_mv = {abs(vrep[0] - fire) * 1e3:.2f}")
    print(f"vb_a_v = {vb_a:.4f}")
    print(f"da_mv = {(vb1_a - vb_a) * 1e3:.2f}")
    print(f"bias_supply_a_na = {sweep['supply'][0] * 1e9:.1f}")
    gain, _ = bias_gain(netlist, rails, vb_a)
    print(f"gain_a = {gain:.4g}")

    # Full steering, against one packet's reach
    vb_floor = vb[-1]
    print(f"vb_floor_v = {vb_floor:.4f}")
    print(f"floor_depth_mv = {(fire - vb_floor) * 1e3:.1f}")
    reach = THRESHOLD_DV * neuron["tw"] / neuron["td"]
    print(f"packet_reach_mv = {reach * 1e3:.1f}")

    # B: the ring's own single-pulse steady state
    try:
        train = ring_steady(netlist)
    except MeasureError as error:
        print(f"bias at B not found: {error}", file=sys.stderr)
        return
    if train is None:
        print("the ring reached no single-pulse window: no figures at B",
              file=sys.stderr)
        return
    vb_b, ripple = train["vb"]
    print(f"vb_wander_mv = {train['wander'] * 1e3:.2f}")
    vb1_b, _ = train["vb1"]
    vint_b, vint_ripple = train["vint"]
    print(f"vint_b_v = {vint_b:.4f}")
    print(f"vint_ripple_mv = {vint_ripple * 1e3:.1f}")
    print(f"vb_b_v = {vb_b:.4f}")
    print(f"depth_b_mv = {(fire - vb_b) * 1e3:.1f}")
    print(f"vb_drop_mv = {(vb_a - vb_b) * 1e3:.1f}")
    nearest = int(np.argmin(np.abs(vint - vint_b)))
    print(f"replica_error_b_mv = {abs(vrep[nearest] - fire) * 1e3:.2f}")
    print(f"vb_ripple_mv = {ripple * 1e3:.2f}")
    print(f"db_mv = {(vb1_b - vb_b) * 1e3:.2f}")
    print(f"db_ratio = {(vb1_b - vb_b) / (fire - vb_b):.4f}")
    gain, load = bias_gain(netlist, rails, vb_b)
    print(f"gain_b = {gain:.4g}")
    print(f"vb_load_pa = {abs(load) * 1e12:.3f}")

    # Seed release level against the highest rest at which six neurons
    # carry one kicked spike
    try:
        vseed = value_at_fall(vint, vb1, self_firing, vb)
        print(f"vseed_v = {vseed:.4f}")
        vsingle = single_spike_level(netlist, rails, vb_b, fire, neuron["td"])
        if vsingle is None:
            print("six neurons at VB of B carry no spike: no VSINGLE",
                  file=sys.stderr)
        else:
            print(f"vsingle_v = {vsingle:.4f}")
            print(f"seed_window_mv = {(vsingle - vseed) * 1e3:.1f}")
    except MeasureError as error:
        print(f"seed release level not found: {error}", file=sys.stderr)
    least = min(headroom(sweep, nearest), headroom(sweep, len(vint) - 1),
                key=lambda item: item[1])
    print(f"folded_headroom_v = {least[1]:.4f}")
    print(f"least headroom of the folded path on {least[0]}", file=sys.stderr)

    # One packet at the lowest rest level
    time, out, _, _ = transient(NETLIST, "floor", vb_floor, neuron["tw"],
                                START + 8 * neuron["td"])
    spike = one_spike(time, out)
    if spike is None:
        print("one packet does not fire the neuron at the lowest VB",
              file=sys.stderr)
        return
    print(f"floor_delay_td = {(spike[0] - START) / neuron['td']:.3f}")


def report(figures, suffix=""):
    td = figures["td"]
    print(f"fire{suffix}_v = {figures['fire_v']:.4f}")
    print(f"bias_b{suffix}_v = {figures['bias_b_v']:.4f}")
    print(f"td{suffix}_us = {td * 1e6:.3f}")
    print(f"tw{suffix}_us = {figures['tw'] * 1e6:.3f}")
    print(f"tw{suffix}_td = {figures['tw'] / td:.3f}")
    if "tready" in figures:
        print(f"tready{suffix}_us = {figures['tready'] * 1e6:.3f}")
        print(f"tready{suffix}_td = {figures['tready'] / td:.3f}")
    if "ramp" in figures:
        print(f"ramp{suffix}_v_per_ms = {figures['ramp'] * 1e-3:.4f}")
    print(f"supply{suffix}_na = {figures['supply'] * 1e9:.2f}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if not HEADER or not NETLIST:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not SCHEMATIC.is_file():
        raise BenchError(f"schematic netlist {SCHEMATIC} is missing (make netlists)")
    WORK.mkdir(parents=True, exist_ok=True)

    # Regions of the extracted cell
    vin_coarse, spike, pulse = sweep(NETLIST, "coarse", 0.0, 2.0, COARSE_STEP)
    coarse = find_regions(vin_coarse, spike)
    low, high = coarse.gain
    vin, spike, _ = sweep(NETLIST, "fine", low - FINE_MARGIN, high + FINE_MARGIN, FINE_STEP)
    regions = find_regions(vin, spike)
    low, high = regions.gain
    membrane, feedback = mim_caps()
    bound = 1.0 + membrane / feedback

    print(f"gain_region_mv = {regions.gain_width_mv:.2f}")
    print(f"gain_region_low_v = {low:.4f}")
    print(f"gain_region_high_v = {high:.4f}")
    print(f"gain_peak = {regions.peak_slope:.2f}")
    print(f"self_firing_bound = {bound:.3f}")
    self_firing = None
    try:
        self_firing = self_firing_point(regions, bound)
        print(f"self_firing_v = {self_firing:.4f}")
    except MeasureError as error:
        print(f"self-firing point not found: {error}", file=sys.stderr)

    # One sweep point against .ac
    point = low + AC_POINT * (high - low)
    ac = ac_gain(NETLIST, point)
    print(f"ac_check_v = {point:.4f}")
    print(f"ac_check_gain = {ac:.4f}")
    print(f"ac_check_ratio = {regions.gain_at(point) / ac:.4f}")

    # Timing, extracted and schematic
    extracted = timing(NETLIST, "extracted", rising_crossing(vin_coarse, pulse, VDD / 2))
    if extracted is None:
        print("no spike on the extracted cell", file=sys.stderr)
        return
    report(extracted)

    # Rest levels from the extracted bias network
    if re.search(r"^\.subckt\s+ring_bias\b", Path(NETLIST).read_text(),
                 re.IGNORECASE | re.MULTILINE):
        try:
            bias_figures(NETLIST, extracted, self_firing)
        except BenchError as error:
            print(f"no figures at A and B: {error}", file=sys.stderr)
    else:
        print(f"{NETLIST} holds no ring_bias: no figures at A and B",
              file=sys.stderr)

    schematic = timing(SCHEMATIC, "schematic")
    if schematic is None:
        print("no spike on the schematic", file=sys.stderr)
        return
    report(schematic, "_sch")

    print(f"td_ratio = {ratio(extracted['td'], schematic['td']):.4f}")
    print(f"tw_ratio = {ratio(extracted['tw'], schematic['tw']):.4f}")
    if "tready" in extracted and "tready" in schematic:
        print(f"tready_ratio = {ratio(extracted['tready'], schematic['tready']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
