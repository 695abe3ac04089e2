"""The hold bench at one end of the temperature range: the band that the logic's search picks at the
other end, at its worst landings, drifted to this end, and where its lock points lie in vmon's window."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
from loop import corner  # noqa: E402
from model import blocks, spice  # noqa: E402

BANDS = drift.BANDS
F_TARGET = blocks.F_TARGET
ENDS = {-40.0: "cold", 125.0: "hot"}
GRID_STEP = 0.1         # V between the points of the band's curve here; 0.05 moved no lock point over 4.3 mV (doc/attempts/ci-cost.md)
GRID_REACH = 0.25       # and how far the curve reaches beyond each trip point, V
FEWEST_POINTS = 3


def other_end(temp):
    """The other end of the temperature range; a corner between the ends fails."""
    temp = float(temp)
    if temp not in ENDS:
        raise ValueError(f"the hold bench runs at -40 or 125 C, not at {temp:g} C")
    return next(end for end in ENDS if end != temp)


def header_at(text, temp):
    """The header with its one `.temp` line set to temp; a header without exactly one fails."""
    lines = text.split("\n")
    found = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*\.temp\s+\S+\s*", line, flags=re.I)]
    if len(found) != 1:
        raise ValueError(f"the header holds {len(found)} .temp lines, one expected")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines)


def largest_step(freqs):
    """The largest ratio of adjacent bands' f, from every band's f at Vmid (band 0 upward)."""
    values = np.array([math.nan if f is None else f for f in freqs], dtype=float)
    if values.shape != (BANDS,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise blocks.MeasurementFailed(f"the step needs all {BANDS} bands' f at Vmid, finite and positive")
    ratios = values[1:] / values[:-1]
    if np.any(ratios <= 1):
        raise blocks.MeasurementFailed(f"band {int(np.argmin(ratios)) + 1} is not faster than the band below at Vmid")
    return float(ratios.max())


def landings(step, target=F_TARGET):
    """The worst landings that the search leaves at Vmid, below and above the target: the search keeps
    the nearer of two counts, so a band lands up to where the target sits midway between it and its
    neighbour a step away, and one count further for the count's own rounding."""
    if not (math.isfinite(step) and step > 1):
        raise blocks.MeasurementFailed(f"a step of {step} between bands is no step")
    off = target * (step - 1) / (step + 1) + target / blocks.COUNT_CYCLES
    return {"slow": target - off, "fast": target + off}


def drifted_target(f_other, landing, target=F_TARGET):
    """The nominal band's f here at which a die that landed at `landing` at the other end locks: its
    curve is the nominal one times landing / f_other."""
    if not (math.isfinite(f_other) and f_other > 0 and math.isfinite(landing) and landing > 0):
        raise blocks.MeasurementFailed(f"no target from f {f_other} and landing {landing}")
    return f_other * target / landing


def grid(low, high):
    """The band's curve points: GRID_STEP apart, from GRID_REACH below the lower trip point to at least
    GRID_REACH above the upper one."""
    if not low < high:
        raise blocks.MeasurementFailed(f"trip points {low:.4g} and {high:.4g} V are out of order")
    count = math.ceil(round((high - low + 2 * GRID_REACH) / GRID_STEP, 9))
    return [low - GRID_REACH + k * GRID_STEP for k in range(count + 1)]


def walk(count, targets, f_vmid, read):
    """The grid's points that the lock points need, index -> f as read(index) gives it (None where a
    point has no reading), one grid step at a time in one direction.

    The lock point of a target between the readings at k and k + 1 depends on the points k - 1 to
    k + 2 alone (PCHIP), so the walk goes down from the top and stops one point past the first
    reading at or under the lower target, or up from the bottom and stops one point past the first
    reading over the upper target. It starts at the end nearer the lock points: the grid reaches
    equally far beyond both trip points, which lie about Vmid, so it goes up when the targets' mean
    lies below f at Vmid. Either way it reads FEWEST_POINTS or more, and after a point with no
    reading it reads the rest, so that readable() judges the curve as if all of it had been read."""
    low, high = min(targets), max(targets)
    upward = (low + high) / 2 < f_vmid
    found = {}
    gap = False
    for k in (range(count) if upward else reversed(range(count))):
        found[k] = read(k)
        if found[k] is None:
            gap = gap or not upward or any(f is not None for f in found.values())
            continue
        before = found.get(k - 1 if upward else k + 1)
        enough = sum(f is not None for f in found.values()) >= FEWEST_POINTS
        if gap or before is None or not enough:
            continue
        if (before > high) if upward else (before <= low):
            break
    return found


def readable(volts, freqs, low):
    """The points that have a reading. Readings may be missing at the slow end alone, below the lower
    trip point, where the divider's edges can come further apart than the edge wait."""
    missing = [f is None or not math.isfinite(f) for f in freqs]
    if all(missing):
        raise blocks.MeasurementFailed("no point of the band's curve has a reading")
    first = missing.index(False)
    if any(missing[first:]):
        raise blocks.MeasurementFailed(f"the band's curve lacks a reading at {volts[first + missing[first:].index(True)]:.4f} V")
    if first and volts[first - 1] >= low:
        raise blocks.MeasurementFailed(f"the band's curve lacks a reading at {volts[first - 1]:.4f} V, inside the window")
    return list(volts[first:]), list(freqs[first:])


def lock_point(volts, freqs, target):
    """vctrl at which the band's f(vctrl) meets target, by monotone (PCHIP) interpolation of vctrl
    over f. Beyond the curve's ends it goes on along the end interval's line, by one interval at the
    most, and fails further out. A curve of fewer than FEWEST_POINTS, with a gap or not rising fails."""
    v = np.asarray(volts, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.ndim != 1 or v.shape != f.shape or v.size < FEWEST_POINTS:
        raise blocks.MeasurementFailed(f"the band's curve needs {FEWEST_POINTS} or more (vctrl, f) pairs")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and math.isfinite(target)):
        raise blocks.MeasurementFailed("NaN or infinity in the band's curve or the target")
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise blocks.MeasurementFailed("the band's f does not rise with vctrl at every point")
    for end, inner in ((0, 1), (-1, -2)):
        beyond = target < f[0] if end == 0 else target > f[-1]
        if beyond:
            spacing = v[end] - v[inner]
            found = v[end] + (target - f[end]) * spacing / (f[end] - f[inner])
            if abs(found - v[end]) > abs(spacing):
                raise blocks.MeasurementFailed(
                    f"{target / 1e6:.2f} MHz lies beyond the curve ({f[0] / 1e6:.2f} to {f[-1] / 1e6:.2f} MHz over "
                    f"{v[0]:.3f} to {v[-1]:.3f} V) by more than one interval")
            return float(found)
    return float(PchipInterpolator(f, v)(target))


def hold_margin(locks, low, high):
    """The least distance of the lock points inside the window from low to high, V; negative outside."""
    locks = list(locks)
    if not locks or not all(math.isfinite(v) for v in locks) or not low < high:
        raise blocks.MeasurementFailed("the margin needs finite lock points and trip points in order")
    return min(min(v - low, high - v) for v in locks)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    started = time.monotonic()
    try:
        here = corner()
        other = other_end(here["temp"])
        folder = Path(os.environ["SIGNOFF_DIR"]) / f"other_{ENDS[other]}"
        folder.mkdir(exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_at(Path(os.environ["SIGNOFF_HEADER"]).read_text(), other))
        print(f"# other end: {other:g} C, from {header}, a copy of $SIGNOFF_HEADER with .temp {other:g} "
              f"in place of .temp {here['temp']:g}")

        # the search at the other end
        there = drift.bench(header, folder, temp=other, name=f"{here['name']} at {other:g} C")
        volts_there, found = drift.measure(there, points=("vmid",))
        f_other = [found[band, "vmid"] for band in range(BANDS)]
        figure("other_temp", other)
        figure("v_vmid_other", volts_there["vmid"])
        for k, f in enumerate(f_other):
            if f is not None:
                figure(f"f{k}_other_vmid_mhz", f / 1e6)
        band = drift.search(found)
        step = largest_step(f_other)
        figure("band_other", band)
        figure("step_largest", step)
        figure("f_other_vmid_mhz", f_other[band] / 1e6)
        targets = {}
        for name, landing in landings(step).items():
            figure(f"landing_{name}_mhz", landing / 1e6)
            targets[name] = drifted_target(f_other[band], landing)

        # this end
        def this_end(vmid, low, high, take):
            points = grid(low, high)
            f_vmid = take([("vmid", band, vmid)])["vmid"]
            if f_vmid is None:
                return {}
            return walk(len(points), targets.values(), f_vmid, lambda k: take([(k, band, points[k])])[k])

        low, high, vmid, read = drift.usable(drift.bench(), this_end)
        volts = grid(low, high)
        walked = sorted(k for k in read if isinstance(k, int))
        figure("v_trip_lo", low)
        figure("v_trip_hi", high)
        figure("v_vmid", vmid)
        for name, label in (("top", "usable_top_mhz"), ("bottom", "usable_bottom_mhz"), ("vmid", "f_vmid_mhz")):
            if read[name] is None:
                raise blocks.MeasurementFailed(f"no reading for {label}")
            figure(label, read[name] / 1e6)
        figure("drift_vmid_pct", 100 * (read["vmid"] / f_other[band] - 1))
        curve = readable([volts[k] for k in walked], [read[k] for k in walked], low)
        locks = {}
        for name, target in targets.items():
            locks[name] = lock_point(*curve, target)
            figure(f"v_lock_{name}", locks[name])
        figure("hold_margin_mv", 1e3 * hold_margin(locks.values(), low, high))
    except (blocks.MeasurementFailed, spice.SimulationFailed, ValueError, KeyError, OSError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# hold bench: {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
