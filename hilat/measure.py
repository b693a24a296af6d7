from pathlib import Path

import numpy as np

TAPS = 8


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _values(name, x, minimum=1):
    try:
        array = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def _times(name, x, minimum=1):
    array = _values(name, x, minimum)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasureError(f"{name} is not strictly increasing at index {index + 1}")
    return array


def _scalar(name, x, positive=False):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {x!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is NaN or inf")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _waveform(t, v):
    t = _times("time", t, minimum=2)
    v = _values("waveform", v)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and waveform {v.size}")
    return t, v


def _tap_list(tap_edges):
    if len(tap_edges) != TAPS:
        raise MeasureError(f"{TAPS} tap edge arrays needed, got {len(tap_edges)}")
    return [_times(f"tap{k} edges", edges) for k, edges in enumerate(tap_edges)]


# NGSPICE FILES

def read_wrdata(path, names):
    """Vectors from an ngspice wrdata file, as name -> (t, v).

    Every vector takes a (time, value) column pair. Leave wr_vecnames and
    wr_singlescale unset in the deck, because either changes the layout. Set
    numdgt to 12 or more for runs of a microsecond or longer, because at the
    default eight digits two close time points can print alike and the file
    is then rejected.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"vector names repeat: {names}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, {columns} expected for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise MeasureError(f"{path}: NaN or inf in data row {row + 1}")
    time = table[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(table[:, 2 * k], time):
            raise MeasureError(f"{path}: time column of {names[k]} differs from that of {names[0]}")
    try:
        _times("time", time, minimum=2)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    return {name: (time.copy(), table[:, 2 * k + 1].copy()) for k, name in enumerate(names)}


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the given direction, interpolated linearly."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # A sample exactly on the level counts as high, so rises and falls always alternate.
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_period(edges):
    edges = _times("edges", edges, minimum=2)
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def duty_cycles(t, v, level):
    """High time over period for each cycle from one rising crossing to the next."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings, two needed for one cycle")

    starts, ends = rises[:-1], rises[1:]
    fall = falls[np.searchsorted(falls, starts)]
    return (fall - starts) / (ends - starts)


# PHASE ERROR

def phase_errors(ref_edges, last_edges):
    """e[n]: the last tap's edge from ref0 edge n minus ref0 edge n+1."""
    ref = _times("ref0 edges", ref_edges, minimum=2)
    last = _times("last tap edges", last_edges)

    # Nearest last-tap edge to every ref0 edge after the first
    target = ref[1:]
    index = np.searchsorted(last, target)
    lower = np.clip(index - 1, 0, last.size - 1)
    upper = np.clip(index, 0, last.size - 1)
    nearest = np.where(np.abs(last[lower] - target) <= np.abs(last[upper] - target), lower, upper)
    errors = last[nearest] - target

    half_period = np.diff(ref) / 2
    bad = np.flatnonzero(np.abs(errors) >= half_period)
    if bad.size:
        k = bad[0] + 1
        raise MeasureError(f"no last-tap edge within half a period of ref0 edge {k} at {ref[k]:.6g} s")
    if np.any(np.diff(nearest) == 0):
        k = int(np.argmax(np.diff(nearest) == 0)) + 1
        raise MeasureError(f"ref0 edges {k} and {k + 1} pair with the same last-tap edge")
    return errors


def static_phase_error(e):
    return float(np.mean(_values("phase errors", e)))


def is_locked(e, tolerance=5e-12, last=32):
    """True when the last `last` phase errors all lie within tolerance of their own mean."""
    e = _values("phase errors", e)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    if not isinstance(last, (int, np.integer)) or last < 1:
        raise MeasureError(f"last must be a positive whole number, got {last!r}")
    if e.size < last:
        raise MeasureError(f"{e.size} phase errors, {last} needed")
    window = e[-int(last):]
    return bool(np.all(np.abs(window - window.mean()) <= tolerance))


# LINE TRACING

def _trace(ref_edges, tap_edges, wrap):
    """Follow every ref0 edge through tap0..tap7 (and on to the next tap0 when wrap is set).

    Returns the ref0 edges whose chain fits inside the data and an array of the
    chain's edge times, one row per ref0 edge.
    """
    ref = _times("ref0 edges", ref_edges)
    taps = _tap_list(tap_edges)
    stages = taps + [taps[0]] if wrap else taps

    previous = ref.copy()
    complete = np.ones(ref.size, dtype=bool)
    chain = np.empty((ref.size, len(stages)))
    for column, edges in enumerate(stages):
        index = np.searchsorted(edges, previous, side="right")
        complete &= index < edges.size
        chain[:, column] = edges[np.minimum(index, edges.size - 1)]
        previous = chain[:, column]

    starts, chain = ref[complete], chain[complete]
    if starts.size == 0:
        raise MeasureError("no ref0 edge has a complete chain through the taps")

    # Two ref0 edges that reach the same tap0 edge mean one of them has no edge of its own in the line.
    shared = np.flatnonzero(np.diff(chain[:, 0]) == 0)
    if shared.size:
        raise MeasureError(f"ref0 edges at {starts[shared[0]]:.6g} s and {starts[shared[0] + 1]:.6g} s "
                           "trace to the same tap0 edge (ref0 edges must be trimmed to where the line runs)")
    return starts, chain


def line_delays(ref_edges, tap_edges):
    """Delay from each ref0 edge to the tap7 edge that descends from it."""
    starts, chain = _trace(ref_edges, tap_edges, wrap=False)
    return chain[:, -1] - starts


def periods(ref_edges, tap_edges):
    """Line delay in reference periods (1.0 at lock, 2.0 at the first harmonic)."""
    return float(np.mean(line_delays(ref_edges, tap_edges)) / mean_period(ref_edges))


def tap_intervals(ref_edges, tap_edges):
    """Intervals tap0->tap1 ... tap6->tap7 and tap7->next tap0, one row per cycle."""
    _, chain = _trace(ref_edges, tap_edges, wrap=True)
    return np.diff(chain, axis=1)


def taps_in_order(ref_edges, tap_edges):
    """True when ref0, tap0 ... tap7 follow each other by less than half a period."""
    half_period = mean_period(ref_edges) / 2
    starts, chain = _trace(ref_edges, tap_edges, wrap=False)
    steps = np.diff(np.column_stack([starts, chain]), axis=1)
    return bool(np.all((steps > 0) & (steps < half_period)))


def spacing_error(intervals, period):
    """Largest distance of any tap interval from a period over eight."""
    try:
        array = np.asarray(intervals, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"intervals are not numeric: {error}") from None
    period = _scalar("period", period, positive=True)
    array = _values("intervals", array.ravel())
    return float(np.max(np.abs(array - period / TAPS)))


# STATISTICS

def peak_to_peak(x):
    x = _values("values", x, minimum=2)
    return float(x.max() - x.min())


def edge_jitter_pp(edges, period):
    """Peak-to-peak of the edges against an ideal grid of the given period.

    Only the grid's start time is fitted (least squares, period held), so a
    frequency offset shows up as a ramp in the residual.
    """
    edges = _times("edges", edges, minimum=2)
    period = _scalar("period", period, positive=True)

    # Every edge must be the next one on the grid, else the index below is wrong.
    gaps = np.diff(edges)
    if np.any((gaps < period / 2) | (gaps > 1.5 * period)):
        raise MeasureError("edges skip or repeat a slot of the grid (consecutive edges of one clock are needed)")

    grid = np.arange(edges.size) * period
    start = np.mean(edges - grid)
    residual = edges - grid - start
    return float(residual.max() - residual.min())


def interp_steps(delays):
    """Successive differences of the interpolated-phase delays over the code."""
    return np.diff(_values("delays", delays, minimum=2))
