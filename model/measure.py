"""Measurements on sampled waveforms for the PLL benches.

Every function raises ValueError on input that it cannot measure, never returning a guess.
"""

import numpy as np

EDGES = ("rise", "fall", "both")


def _waveform(t, v):
    """Validate a sampled waveform; return it as two float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} != {v.size})")
    if t.size < 2:
        raise ValueError(f"need at least 2 samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("time does not advance")
    return t, v


def _edges(times, name):
    """Validate a sequence of edge times (finite, strictly increasing)."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name} contains NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return times


def _window(times, start, stop):
    """Edge times within [start, stop] (either bound may be None)."""
    keep = np.ones(times.size, dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation between samples.

    A sample counts as high when v > level, so rising and falling
    crossings strictly alternate. edge is "rise", "fall" or "both".
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    t, v = _waveform(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    high = v > level
    step = np.diff(high.astype(np.int8))
    if edge == "rise":
        i = np.flatnonzero(step == 1)
    elif edge == "fall":
        i = np.flatnonzero(step == -1)
    else:
        i = np.flatnonzero(step != 0)
    # v[i] and v[i + 1] lie on opposite sides of level, so v[i + 1] != v[i].
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings within [start, stop].

    (number of rising edges - 1) / (last edge - first edge).
    """
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    if rises.size < 2:
        raise ValueError(f"need at least 2 rising edges, got {rises.size}")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty(t, v, level, start=None, stop=None):
    """Mean duty cycle in percent over the whole periods within [start, stop].

    Periods run from one rising crossing to the next; the time high is
    rising to falling crossing. Duty = total time high / total time.
    """
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    if rises.size < 2:
        raise ValueError(f"need a whole period (2 rising edges), got {rises.size}")
    falls = crossings(t, v, level, "fall")
    # Crossings alternate, so exactly one fall lies between two rises.
    k = np.searchsorted(falls, rises[:-1], side="right")
    high = falls[k] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def transition(t, v, low, high, edge="rise", start=None, stop=None):
    """Mean time of the rising (or falling) transitions between levels low and high.

    A rising transition runs from the last rising crossing of low to each
    rising crossing of high within [start, stop]; a falling one from each
    falling crossing of high within [start, stop] to the next falling
    crossing of low. A transition that another crossing of the far level
    interrupts is not counted.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ValueError(f"need finite levels with low < high, got {low} and {high}")
    at_low = crossings(t, v, low, edge)
    at_high = crossings(t, v, high, edge)
    if edge == "rise":
        ends = _window(at_high, start, stop)
        k = np.searchsorted(at_low, ends) - 1
        valid = k >= 0
        begins = at_low[k[valid]]
        ends = ends[valid]
        previous = np.searchsorted(at_high, ends) - 1
        valid = previous < 0
        valid |= at_high[np.maximum(previous, 0)] < begins
    else:
        begins = _window(at_high, start, stop)
        k = np.searchsorted(at_low, begins)
        valid = k < at_low.size
        begins = begins[valid]
        ends = at_low[k[valid]]
        following = np.searchsorted(at_high, begins, side="right")
        valid = following >= at_high.size
        valid |= at_high[np.minimum(following, at_high.size - 1)] > ends
    durations = (ends - begins)[valid]
    if durations.size == 0:
        raise ValueError(f"no whole {edge} transition between {low} and {high} in the window")
    return float(np.mean(durations))


def pair_edges(t_ref, t_div, period=None):
    """Pair each reference edge with the nearest div edge within half a period.

    period is the reference period (default: the median reference edge
    spacing). Unpaired reference edges are dropped; a div edge nearest
    to two reference edges stays with the closer one. Returns index
    arrays (i_ref, i_div) of the pairs, in time order.
    """
    t_ref = _edges(t_ref, "t_ref")
    t_div = _edges(t_div, "t_div")
    if period is None:
        if t_ref.size < 2:
            raise ValueError("need 2 reference edges to estimate the period")
        period = float(np.median(np.diff(t_ref)))
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")
    if t_div.size == 0 or t_ref.size == 0:
        raise ValueError("no edges to pair")
    j = np.searchsorted(t_div, t_ref)
    before = np.clip(j - 1, 0, t_div.size - 1)
    after = np.clip(j, 0, t_div.size - 1)
    pick_after = np.abs(t_div[after] - t_ref) < np.abs(t_div[before] - t_ref)
    nearest = np.where(pick_after, after, before)
    dist = np.abs(t_div[nearest] - t_ref)
    ok = dist < period / 2
    i_ref, i_div, dist = np.flatnonzero(ok), nearest[ok], dist[ok]
    if i_ref.size == 0:
        raise ValueError("no div edge lies within half a period of a reference edge")
    # One reference edge per div edge: the closest of those that claim it.
    order = np.lexsort((dist, i_div))
    first = np.r_[True, np.diff(i_div[order]) != 0]
    keep = np.sort(order[first])
    return i_ref[keep], i_div[keep]


def phase_errors(t_ref, t_div, period=None):
    """Phase errors at the PFD inputs: e[k] = t_div[k] - t_ref[k], in seconds.

    Positive when div lags ref. Edges are paired by pair_edges.
    """
    i_ref, i_div = pair_edges(t_ref, t_div, period)
    return np.asarray(t_div, dtype=float)[i_div] - np.asarray(t_ref, dtype=float)[i_ref]


def acquisition_time(t_ref, t_div, tolerance, held):
    """Time from the first reference edge to the first one after which every phase error stays within
    tolerance: the edge after the last miss.

    A reference edge with no div edge within half a period is a miss. None when any of the last
    `held` reference edges misses, so that the run has not shown acquisition.
    """
    t_ref = _edges(t_ref, "t_ref")
    t_div = _edges(t_div, "t_div")
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    if int(held) != held or held < 1:
        raise ValueError(f"held must be a positive integer, got {held}")
    if t_ref.size < held + 1:
        raise ValueError(f"{t_ref.size} reference edges, more than {int(held)} needed")
    if t_div.size == 0:
        raise ValueError("no div edges")
    spacing = np.diff(t_ref)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise ValueError("the reference edges are not evenly spaced: one is missing or stray")
    within = np.zeros(t_ref.size, dtype=bool)
    j = np.searchsorted(t_div, t_ref)
    nearest = np.minimum(np.abs(t_div[np.clip(j - 1, 0, t_div.size - 1)] - t_ref),
                         np.abs(t_div[np.clip(j, 0, t_div.size - 1)] - t_ref))
    # pair_edges refuses a sequence with no pair at all, which here is a run never acquired
    if np.any(nearest < period / 2):
        i_ref, i_div = pair_edges(t_ref, t_div, period)
        within[i_ref] = np.abs(t_div[i_div] - t_ref[i_ref]) <= tolerance
    if not within[-int(held):].all():
        return None
    outside = np.flatnonzero(~within)
    return float(t_ref[outside[-1] + 1] - t_ref[0]) if outside.size else 0.0


def _last(errors, last):
    """The last N of a phase-error sequence; fewer than N is an error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be a 1-D array")
    if int(last) != last or last < 1:
        raise ValueError(f"last must be a positive integer, got {last}")
    last = int(last)
    if errors.size < last:
        raise ValueError(f"need at least {last} phase errors, got {errors.size}")
    tail = errors[-last:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("phase errors contain NaN or infinity")
    return tail


def static_phase_error(errors, last=20):
    """Mean of the last N phase errors: the loop's static phase error (signed)."""
    return float(np.mean(_last(errors, last)))


def lock_error(errors, last=20):
    """Largest |e| over the last N phase errors (lock_err in the loop bench)."""
    return float(np.max(np.abs(_last(errors, last))))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of 1-D arrays.

    Layout: for each vector a scale (time) column then a value column,
    whitespace separated. An optional header line (set wr_vecnames)
    names the columns; a header with a single scale column is read as
    the wr_singlescale layout. The scale is returned under its header
    name ("time" when there is no header), each vector under its name,
    or under names[k], or "v1", "v2", ... . Repeated scale columns must
    match the first. Raises FileNotFoundError for a missing file and
    ValueError for an empty file, a wrong column count, non-numeric
    text, NaN or infinity.
    """
    with open(path) as f:
        lines = [(n, line.split()) for n, line in enumerate(f, 1)]
    lines = [(n, cols) for n, cols in lines if cols]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = None
    if not any(_is_number(c) for c in lines[0][1]):
        header = lines.pop(0)[1]
    if not lines:
        raise ValueError(f"{path}: no data rows")

    width = len(header) if header is not None else len(lines[0][1])
    rows = []
    for n, cols in lines:
        try:
            row = [float(c) for c in cols]
        except ValueError:
            raise ValueError(f"{path}:{n}: non-numeric text: {' '.join(cols)!r}") from None
        if len(row) != width:
            raise ValueError(f"{path}:{n}: {len(row)} columns, expected {width}")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        n = lines[int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])][0]
        raise ValueError(f"{path}:{n}: NaN or infinity in data")

    paired = header is None or (
        len(header) % 2 == 0 and all(h == header[0] for h in header[0::2])
    )
    if paired:
        if width % 2:
            raise ValueError(f"{path}: {width} columns, expected scale/value pairs")
        scale, values = data[:, 0], data[:, 1::2]
        for k in range(2, width, 2):
            if not np.array_equal(data[:, k], scale):
                raise ValueError(f"{path}: scale column {k + 1} differs from column 1")
        found = header[1::2] if header else None
    else:
        if width < 2 or header[0] in header[1:]:
            raise ValueError(f"{path}: header does not match a wrdata layout: {header}")
        scale, values = data[:, 0], data[:, 1:]
        found = header[1:]

    count = values.shape[1]
    if names is not None:
        names = list(names)
        if len(names) != count:
            raise ValueError(f"{path}: {count} vectors, {len(names)} names given")
    elif found is not None:
        names = list(found)
    else:
        names = [f"v{k + 1}" for k in range(count)]
    scale_name = header[0] if header else "time"
    if len(set(names) | {scale_name}) != count + 1:
        raise ValueError(f"{path}: repeated column names: {[scale_name] + names}")

    out = {scale_name: scale}
    out.update({name: values[:, k] for k, name in enumerate(names)})
    return out


def mean_over(t, y, start, stop):
    """Time average of a sampled quantity over [start, stop] (trapezoids, samples interpolated at the ends).

    For a supply current this is the current whose product with the supply voltage is the power.
    """
    t, y = _waveform(t, y)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError(f"the window [{start}, {stop}] is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window [{start}, {stop}] reaches outside the waveform [{t[0]}, {t[-1]}]")
    inside = (t > start) & (t < stop)
    tt = np.r_[start, t[inside], stop]
    yy = np.r_[np.interp(start, t, y), y[inside], np.interp(stop, t, y)]
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2) / (stop - start))
