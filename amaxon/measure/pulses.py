# ==============================================================================
# pulses.py    Single-pulse window and spike figures of the ring
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amaxon.measure import MeasureError, number, waves

MIN_ROTATIONS = 10        # whole rotations in a window
GAP_LOW       = 0.5       # median stage delays
GAP_HIGH      = 1.5       # median stage delays
PERIOD_SPREAD = 0.10      # share of the median period
END_REACH     = 1.5       # median periods from the last edge to the run end
SLACK         = 1e-9      # relative, on the bounds of the window prefilter

FFT_PADDING   = 16        # zero padding of the FFT record
FFT_LEAST     = 1024      # points of the resampled record
FFT_MOST      = 1 << 16


def _trace(time, *others):
    arrays = waves(time, *others)
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasureError("time must rise strictly")
    return arrays


def _span(time, start, stop):
    start = number(start, "start")
    stop = number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start:.6g} s to {stop:.6g} s is not an "
                           f"increasing pair inside the run ({time[0]:.6g} s "
                           f"to {time[-1]:.6g} s)")
    return start, stop


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def _vector(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        return word[2:-1]
    return word


def read_wrdata(path, names, scale="time"):
    """Columns by name from an ngspice wrdata file with a header of names.

    The file is written with wr_singlescale and wr_vecnames. A vector saved
    as v(name) answers for name. Rows that repeat the time of the row before
    are dropped, keeping the first, since ngspice writes breakpoints twice.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: no data")

    # Header
    number, header = lines[0]
    try:
        [float(word) for word in header]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}:{number}: no header of vector names")
    header = [_vector(word) for word in header]

    columns = {}
    for name in [scale, *names]:
        found = [index for index, word in enumerate(header) if word == name.lower()]
        if not found:
            raise MeasureError(f"{path}: no column {name!r} in the header")
        if len(found) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {len(found)} times")
        columns[name] = found[0]

    # Rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values, "
                               f"header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in "
                               f"{' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite in "
                               f"{' '.join(words)!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, at least 2 needed")

    # Time order
    table = np.array(rows)
    time = table[:, columns[scale]]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0])
        raise MeasureError(f"{path}: {scale} falls from {time[row]:.9g} to "
                           f"{time[row + 1]:.9g} at data row {row + 2}")
    keep = np.concatenate(([True], step > 0))
    if keep.sum() < 2:
        raise MeasureError(f"{path}: {scale} does not advance")

    return {name: table[keep, index] for name, index in columns.items()}


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _interpolate(time, wave, level, index):
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, wave, level):
    """Times at which wave rises through level, interpolated."""
    time, wave = _trace(time, wave)
    level = number(level, "level")
    below = wave < level
    return _interpolate(time, wave, level, np.flatnonzero(below[:-1] & ~below[1:]))


def falling_edges(time, wave, level):
    """Times at which wave falls through level, interpolated."""
    time, wave = _trace(time, wave)
    level = number(level, "level")
    below = wave < level
    return _interpolate(time, wave, level, np.flatnonzero(~below[:-1] & below[1:]))


# ------------------------------------------------------------------------------
# Single-pulse window
# ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class Window:
    times:       np.ndarray   # s, rising edges of the window in time order
    neurons:     np.ndarray   # neuron of each edge, 1 to size
    size:        int          # neurons in the ring
    period:      float        # s, median rotation period
    stage_delay: float        # s, median gap between consecutive edges

    @property
    def start(self):
        return float(self.times[0])

    @property
    def stop(self):
        return float(self.times[-1])

    @property
    def rotations(self):
        return (self.times.size - 1) // self.size


def _merge(edges):
    size = len(edges)
    if size < 2:
        raise MeasureError(f"a ring needs at least 2 neurons, not {size}")
    times, neurons = [], []
    for neuron, found in enumerate(edges, start=1):
        try:
            found = np.asarray(found, dtype=float).ravel()
        except (TypeError, ValueError):
            raise MeasureError(f"edges of neuron {neuron} are not numbers") from None
        if not np.isfinite(found).all():
            raise MeasureError(f"an edge of neuron {neuron} is not finite")
        times.append(found)
        neurons.append(np.full(found.size, neuron))
    times, neurons = np.concatenate(times), np.concatenate(neurons)
    order = np.lexsort((neurons, times))
    return times[order], neurons[order], size


def _suffix(values, reduce):
    return reduce.accumulate(values[::-1])[::-1]


def single_pulse_window(edges, end, rotations=MIN_ROTATIONS):
    """The single-pulse window of the ring, or None.

    edges holds the rising edges of each neuron in ring order, and end is
    the end of the run. A window lasts at least rotations whole rotations,
    ten by the definition; short trial runs pass fewer.
    Every run of consecutive edges is a candidate, and
    it may start at any neuron; each is judged with its own median stage
    delay and period. The longest run that passes wins, and of runs of
    equal length the one ending last, so that the window describes the ring
    at the end of the run.
    """
    times, neurons, size = _merge(edges)
    end = number(end, "end")
    if times.size and end < times[-1]:
        raise MeasureError(f"run ends at {end:.6g} s, before its last edge "
                           f"at {times[-1]:.6g} s")
    if isinstance(rotations, bool) or not isinstance(rotations, int) or rotations < 1:
        raise MeasureError(f"rotations must be a positive whole number: {rotations!r}")
    least = rotations * size
    count = times.size
    if count <= least:
        return None

    # Earliest start of an ordered run ending at each edge
    follows = neurons[1:] == neurons[:-1] % size + 1
    first = np.zeros(count, dtype=int)
    for index in range(1, count):
        first[index] = first[index - 1] if follows[index - 1] else index

    gaps = np.diff(times)
    periods = times[size:] - times[:-size]

    def passes(start, stop):
        gap = gaps[start:stop]
        delay = np.median(gap)
        if delay <= 0 or gap.min() < GAP_LOW * delay or gap.max() > GAP_HIGH * delay:
            return False
        period = periods[start:stop - size + 1]
        median = np.median(period)
        if np.abs(period - median).max() > PERIOD_SPREAD * median:
            return False
        return end - times[stop] <= END_REACH * median

    best = None
    for stop in range(count - 1, least - 1, -1):
        low = int(first[stop])
        if stop - low < least or (best and stop - low <= best[1] - best[0]):
            continue

        # Bounds that any passing start must meet, for every start at once
        starts = np.arange(low, stop - least + 1)
        gap_high = _suffix(gaps[low:stop], np.maximum)[:starts.size]
        gap_low = _suffix(gaps[low:stop], np.minimum)[:starts.size]
        period_high = _suffix(periods[low:stop - size + 1], np.maximum)[:starts.size]
        period_low = _suffix(periods[low:stop - size + 1], np.minimum)[:starts.size]
        spread = (1 + PERIOD_SPREAD) / (1 - PERIOD_SPREAD)
        possible = (gap_high <= GAP_HIGH / GAP_LOW * gap_low * (1 + SLACK)) \
            & (period_high <= spread * period_low * (1 + SLACK)) \
            & (end - times[stop] <= END_REACH * period_high * (1 + SLACK))

        for start in starts[possible]:
            if best and stop - start <= best[1] - best[0]:
                break
            if passes(start, stop):
                best = (int(start), stop)
                break

    if best is None:
        return None
    start, stop = best
    return Window(
        times       = times[start:stop + 1].copy(),
        neurons     = neurons[start:stop + 1].copy(),
        size        = size,
        period      = float(np.median(periods[start:stop - size + 1])),
        stage_delay = float(np.median(gaps[start:stop])),
    )


def stage_gap_spread(window):
    """(largest, least) stage gap of the window over its median stage delay.

    The window's edges step from each neuron to the next, neuron 6 to
    neuron 1 included, so the gaps between them are its stage gaps.
    """
    gaps = np.diff(window.times)
    follows = window.neurons[1:] == window.neurons[:-1] % window.size + 1
    if gaps.size == 0 or not follows.all():
        raise MeasureError("window edges do not step from each neuron to the next")
    if not window.stage_delay > 0:
        raise MeasureError(f"median stage delay {window.stage_delay:.6g} s "
                           "is not positive")
    return (float(gaps.max() / window.stage_delay),
            float(gaps.min() / window.stage_delay))


def settle_rotations(window, ramp_end):
    """Whole median periods from ramp_end to the window start, at least 0."""
    ramp_end = number(ramp_end, "ramp end")
    return max(0, math.floor((window.start - ramp_end) / window.period))


# ------------------------------------------------------------------------------
# Figures over whole rotations
# ------------------------------------------------------------------------------

def sense_span(time, sense, window, level, neuron):
    """(first, last, rotations) of the SENSE rising edges in the window.

    SENSE copies the spike of one neuron through a buffer of its own, beside
    the one that drives OUT, so each of its rising edges must lie within half
    a stage delay of an edge of that neuron, before or after it.
    """
    time, sense = _trace(time, sense)
    found = rising_edges(time, sense, level)
    limit = window.stage_delay / 2
    expected = window.times[window.neurons == neuron]
    if expected.size < 2:
        raise MeasureError(f"fewer than 2 edges of neuron {neuron} in the window")
    # The span is that of the neuron's own edges: the edge of the neuron just
    # before a window that starts at the next neuron can lie within half a
    # stage delay of the window's start, and so can its copy on SENSE.
    found = found[(found >= expected[0] - limit) & (found <= expected[-1] + limit)]
    if found.size != expected.size or np.any(np.abs(found - expected) >= limit):
        raise MeasureError(f"SENSE has {found.size} rising edges in the window, "
                           f"which do not follow the {expected.size} of "
                           f"neuron {neuron}")
    return float(found[0]), float(found[-1]), found.size - 1


def mean_between(time, wave, start, stop):
    """Trapezoid mean of wave from start to stop, ends interpolated."""
    time, wave = _trace(time, wave)
    start, stop = _span(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def supply_current(time, current, start, stop):
    """Mean supply current from start to stop, drawn current positive."""
    mean = mean_between(time, current, start, stop)
    if mean < 0:
        raise MeasureError(f"mean supply current {mean:.4g} A is negative: "
                           "the current sign is swapped")
    return mean


def fft_rate(time, wave, start, stop):
    """Fundamental frequency of wave from start to stop, in Hz.

    The record is resampled at its median step, the mean is removed, a
    Hann window is applied and the record is zero-padded. The peak bin is
    refined by a parabola through the log magnitudes of it and its two
    neighbours. Bins inside the main lobe of DC are skipped.
    """
    time, wave = _trace(time, wave)
    start, stop = _span(time, start, stop)

    # Uniform record
    inside = time[(time >= start) & (time <= stop)]
    step = float(np.median(np.diff(inside))) if inside.size > 2 else stop - start
    count = int(min(max(round((stop - start) / step), FFT_LEAST), FFT_MOST)) + 1
    grid = np.linspace(start, stop, count)
    record = np.interp(grid, time, wave)
    if np.ptp(record) == 0:
        raise MeasureError("wave is flat over the span")
    record = (record - record.mean()) * np.hanning(count)

    # Padded spectrum
    size = 1 << math.ceil(math.log2(FFT_PADDING * count))
    spectrum = np.abs(np.fft.rfft(record, size))
    lowest = math.ceil(2 * size / count) + 1
    peak = lowest + int(np.argmax(spectrum[lowest:]))
    if peak >= spectrum.size - 1:
        raise MeasureError("spectrum peaks at the Nyquist frequency")

    # Peak between bins
    left, middle, right = spectrum[peak - 1:peak + 2]
    if min(left, middle, right) > 0:
        left, middle, right = np.log([left, middle, right])
    curve = left - 2 * middle + right
    offset = 0.5 * (left - right) / curve if curve < 0 else 0.0
    return float((peak + offset) / (size * (grid[1] - grid[0])))


# ------------------------------------------------------------------------------
# Spike shape
# ------------------------------------------------------------------------------

def least_amplitude(time, waves, start, stop):
    """Least peak to peak over waves, of the samples from start to stop."""
    if not len(waves):
        raise MeasureError("no waves given")
    time, *waves = _trace(time, *waves)
    start, stop = _span(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("span holds fewer than 2 samples")
    return float(min(np.ptp(wave[inside]) for wave in waves))


def median_width(time, wave, level, start, stop):
    """Median time above level of the spikes that rise from start to stop.

    A spike still high at the end of the run has no width and is left out.
    """
    time, wave = _trace(time, wave)
    start, stop = _span(time, start, stop)
    rises = rising_edges(time, wave, level)
    falls = falling_edges(time, wave, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    after = np.searchsorted(falls, rises, side="right")
    complete = after < falls.size
    if not complete.any():
        raise MeasureError(f"no whole spike rises between {start:.6g} s "
                           f"and {stop:.6g} s")
    return float(np.median(falls[after[complete]] - rises[complete]))
