"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np

REFERENCE_FREQUENCY_HZ = 1600e6
FRACTION_STEPS = 4
PHASES = 8


# Input checks

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, v


def _edges(edges, minimum=0):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edges must be a 1-D array")
    if edges.size < minimum:
        raise ValueError(f"need at least {minimum} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges contain NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not increasing")
    return edges


def _number(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _window(t, start, stop):
    start = t[0] if start is None else _number(start, "start")
    stop = t[-1] if stop is None else _number(stop, "stop")
    if stop <= start:
        raise ValueError("window stop must be after its start")
    return start, stop


# ngspice wrdata files

def _header_column(header, name):
    lowered = [token.lower() for token in header]
    for key in (name.lower(), f"v({name.lower()})"):
        if key in lowered:
            return lowered.index(key)
    raise ValueError(f"vector {name!r} is not in the header {header}")


def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise ValueError(f"cannot read {path}: {err}") from err
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # Split off a wr_vecnames header
    header = None
    try:
        float(lines[0].split()[0])
    except ValueError:
        header = lines[0].split()
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path} has a header but no data")

    try:
        data = np.loadtxt(lines, dtype=float, ndmin=2)
    except ValueError as err:
        raise ValueError(f"{path}: {err}") from err
    columns = data.shape[1]
    if header is not None and len(header) != columns:
        raise ValueError(f"{path}: header has {len(header)} names for {columns} columns")

    # Locate time and value columns
    if header is not None:
        single_scale = header.count(header[0]) == 1
        pairs = []
        for name in names:
            index = _header_column(header, name)
            if index == 0 or (not single_scale and index % 2 == 0):
                raise ValueError(f"{path}: {name!r} names a scale column")
            pairs.append((0 if single_scale else index - 1, index))
    elif columns == 2 * len(names):
        pairs = [(2 * k, 2 * k + 1) for k in range(len(names))]
    elif columns == 1 + len(names):
        pairs = [(0, 1 + k) for k in range(len(names))]
    else:
        raise ValueError(f"{path}: {columns} columns do not fit {len(names)} vectors")

    result = {}
    for name, (time_column, value_column) in zip(names, pairs):
        try:
            result[name] = _series(data[:, time_column], data[:, value_column])
        except ValueError as err:
            raise ValueError(f"{path}, {name}: {err}") from err
    return result


# ngspice raw files

RAW_DATA = b"Binary:\n"


def raw_table(content, source, scale="time"):
    """The columns by vector name and the complete records of a real, binary ngspice raw file's bytes.

    ngspice writes the records while a batch run goes on, so a record cut short at the end of the
    file is left out. The first vector must be the named scale, unless scale is None (any analysis).
    """
    split = content.find(RAW_DATA)
    if split < 0:
        raise ValueError(f"{source} has no binary data section")

    # Read the variables of the header
    header = content[:split].decode(errors="replace").splitlines()
    if not any(line.strip() == "Flags: real" for line in header):
        raise ValueError(f"{source} is not a real raw file")
    try:
        start = next(i for i, line in enumerate(header) if line.strip() == "Variables:") + 1
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    except (StopIteration, ValueError) as err:
        raise ValueError(f"{source} has no readable variable list") from err
    variables = [line.split() for line in header[start:start + count]]
    if len(variables) != count or any(len(fields) < 3 for fields in variables):
        raise ValueError(f"{source} lists fewer than its {count} variables")
    if scale is not None and variables[0][1].lower() != scale:
        raise ValueError(f"{source} does not start with {scale}")
    columns = {fields[1].lower(): int(fields[0]) for fields in variables}

    # Keep the complete records
    body = content[split + len(RAW_DATA):]
    records = len(body) // (8 * count)
    return columns, np.frombuffer(body[:records * 8 * count], dtype="<f8").reshape(records, count)


def raw_vectors(columns, data, names, source):
    """name -> (time, value) of the named vectors of a raw table."""
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    result = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise ValueError(f"vector {name!r} is not in {source}")
        try:
            result[name] = _series(data[:, 0], data[:, columns[key]])
        except ValueError as err:
            raise ValueError(f"{source}, {name}: {err}") from err
    return result


def read_raw(path, names):
    """Vectors of a real, binary ngspice raw file, from the records written so far."""
    try:
        content = Path(path).read_bytes()
    except OSError as err:
        raise ValueError(f"cannot read {path}: {err}") from err
    return raw_vectors(*raw_table(content, path), names, path)


# Threshold crossings

def _crossings(t, v, level):
    t, v = _series(t, v)
    level = _number(level, "level")

    # Skip samples that sit exactly on the level, so a touch without a crossing
    # produces no edge and a flat run at the level gives one edge at its start.
    sign = np.sign(v - level)
    known = np.flatnonzero(sign != 0)
    if known.size < 2:
        return np.empty(0), np.empty(0, dtype=bool)
    before, after = known[:-1], known[1:]
    change = sign[before] != sign[after]
    before, after = before[change], after[change]

    # Interpolate between neighbouring samples
    adjacent = after == before + 1
    times = t[before + 1].copy()
    a, b = before[adjacent], after[adjacent]
    times[adjacent] = t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a])
    rising = sign[after] > 0
    return times, rising


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    times, rising = _crossings(t, v, level)
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def pulse_widths(t, v, level, start=None, stop=None):
    times, rising = _crossings(t, v, level)
    start, stop = _window(np.asarray(t, dtype=float), start, stop)
    inside = (times >= start) & (times <= stop)
    times, rising = times[inside], rising[inside]
    widths = np.diff(times)
    opened_high = rising[:-1]
    return widths[opened_high], widths[~opened_high]


def min_pulse(t, v, level, start=None, stop=None):
    high, low = pulse_widths(t, v, level, start, stop)
    if high.size + low.size == 0:
        raise ValueError("fewer than two crossings in the window")
    return float(np.min(np.concatenate([high, low])))


# Frequency

def mean_frequency(edges):
    edges = _edges(edges, minimum=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_periods(word):
    """Output periods after which the selector is back on the same phase, path and fraction."""
    word = _number(word, "word")
    steps = word * FRACTION_STEPS
    if word <= 0 or abs(steps - round(steps)) > 1e-9:
        raise ValueError(f"word {word} is not a positive multiple of 1/{FRACTION_STEPS}")
    cycle = PHASES * FRACTION_STEPS
    half_periods = cycle // math.gcd(int(round(steps)), cycle)
    return half_periods * 2 // math.gcd(half_periods, 2) // 2


def whole_cycle_edges(edges, word):
    """The rising edges that span whole cycles of phases, paths and fraction.

    Each phase cell and path adds its own fixed delay to an edge, so a window that starts and
    ends on different phases carries their difference into the mean frequency.
    """
    edges = _edges(edges)
    periods = cycle_periods(word)
    cycles = (edges.size - 1) // periods if edges.size else 0
    if cycles < 1:
        raise ValueError(f"{edges.size} edges do not span one cycle of {periods} periods")
    return edges[: cycles * periods + 1]


def edge_errors(edges, word, step):
    """Half-periods between successive output edges that no pattern of the word holds.

    A word W gives half-periods of floor(W) and ceil(W) phase steps, so one outside those by more
    than half a step is a lost edge (about W steps too long) or an extra one (two short halves).
    """
    edges = _edges(edges, minimum=2)
    word = _number(word, "word")
    step = _number(step, "step")
    if word <= 0 or step <= 0:
        raise ValueError("word and step must be positive")
    half_periods = np.diff(edges) / step
    low, high = math.floor(word) - 0.5, math.ceil(word) + 0.5
    return int(np.count_nonzero((half_periods < low) | (half_periods > high)))


def frequency_error_pct(frequency_hz, word):
    frequency_hz = _number(frequency_hz, "frequency")
    word = _number(word, "word")
    if word <= 0:
        raise ValueError("word must be positive")
    target = REFERENCE_FREQUENCY_HZ / word
    return 100.0 * (frequency_hz - target) / target


# Phase and cycle counts

def phase_errors(ref_edges, fb_edges):
    ref_edges = _edges(ref_edges, minimum=1)
    fb_edges = _edges(fb_edges, minimum=1)

    # Pick the nearer of the two surrounding reference edges
    upper = np.clip(np.searchsorted(ref_edges, fb_edges), 0, ref_edges.size - 1)
    lower = np.clip(upper - 1, 0, ref_edges.size - 1)
    use_lower = np.abs(fb_edges - ref_edges[lower]) <= np.abs(fb_edges - ref_edges[upper])
    nearest = np.where(use_lower, ref_edges[lower], ref_edges[upper])
    return fb_edges - nearest


def worst_phase_error(ref_edges, fb_edges, last=20):
    last = int(last)
    if last < 1:
        raise ValueError("last must be at least 1")
    errors = phase_errors(ref_edges, fb_edges)
    if errors.size < last:
        raise ValueError(f"only {errors.size} feedback edges, need {last}")
    return float(np.max(np.abs(errors[-last:])))


def cycle_counts(fast_edges, slow_edges):
    fast_edges = _edges(fast_edges)
    slow_edges = _edges(slow_edges, minimum=2)
    return np.diff(np.searchsorted(fast_edges, slow_edges, side="left"))


def count_error(fast_edges, slow_edges, ratio=8):
    counts = cycle_counts(fast_edges, slow_edges)
    return int(np.max(np.abs(counts - int(ratio))))


# Charge and power

def _integral(t, y, start, stop):
    start, stop = _window(t, start, stop)
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the data {t[0]}..{t[-1]}")
    inner = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inner], [stop]])
    values = np.concatenate([[np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))), stop - start


def net_charge(t, i, start, stop):
    t, i = _series(t, i)
    return _integral(t, i, start, stop)[0]


def average_power(t, i, volts, start, stop):
    t, i = _series(t, i)
    if np.ndim(volts) == 0:
        volts = np.full_like(t, _number(volts, "volts"))
    else:
        volts = _series(t, volts)[1]
    energy, duration = _integral(t, volts * i, start, stop)
    return energy / duration


def correction_ratio(charge, current, step):
    charge = _number(charge, "charge")
    current = _number(current, "current")
    step = _number(step, "step")
    if current == 0 or step == 0:
        raise ValueError("pump current and step must be non-zero")
    return charge / (current * step)


# Edge placement and duty cycle

def mean_step(edges, group, step):
    """Mean spacing of edges in units of step, over the longest run of whole groups."""
    edges = _edges(edges)
    group = int(group)
    step = _number(step, "step")
    if group < 1 or step <= 0:
        raise ValueError("group and step must be positive")
    count = (edges.size - 1) // group * group
    if count < group:
        raise ValueError(f"{edges.size} edges do not span one group of {group} intervals")
    return float((edges[count] - edges[0]) / count / step)


def placement_errors(rising, falling, step):
    """Distance of each edge from a whole number of steps, with each edge kind's own mean offset removed."""
    step = _number(step, "step")
    if step <= 0:
        raise ValueError("step must be positive")
    errors = []
    for edges in (rising, falling):
        edges = _edges(edges, minimum=2)

        # Take the mean offset on the circle, so offsets near half a step do not split
        angle = 2 * np.pi * edges / step
        offset = np.angle(np.mean(np.exp(1j * angle))) * step / (2 * np.pi)
        errors.append((edges - offset + step / 2) % step - step / 2)
    return np.concatenate(errors)


def duty_cycle(t, v, level, start=None, stop=None):
    """High time over whole periods, from the first to the last rising edge in the window."""
    times, rising = _crossings(t, v, level)
    start, stop = _window(np.asarray(t, dtype=float), start, stop)
    inside = (times >= start) & (times <= stop)
    times, rising = times[inside], rising[inside]
    first = np.flatnonzero(rising)
    if first.size < 2:
        raise ValueError("fewer than two rising edges in the window")
    times, rising = times[first[0]:first[-1] + 1], rising[first[0]:first[-1] + 1]
    widths = np.diff(times)
    return float(np.sum(widths[rising[:-1]]) / (times[-1] - times[0]))


# Spectrum

def strongest_spur(t, v, level, carrier_hz, start, stop, resolution=1e-12):
    """Offset from the carrier of the strongest line other than the carrier, its harmonics and DC.

    The waveform is squared up at the level and resampled, and the window is cut to whole
    periods of the lowest spur that a first-order pattern of four half-periods can make.
    """
    t, v = _series(t, v)
    carrier_hz = _number(carrier_hz, "carrier")
    if carrier_hz <= 0:
        raise ValueError("carrier must be positive")
    start, stop = _window(t, start, stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError("fewer than three rising edges in the window")

    # Whole repeats of two output periods
    count = (edges.size - 1) // 2 * 2
    first, last = edges[0], edges[count]
    grid = np.arange(first, last, resolution)
    square = (np.interp(grid, t, v) > level).astype(float)
    square -= square.mean()
    spectrum = np.abs(np.fft.rfft(square))
    frequency = np.fft.rfftfreq(grid.size, resolution)

    # Blank DC and the bin of every carrier harmonic; the window holds whole repeats, so the
    # fractional lines fall on bins of their own even with a single repeat
    bin_hz = frequency[1]
    blank = frequency < 0.5 * bin_hz
    for harmonic in np.arange(1, int(frequency[-1] / carrier_hz) + 1) * carrier_hz:
        blank |= np.abs(frequency - harmonic) <= 0.5 * bin_hz
    measured_carrier = frequency[np.argmax(np.where(np.abs(frequency - carrier_hz) <= 0.5 * bin_hz, spectrum, 0))]
    band = (frequency < 2 * carrier_hz) & ~blank
    if not np.any(band) or np.max(spectrum[band]) <= 0:
        raise ValueError("no spur found below twice the carrier")
    spur = frequency[band][np.argmax(spectrum[band])]
    return float(abs(spur - measured_carrier))
