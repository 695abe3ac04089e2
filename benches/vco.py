"""The vco bench at one corner: the pump's window (run window), then every band at its ends (run bands).

The band runs load the ring's reference output with a diode like the pump's reference unit instead of
the pump, which would double their time.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import cells, spice  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+\.\./spice/(\w+)\.spice\s*$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
WINDOW_PARAM = ".param wlo=0.5 whi=1.2"
GRID_PARAM = ".param gridn=0 glo=0.4 ghi=1.3"
WINDOW_FIGURES = ["iref_vlo_ua", "iref_vmid_ua", "iref_vhi_ua", "win_low_v", "win_high_v"]
BAND_FIGURES = [f"f{b}_{end}_mhz" for b in range(8) for end in ("lo", "hi")] + ["band_low_mhz", "band_high_mhz", "overlap_pct"]


def deck(path, header, netlist):
    """A bench deck on the corner's header and netlist: its leaves come from the netlist, its parents
    from spice/."""
    title, *lines = Path(path).read_text().splitlines()
    out = [title, f'.include "{header}"', f'.include "{netlist}"']
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
        elif match.group(1) in cells.PARENTS:
            out.append(f'.include "{ROOT / "spice" / (match.group(1) + ".spice")}"')
        elif match.group(1) not in cells.LEAVES:
            raise ValueError(f"{path}: {line.strip()} is neither a leaf nor a parent")
    return "\n".join(out) + "\n"


def figures(log, names):
    """The `name = number` lines that a run echoed, for the names given; a garbled number fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise spice.SimulationFailed(f"{match.group(1)} = {match.group(2)} is not a number") from None
    return found


def notes(log, prefix):
    return [f"# {line.strip()}" for line in log.splitlines() if line.strip().startswith(prefix)]


def with_window(text, low, high):
    if text.count(WINDOW_PARAM) != 1:
        raise ValueError(f"the bands deck needs one line `{WINDOW_PARAM}`")
    return text.replace(WINDOW_PARAM, f".param wlo={low:.6g} whi={high:.6g}")


def with_grid(text, count, low, high):
    """The bands deck run on count evenly spaced vctrl points from low to high in every band."""
    if count < 2 or not low < high:
        raise ValueError(f"a grid needs two or more points from low to high, not {count} from {low} to {high}")
    if text.count(GRID_PARAM) != 1:
        raise ValueError(f"the bands deck needs one line `{GRID_PARAM}`")
    return text.replace(GRID_PARAM, f".param gridn={count} glo={low:.6g} ghi={high:.6g}")


def window(folder, header, netlist):
    """Run window: its figures, or SimulationFailed when the pump has no window across vmid."""
    log = spice.run(folder, "window", deck(ROOT / "benches/vco_window.sp", header, netlist))
    print("\n".join(notes(log, "vco window:")))
    found = figures(log, WINDOW_FIGURES)
    if "win_low_v" not in found or "win_high_v" not in found:
        raise spice.SimulationFailed("no pump window across vmid, so no band is judged")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        window_figures = window(folder, header, netlist)
        text = with_window(deck(ROOT / "benches/vco_bands.sp", header, netlist), window_figures["win_low_v"],
                           window_figures["win_high_v"])
        log = spice.run(folder, "bands", text)
        print("\n".join(notes(log, "vco point")))
        bands = figures(log, BAND_FIGURES)
    except (spice.SimulationFailed, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    for name in WINDOW_FIGURES:
        print(f"{name} = {window_figures[name]:.6g}  $ run window")
    for name in BAND_FIGURES:
        if name in bands:
            print(f"{name} = {bands[name]:.6g}  $ run bands")
    return 0


if __name__ == "__main__":
    sys.exit(main())
