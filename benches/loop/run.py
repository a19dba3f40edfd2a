# ==============================================================================
# run.py    Replica and dc-level loop margins of the ring
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from amaxon.measure import MeasureError                                  # noqa: E402
from amaxon.measure.bias import settled_window                           # noqa: E402
from amaxon.measure.loop import (crossover, dc_loop, gain_margin,       # noqa: E402
                                 read_response, ring_gain)
from amaxon.measure.pulses import (mean_between, read_wrdata,           # noqa: E402
                                   rising_edges, single_pulse_window)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

IBIAS        = 100e-9      # A, into the bias network's IBIAS pin
REPLICA_VINT = 0.40        # V, VINT of the replica loop without a B
BREAK_L      = 1e12        # H, closes the dc path of the loop break
BREAK_C      = 1.0         # F, couples the test source to AF's gate
REPLICA_BAND = (1.0, 1e8)  # Hz
BIAS_BAND    = (0.1, 1e6)  # Hz
AC_POINTS    = 40          # a decade
VB_STEP      = 5e-3        # V, either side of B on the neurons' VB
VINT_LIMIT   = 2e-3        # V, VINT of the bias run against B's
KICK_START   = 20e-6       # s
KICK_WIDTH   = 2.0         # stage delays
SETTLE_TURNS = 2           # rotations after the kick before the mean
MEAN_TURNS   = 5           # rotations of the mean of SENSE
PERIOD_LIMIT = 0.05        # largest spread of the open ring's periods

# Closed ring to B, as in the transfer testbench but for 42 rotations without
# the early end. At ss_cold VB still fell by 1.5 mV a rotation after 29
# rotations while VINT held within 1 mV, which the early end would pass.
RAMP_UP      = 100e-6      # s, supply ramp of the ring
RING_COUNT   = 42
RING_STOP    = 12e-3       # s
RING_STEP    = 0.5e-6
WINDOW_COUNT = 7
SETTLE_LIMIT = 10e-3       # V
RING_RUN     = Path(__file__).resolve().parents[1] / "ring" / "until_settled.spice"
STARTUP      = Path(__file__).resolve().parents[1] / "startup" / "startup.spice"
RING_TOP     = Path("build/xschem/pulse_ring.spice").resolve()
SCHEMATIC    = Path("build/xschem/ring_bias.spice").resolve()

WORK    = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
HEADER  = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD     = float(os.environ.get("SIGNOFF_VDD", "3.3"))
LEVEL   = VDD / 2
OUTPUTS = [f"out{number}" for number in range(1, 7)]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def simulate(name, text):
    deck = WORK / f"{name}.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (WORK / f"{name}.out").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}")


def startup_options():
    found = re.findall(r"^\.option\b.*$", STARTUP.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{STARTUP} has no single .option line")
    return found[0]


def subckt(text, name):
    """Lines of one .subckt block, or BenchError."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError(f"no .subckt {name}")
    return match.group(0).splitlines()


def ring_top(open_rails=False):
    """pulse_ring from the schematic netlist, on the cells of NETLIST.

    With open_rails the neurons take their rest levels from two new ports,
    VBN and VB1N, in place of the bias network's VB and VB1.
    """
    lines = subckt(RING_TOP.read_text(), "pulse_ring")
    if not open_rails:
        return "\n".join(lines)
    rename = {"vb": "VBN", "vb1": "VB1N"}
    found = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            fields += ["VBN", "VB1N"]
        elif fields[-1].lower() == "neuron":
            fields = [rename.get(field.lower(), field) for field in fields]
        found.append(" ".join(fields))
    neurons = sum(line.split()[-1].lower() == "neuron" for line in found)
    if neurons != 6:
        raise BenchError(f"pulse_ring holds {neurons} neurons, not 6")
    return "\n".join(found)


def ring_preamble(top, supply):
    loads = "\n".join(f"cout{number} out{number} 0 100f" for number in range(1, 7))
    return f"""* loop testbench ring
.include {HEADER}
.include {NETLIST}
{top}
{supply}
{loads}
{startup_options()}
"""


# ------------------------------------------------------------------------------
# Replica loop
# ------------------------------------------------------------------------------

def split_follower(netlist):
    """ring_bias with AF's gate on a node of its own, driven through the
    loop break. AF is found by its connections, since extraction renumbers
    the devices."""
    text = Path(netlist).read_text()
    lines = subckt(text, "ring_bias")
    followers = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or "nfet_g5v0d10v5" not in fields[5].lower():
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate == "aout" and {drain, source} == {"vdd", "vrep"}:
            followers.append(index)
    if len(followers) != 1:
        raise BenchError(f"{netlist}: {len(followers)} devices match AF, not 1")
    fields = lines[followers[0]].split()
    fields[2] = "afgate"
    lines[followers[0]] = " ".join(fields)
    lines[-1:-1] = [f"lbreak aout afgate {BREAK_L}",
                    f"cbreak afgate afdrive {BREAK_C}",
                    "vbreak afdrive 0 dc 0 ac 1"]
    return "\n".join(lines)


def replica_loop(netlist, tag, vint):
    """Return ratio of the replica loop broken at AF's gate."""
    copy = WORK / f"ring_bias_{tag}.spice"
    copy.write_text(split_follower(netlist) + "\n")
    low, high = REPLICA_BAND

    # The default solver can settle the extracted cell at ss_cold in a false
    # operating point with VREP near 20 kV. KLU then finds the true one, but
    # at tt it overflows in the sweep, so it is taken only as the second try.
    for solver in ("", ".option klu"):
        simulate(f"replica_{tag}", f"""* replica loop break
.include {HEADER}
.include {copy.name}
vdd   vdd 0 {VDD}
ibias vdd ibias {IBIAS}
vsense sense 0 0
vint  vint 0 {vint}
xbias ibias sense vb vb1 nb pb vint vdd 0 ring_bias
{solver}
.control
op
print v(xbias.vrep) v(xbias.aout)
ac dec {AC_POINTS} {low} {high}
let tr  = -v(xbias.aout) / v(xbias.afgate)
let tre = real(tr)
let tim = imag(tr)
set wr_singlescale
set wr_vecnames
wrdata replica_{tag}.txt tre tim
.endc
.end
""")
        printed = re.search(r"^v\(xbias\.vrep\)\s*=\s*(\S+)",
                            (WORK / f"replica_{tag}.out").read_text(), re.MULTILINE)
        if printed is None:
            raise BenchError(f"replica_{tag} printed no VREP")
        if 0.0 < float(printed.group(1)) < VDD:
            break
    else:
        raise BenchError(f"replica_{tag}: no operating point with VREP inside the rails")

    return read_response(WORK / f"replica_{tag}.txt")


# ------------------------------------------------------------------------------
# Dc-level loop
# ------------------------------------------------------------------------------

def closed_ring():
    """B from the ring's own single-pulse steady state, or None."""
    simulate("ring", ring_preamble(ring_top(), f"""vdd vdd 0 pwl(0 0 {RAMP_UP} {VDD})
ibias vdd ibias pwl(0 0 {RAMP_UP} {IBIAS})
vkick kick 0 0
xdut vdd 0 ibias kick {" ".join(OUTPUTS)} pulse_ring""") + f"""
.control
set wr_singlescale
set wr_vecnames
let level  = {LEVEL}
let step   = {RING_STEP}
let cap    = {RING_STOP}
let most   = {RING_COUNT}
let window = {2 * WINDOW_COUNT}
let early  = 0
source {RING_RUN}
echo "rotations = $&rotations"
let sense = v(xdut.sense)
let vb    = v(xdut.vb)
let vb1   = v(xdut.vb1)
let vint  = v(xdut.vint)
wrdata ring.txt {" ".join(OUTPUTS)} sense vb vb1 vint
.endc
.end
""")
    printed = re.search(r"^rotations\s*=\s*(\d+)\s*$", (WORK / "ring.out").read_text(),
                        re.MULTILINE)
    if printed is None:
        raise BenchError("the ring run printed no rotations")
    print(f"ring_rotations = {printed.group(1)}")

    columns = read_wrdata(WORK / "ring.txt", [*OUTPUTS, "sense", "vb", "vb1", "vint"])
    time = columns["time"]
    edges = [rising_edges(time, columns[name], LEVEL) for name in OUTPUTS]
    window = single_pulse_window(edges, time[-1])
    if window is None:
        return None
    inside = time >= window.start
    try:
        found = {name: settled_window(time[inside], columns[name][inside],
                                      window.period, WINDOW_COUNT, SETTLE_LIMIT)[0]
                 for name in ("vb", "vb1", "vint")}
    except MeasureError as error:
        print(f"ring at B: {error}", file=sys.stderr)
        return None

    # SENSE over whole rotations of the last window
    sense = rising_edges(time, columns["sense"], LEVEL)
    if sense.size <= WINDOW_COUNT:
        print(f"ring at B: {sense.size} SENSE edges", file=sys.stderr)
        return None
    found["sense"] = mean_between(time, columns["sense"], sense[-WINDOW_COUNT - 1],
                                  sense[-1])
    found["period"] = window.period
    return found


def bias_response(netlist, steady):
    """SENSE level that holds VINT at B, and the responses from SENSE to VB
    and to VB1 there.

    The operating point starts from B's levels and skips ngspice's first
    direct iteration, which overflowed the xhigh_po model at ss_cold before
    gmin stepping recovered, and the run counts that as an error.
    """
    vint = steady["vint"]

    def deck(name, sense, analysis):
        simulate(name, f"""* bias response
.include {HEADER}
.include {netlist}
vdd   vdd 0 {VDD}
ibias vdd ibias {IBIAS}
vsense sense 0 dc {sense} ac 1
xbias ibias sense vb vb1 nb pb vint vdd 0 ring_bias
.nodeset v(vint)={vint} v(vb)={steady["vb"]} v(vb1)={steady["vb1"]}
.option noopiter
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
""")

    # RA and RB are drawn alike, so SENSE at twice VINT holds VINT
    sense = 2 * vint
    low, high = BIAS_BAND
    deck("bias", sense, f"""op
print v(vint) v(vb) v(vb1)
ac dec {AC_POINTS} {low} {high}
let tre = real(v(vb))
let tim = imag(v(vb))
let ure = real(v(vb1))
let uim = imag(v(vb1))
wrdata bias.txt tre tim ure uim""")
    printed = re.search(r"^v\(vint\)\s*=\s*(\S+)", (WORK / "bias.out").read_text(),
                        re.MULTILINE)
    if printed is None:
        raise BenchError("no VINT in the bias run")
    if abs(float(printed.group(1)) - vint) > VINT_LIMIT:
        raise BenchError(f"SENSE at {sense:.4f} V holds VINT at {printed.group(1)} V, "
                         f"not {vint:.4f} V")
    frequency, vb = read_response(WORK / "bias.txt")
    _, vb1 = read_response(WORK / "bias.txt", "ure", "uim")
    return sense, frequency, vb, vb1


def open_ring(tag, vb, vb1, period):
    """Mean of SENSE over MEAN_TURNS rotations with the neurons' rest levels
    held at vb and vb1, or None when the ring does not rotate evenly."""
    stop = KICK_START + (SETTLE_TURNS + MEAN_TURNS + 1.5) * period
    width = KICK_WIDTH * period / 6
    simulate(f"open_{tag}", ring_preamble(ring_top(open_rails=True), f"""vdd vdd 0 {VDD}
ibias vdd ibias {IBIAS}
vkick kick 0 pulse(0 {VDD} {KICK_START} 10n 10n {width} 1)
vvbn vbn 0 {vb}
vvb1n vb1n 0 {vb1}
xdut vdd 0 ibias kick {" ".join(OUTPUTS)} vbn vb1n pulse_ring""") + f"""
.control
set wr_singlescale
set wr_vecnames
tran {RING_STEP} {stop} 0 {RING_STEP}
let sense = v(xdut.sense)
wrdata open_{tag}.txt {" ".join(OUTPUTS)} sense
.endc
.end
""")
    columns = read_wrdata(WORK / f"open_{tag}.txt", [*OUTPUTS, "sense"])
    time, sense = columns["time"], columns["sense"]
    edges = rising_edges(time, sense, LEVEL)
    first = SETTLE_TURNS
    last = first + MEAN_TURNS
    if edges.size <= last:
        print(f"open ring {tag}: {edges.size} SENSE edges, {last + 1} needed",
              file=sys.stderr)
        return None
    periods = np.diff(edges[first:last + 1])
    if periods.max() - periods.min() > PERIOD_LIMIT * np.median(periods):
        print(f"open ring {tag}: periods spread from {periods.min() * 1e6:.2f} us "
              f"to {periods.max() * 1e6:.2f} us", file=sys.stderr)
        return None
    for name in OUTPUTS:
        fired = rising_edges(time, columns[name], LEVEL)
        count = np.count_nonzero((fired > edges[first]) & (fired <= edges[last]))
        if count != MEAN_TURNS:
            print(f"open ring {tag}: {name} fired {count} times in "
                  f"{MEAN_TURNS} rotations", file=sys.stderr)
            return None
    return mean_between(time, sense, edges[first], edges[last]), float(np.median(periods))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def report_replica(figures, suffix=""):
    print(f"replica_gain{suffix} = {figures.gain:.5g}")
    print(f"replica_crossover{suffix}_khz = {figures.frequency * 1e-3:.3f}")
    print(f"replica_margin{suffix}_deg = {figures.margin:.2f}")


def main():
    if not HEADER or not NETLIST:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (SCHEMATIC, RING_TOP):
        if not path.is_file():
            raise BenchError(f"schematic netlist {path} is missing (make netlists)")
    WORK.mkdir(parents=True, exist_ok=True)

    # B in the closed ring
    steady = closed_ring()
    if steady is None:
        print("the ring reached no single-pulse window: no B", file=sys.stderr)
    else:
        print(f"vb_b_v = {steady['vb']:.4f}")
        print(f"vb1_b_v = {steady['vb1']:.4f}")
        print(f"vint_b_v = {steady['vint']:.4f}")
        print(f"sense_b_v = {steady['sense']:.4f}")
        print(f"rotation_us = {steady['period'] * 1e6:.2f}")

    # Replica loop, extracted and schematic
    vint = REPLICA_VINT if steady is None else steady["vint"]
    print(f"replica_vint_v = {vint:.4f}")
    report_replica(crossover(*replica_loop(NETLIST, "extracted", vint)))
    report_replica(crossover(*replica_loop(SCHEMATIC, "schematic", vint)), "_sch")
    if steady is None:
        return

    # Bias part at B
    sense, frequency, to_vb, to_vb1 = bias_response(NETLIST, steady)
    share = float((to_vb1[0] / to_vb[0]).real)
    print(f"bias_sense_v = {sense:.4f}")
    print(f"bias_dc_gain = {to_vb[0].real:.5g}")
    print(f"vb1_share = {share:.4f}")

    # Ring part, VB1 moved with VB in the bias network's dc ratio
    found = {}
    for sign, tag in ((-1, "low"), (1, "high")):
        step = sign * VB_STEP
        run = open_ring(tag, steady["vb"] + step, steady["vb1"] + share * step,
                        steady["period"])
        if run is None:
            print("the open ring did not rotate evenly: no dc-level loop figures",
                  file=sys.stderr)
            return
        found[tag] = run
        print(f"open_sense_{tag}_v = {run[0]:.5f}")
        print(f"open_rotation_{tag}_us = {run[1] * 1e6:.3f}")
    gain = ring_gain(steady["vb"] - VB_STEP, steady["vb"] + VB_STEP,
                     found["low"][0], found["high"][0])
    print(f"ring_gain = {gain:.5g}")

    # Loop gain with one rotation of delay
    delay = (found["low"][1] + found["high"][1]) / 2
    frequency, loop = dc_loop(frequency, to_vb, gain)
    np.savetxt(WORK / "dc_loop.txt", np.column_stack([frequency, loop.real, loop.imag]),
               header="frequency tre tim", comments="")
    print(f"dc_loop_gain = {abs(loop[0]):.5g}")
    phase_point, margin = gain_margin(frequency, loop, delay)
    print(f"dc_phase_crossover_khz = {phase_point * 1e-3:.5f}")
    print(f"dc_gain_margin_db = {margin:.2f}")

    # A loop gain below 1 has no unity crossing and so no phase margin
    try:
        figures = crossover(frequency, loop, delay)
    except MeasureError as error:
        print(f"dc-level loop: {error}: no crossover or phase margin", file=sys.stderr)
        return
    print(f"dc_crossover_khz = {figures.frequency * 1e-3:.5f}")
    print(f"dc_margin_deg = {figures.margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
