# ==============================================================================
# test_startup_rate.py    FFT rate against the deck's rate on a real run
# ==============================================================================

import re
from pathlib import Path

import pytest

from amaxon.measure.pulses import (fft_rate, read_wrdata, rising_edges,
                                   sense_span, single_pulse_window)

CASES     = Path(__file__).parent / "cases" / "startup"
OUTPUTS   = [f"out{number}" for number in range(1, 7)]
THRESHOLD = 1.65
AGREEMENT = 0.02


def deck_rate(name):
    text = (CASES / f"{name}.txt").read_text()
    found = re.search(r"^rate_khz\s*=\s*(\S+)", text, re.MULTILINE)
    assert found, f"no rate_khz in {name}.txt"
    return float(found.group(1)) * 1e3


@pytest.mark.parametrize("name", ["tt"])
def test_fft_rate_agrees_with_the_decks_rate(name):
    columns = read_wrdata(CASES / f"{name}.data", [*OUTPUTS, "sense"])
    time = columns["time"]
    edges = [rising_edges(time, columns[output], THRESHOLD) for output in OUTPUTS]
    window = single_pulse_window(edges, time[-1])
    assert window is not None
    first, last, _ = sense_span(time, columns["sense"], window, THRESHOLD, 6)
    rate = fft_rate(time, columns["sense"], first, last)
    assert rate == pytest.approx(deck_rate(name), rel=AGREEMENT)
