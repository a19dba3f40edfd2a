# ==============================================================================
# post.py    Pulse figures of the startup testbench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from amaxon.measure import MeasureError                                  # noqa: E402
from amaxon.measure.pulses import (fft_rate, least_amplitude,           # noqa: E402
                                   median_width, read_wrdata,
                                   rising_edges, sense_span,
                                   settle_rotations, single_pulse_window,
                                   stage_gap_spread, supply_current)

RAMP_END  = 100e-6     # s, end of the supply ramp
THRESHOLD = 1.65       # V, VDD / 2
SENSED    = 6          # neuron whose spike SENSE copies
OUTPUTS   = [f"out{number}" for number in range(1, 7)]
DATA      = "startup.data"


def figures(path):
    """Figures of one run as (name, text) pairs, or None without a window."""
    columns = read_wrdata(path, [*OUTPUTS, "sense", "ivdd"])
    time = columns["time"]
    edges = [rising_edges(time, columns[name], THRESHOLD) for name in OUTPUTS]
    window = single_pulse_window(edges, time[-1])
    if window is None:
        return None

    # Whole rotations between SENSE edges
    first, last, _ = sense_span(time, columns["sense"], window, THRESHOLD, SENSED)
    rate = fft_rate(time, columns["sense"], first, last)
    supply = supply_current(time, columns["ivdd"], first, last)

    outputs = [columns[name] for name in OUTPUTS]
    gap_high, gap_low = stage_gap_spread(window)
    found = [
        ("settle_rotations", f"{settle_rotations(window, RAMP_END)}"),
        ("fft_rate_khz",     f"{rate * 1e-3:.4f}"),
        ("supply_ua",        f"{supply * 1e6:.4f}"),
        ("amplitude_v",      f"{least_amplitude(time, outputs, window.start, window.stop):.4f}"),
        ("gap_high",         f"{gap_high:.4f}"),
        ("gap_low",          f"{gap_low:.4f}"),
    ]
    for name in OUTPUTS:
        width = median_width(time, columns[name], THRESHOLD, window.start, window.stop)
        found.append((f"width_{name}_us", f"{width * 1e6:.3f}"))
    found.append(("window_rotations", f"{window.rotations}"))
    return found


def main():
    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / DATA
    found = figures(path)
    if found is None:
        print(f"startup: no single-pulse window in {path}", file=sys.stderr)
        return
    for name, text in found:
        print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
