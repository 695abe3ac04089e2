"""The tuning bench at one corner: f_out against vctrl in every band, read through the /32 output."""

import math
import os
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco  # noqa: E402
from vco import ROOT, spice  # noqa: E402

BANDS = 8
GRID = [round(0.325 + 0.175 * i, 3) for i in range(7)]
TARGET_MHZ = 640
POINT = re.compile(r"^vco point (\S+): band (\S+) vctrl (\S+) V: (\S+) MHz")
COLUMNS = ["band", "vctrl_v", "f_mhz"]


class BadTable(ValueError):
    pass


def points(log, grid=GRID):
    """f_mhz[band][i] at grid[i] from the bands deck's point lines; a missing, garbled, misplaced or
    failed point (0 MHz, no whole /32 period read) fails."""
    found = {}
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            k, band, vctrl, f_mhz = int(match.group(1)), int(match.group(2)), float(match.group(3)), float(match.group(4))
        except ValueError:
            raise spice.SimulationFailed(f"unreadable point line: {line.strip()}") from None
        count = len(grid)
        if not 0 <= k < BANDS * count or k in found:
            raise spice.SimulationFailed(f"point {k} is out of the grid or repeated")
        if band != k // count or abs(vctrl - grid[k % count]) > 1e-6:
            raise spice.SimulationFailed(f"point {k} ran band {band} at {vctrl} V, not band {k // count} at {grid[k % count]:.6g} V")
        if not math.isfinite(f_mhz) or f_mhz <= 0:
            raise spice.SimulationFailed(f"point {k} (band {band}, {vctrl} V) read no /32 period")
        found[k] = f_mhz
    missing = [k for k in range(BANDS * len(grid)) if k not in found]
    if missing:
        raise spice.SimulationFailed(f"{len(missing)} grid points missing from the log, the first {missing[0]}")
    return [[found[band * len(grid) + i] for i in range(len(grid))] for band in range(BANDS)]


def at(grid, f, v):
    """f at v, linear between grid points."""
    if not grid[0] - 1e-9 <= v <= grid[-1] + 1e-9:
        raise ValueError(f"{v} V is off the grid {grid[0]:.6g} .. {grid[-1]:.6g} V")
    i = max(j for j in range(len(grid) - 1) if grid[j] <= v + 1e-9)
    return f[i] + (f[i + 1] - f[i]) * (v - grid[i]) / (grid[i + 1] - grid[i])


def slope(grid, f, v):
    """df/dv at v from the grid points on either side of it (its neighbours when v is a grid point)."""
    below = [j for j in range(len(grid)) if grid[j] < v - 1e-9]
    above = [j for j in range(len(grid)) if grid[j] > v + 1e-9]
    if not below or not above:
        raise ValueError(f"{v} V needs grid points on both sides")
    lo, hi = below[-1], above[0]
    return (f[hi] - f[lo]) / (grid[hi] - grid[lo])


def band_figures(grid, curves, low, high):
    """Each band's frequency at the window's ends and its Kv at mid-window."""
    mid = (low + high) / 2
    out = {}
    for band, f in enumerate(curves):
        out[f"b{band}_low_mhz"] = at(grid, f, low)
        out[f"b{band}_high_mhz"] = at(grid, f, high)
        out[f"kv_b{band}_mhz_per_v"] = slope(grid, f, mid)
    return out


def write_table(path, corner, grid, curves, low, high):
    lines = [f"# tuning bench at {corner}: f_out as 32 x the /32 output, ring extracted, shaper and divider from the schematic",
             f"# window {low:.6g} {high:.6g}", " ".join(COLUMNS)]
    lines += [f"{band} {v:.6g} {f:.6g}" for band, f_band in enumerate(curves) for v, f in zip(grid, f_band)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """(corner, window, grid, curves) from a table that write_table wrote; anything else fails."""
    path = Path(path)
    match = re.fullmatch(r"tuning_(\w+)\.txt", path.name)
    if not match:
        raise BadTable(f"{path}: not a tuning_<corner>.txt table")
    window, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or (line.startswith("#") and fields[1:2] != ["window"]):
            continue
        try:
            if fields[:2] == ["#", "window"] and len(fields) == 4:
                window = (float(fields[2]), float(fields[3]))
            elif fields == COLUMNS:
                continue
            elif len(fields) == 3:
                rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
            else:
                raise ValueError
        except ValueError:
            raise BadTable(f"{path}:{number}: unreadable line {line!r}") from None
    if window is None or not window[0] < window[1]:
        raise BadTable(f"{path}: no window line")
    grid = sorted({v for _, v, _ in rows})
    curves = [[f for b, _, f in sorted(r for r in rows if r[0] == band)] for band in range(BANDS)]
    if len(grid) < 2 or len(rows) != BANDS * len(grid) or any(len(c) != len(grid) for c in curves):
        raise BadTable(f"{path}: not every band on one grid of two or more points")
    if not all(math.isfinite(f) and f > 0 for c in curves for f in c):
        raise BadTable(f"{path}: a frequency that is not a positive number")
    return match.group(1), window, grid, curves


def run_name():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git"
    return f"make tuning-plot at {commit}, {date.today().isoformat()}"


def plot(png, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    read = [read_table(table) for table in tables]
    fig, axes = plt.subplots(1, len(read), figsize=(10, 3.9), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, (corner, (low, high), grid, curves) in zip(axes[0], read):
        axis.axvspan(low, high, color="0.92", lw=0)
        axis.axhline(TARGET_MHZ, color="k", lw=0.6, ls="--")
        for band, f in enumerate(curves):
            axis.plot(grid, f, ".-", ms=3, lw=0.9, color=colours(band / (BANDS - 1)), label=f"band {band}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("f_out (MHz)", fontsize=8)
    axes[0][0].legend(fontsize=6, ncol=2, loc="upper left")
    corners = ", ".join(corner for corner, *_ in read)
    fig.suptitle(f"bench tuning at {corners}, {run_name()}: ring (vco_stage, vco_vi) extracted, shaper and divider from the schematic;\n"
                 f"shaded, the pump's window (extracted pump) as the vco bench judges the bands; dashed, 640 MHz",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        window = vco.window(folder, header, netlist)
        low, high = window["win_low_v"], window["win_high_v"]
        text = vco.with_grid(vco.deck(ROOT / "benches/vco_bands.sp", header, netlist), len(GRID), GRID[0], GRID[-1])
        log = spice.run(folder, "tuning", text)
        print("\n".join(vco.notes(log, "vco point")))
        curves = points(log)
        figures = band_figures(GRID, curves, low, high)
        write_table(folder / f"tuning_{corner}.txt", corner, GRID, curves, low, high)
    except (spice.SimulationFailed, ValueError, OSError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        return 1
    print(f"win_low_v = {low:.6g}  $ run window")
    print(f"win_high_v = {high:.6g}  $ run window")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}  $ run tuning")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--plot"] and len(sys.argv) > 3:
        try:
            plot(sys.argv[2], sys.argv[3:])
        except BadTable as error:
            sys.exit(f"tuning plot failed: {error}")
    else:
        sys.exit(main())
