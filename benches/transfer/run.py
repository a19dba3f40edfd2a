# ==============================================================================
# run.py    Transfer testbench of one extracted neuron
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from amaxon.measure import MeasureError                                  # noqa: E402
from amaxon.measure.transfer import (find_regions, read_sweep,          # noqa: E402
                                     self_firing_point, shortest_firing_delay)

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

IBIAS_UNIT   = 5e-9        # A, unit current of NB and PB
ILEAK        = 0.2e-9      # A, leak gate bias
THRESHOLD_DV = 0.25        # V, rest below the firing point at B
MIM_AREA_CAP = 2e-15       # F/um2, kit nominal
MIM_GROWTH   = 0.15        # um, kit nominal edge growth
COARSE_STEP  = 1e-3
FINE_STEP    = 1e-4
FINE_MARGIN  = 0.03
BISECTIONS   = 7
AC_POINT     = 0.5         # share of the gain region below the test point

WORK    = Path(os.environ.get("SIGNOFF_DIR", "build/transfer"))
HEADER  = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD     = float(os.environ.get("SIGNOFF_VDD", "3.3"))


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def preamble(vb):
    return f"""* transfer testbench
.include {HEADER}
.include {NETLIST}
.option klu
vdd  vdd 0 {VDD}
ipb  pb 0 {IBIAS_UNIT}
xpb  pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 nf=1
inb  vdd nb {IBIAS_UNIT}
xnb  nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1
vvb  vb 0 {vb}
ivl  vdd vl {ILEAK}
xvl  vl vl vb 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1
cout out 0 100f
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


def sweep(name, start, stop, step):
    simulate(name, preamble(0.4) + f"""vin in 0 0
vkick kick 0 0
vmem xdut.mem 0 0
xdut in kick out sense vb vl nb pb vdd 0 neuron
.control
dc vmem {start} {stop} {step}
wrdata {name}.txt v(xdut.spk)
.endc
.end
""")
    return read_sweep(WORK / f"{name}.txt")


def ac_gain(vmem):
    simulate("ac", preamble(0.4) + f"""vin in 0 0
vkick kick 0 0
vmem xdut.mem 0 dc {vmem} ac 1
xdut in kick out sense vb vl nb pb vdd 0 neuron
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


def transient(name, vb, in_width, kick_start=None, kick_width=0.0, stop=400e-6):
    start = 20e-6
    kick = "vkick kick 0 0"
    if kick_start is not None:
        kick = f"vkick kick 0 pulse(0 {VDD} {kick_start} 10n 10n {kick_width} 1)"
    simulate(name, preamble(vb) + f"""vin in 0 pulse(0 {VDD} {start} 10n 10n {in_width} 1)
{kick}
xdut in kick out sense vb vl nb pb vdd 0 neuron
.ic v(xdut.mem)={vb}
.control
tran 0.1u {stop}
wrdata {name}.txt v(out)
.endc
.end
""")
    time, out = read_sweep(WORK / f"{name}.txt")
    return start, time, out


def spike(vb, in_width):
    start, time, out = transient("spike", vb, in_width)
    ups, downs = rising(time, out, VDD / 2), falling(time, out, VDD / 2)
    if len(ups) != 1 or len(downs) != 1 or downs[0] < ups[0]:
        return None
    return ups[0] - start, downs[0] - ups[0], ups[0]


# ------------------------------------------------------------------------------
# Feedback bound from the extracted MIM sizes
# ------------------------------------------------------------------------------

def mim_caps():
    caps = {}
    for line in Path(NETLIST).read_text().splitlines():
        if "cap_mim_m3_1" not in line:
            continue
        fields = line.split()
        nodes = frozenset(node.lower() for node in fields[1:3])
        sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        width, length = float(sizes["w"]), float(sizes["l"])
        caps[nodes] = caps.get(nodes, 0.0) + \
            MIM_AREA_CAP * (width + MIM_GROWTH) * (length + MIM_GROWTH)
    membrane = caps.get(frozenset({"mem", "vss"}))
    feedback = caps.get(frozenset({"mem", "pulse"}))
    if membrane is None or feedback is None:
        raise BenchError("membrane or feedback capacitor missing from the netlist")
    return membrane, feedback


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if not HEADER or not NETLIST:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    WORK.mkdir(parents=True, exist_ok=True)

    # Regions
    vin, vout = sweep("coarse", 0.0, 2.0, COARSE_STEP)
    coarse = find_regions(vin, vout)
    low, high = coarse.gain
    vin, vout = sweep("fine", low - FINE_MARGIN, high + FINE_MARGIN, FINE_STEP)
    regions = find_regions(vin, vout)
    low, high = regions.gain
    membrane, feedback = mim_caps()
    bound = 1.0 + membrane / feedback
    fire = self_firing_point(regions, bound)

    print(f"gain_region_mv = {regions.gain_width_mv:.2f}")
    print(f"gain_region_low_v = {low:.4f}")
    print(f"gain_region_high_v = {high:.4f}")
    print(f"gain_peak = {regions.peak_slope:.2f}")
    print(f"self_firing_bound = {bound:.3f}")
    print(f"self_firing_v = {fire:.4f}")

    # One sweep point against .ac
    point = low + AC_POINT * (fire - low)
    ac = ac_gain(point)
    print(f"ac_check_v = {point:.4f}")
    print(f"ac_check_gain = {ac:.4f}")
    print(f"ac_check_ratio = {regions.gain_at(point) / ac:.4f}")

    # Stage delay and spike width at B
    vb = fire - THRESHOLD_DV
    print(f"bias_b_v = {vb:.4f}")
    first = spike(vb, 40e-6)
    if first is None:
        return
    delay, width, _ = first
    second = spike(vb, width)
    if second is None:
        return
    delay, width, spike_start = second
    print(f"td_us = {delay * 1e6:.3f}")
    print(f"tw_us = {width * 1e6:.3f}")
    print(f"tw_td = {width / delay:.3f}")

    # Readiness
    def fires(kick_delay):
        stop = spike_start + kick_delay + width + 3 * delay
        _, time, out = transient("kick", vb, width, spike_start + kick_delay, width, stop)
        return len(rising(time, out, VDD / 2)) >= 2

    try:
        ready = shortest_firing_delay(fires, width, 6 * delay, BISECTIONS)
    except MeasureError as error:
        print(f"readiness not found: {error}", file=sys.stderr)
        return
    print(f"tready_us = {ready * 1e6:.3f}")
    print(f"tready_td = {ready / delay:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
