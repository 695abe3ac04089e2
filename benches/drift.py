"""The drift bench at one corner: every band at vmon's two thresholds and at Vmid, and the band the
logic's search picks there (make drift, at both ends of the temperature range)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import PARENTS, ROOT, block_bench, corner  # noqa: E402
from model import blocks, cells, spice  # noqa: E402

BANDS = 8
POINTS = ("vlo", "vmid", "vhi")
USABLE_INSET = 0.05     # the usable coverage is read this far inside vmon's trip points, V


def bench(header=None, folder=None, **changes):
    """The block bench at signoff's corner; a bench at another temperature passes its own copy of the
    header, its own folder and the corner's changes (temp)."""
    files = [header or os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
             *(ROOT / "spice" / f"{name}.spice" for name in PARENTS)]
    return block_bench(files, {**corner(), **changes}, Path(folder or os.environ["SIGNOFF_DIR"]))


def measure(setup, points=POINTS):
    """f at each point of each band, band 0 upward, in one oscillator run; a point whose divider gives
    no edge within the wait is None."""
    volts = {}
    if {"vlo", "vhi"} & set(points):
        volts["vlo"], volts["vhi"] = blocks.window_thresholds(setup)
    oscillator = start(setup)
    try:
        volts["vmid"] = oscillator.vmid
        found = read(oscillator, [((band, point), band, volts[point]) for band in range(BANDS) for point in points])
    finally:
        oscillator.close()
    return volts, found


def start(setup):
    """The oscillator path in band 0 near Vmid, from its DC point."""
    return blocks.Oscillator(setup, 0, cells.VMID_RATIO * setup.corner.vdd)


def read(oscillator, requests):
    """key -> f for each (key, band, vctrl) in order; a point whose divider gives no edge within the
    wait is None."""
    found = {}
    for key, band, vctrl in requests:
        try:
            found[key] = oscillator.frequency(band, vctrl)
        except blocks.MeasurementFailed as error:
            print(f"# {error}")
            found[key] = None
    return found


def usable(setup, more):
    """vmon's trip points, Vmid, and in one oscillator run the usable coverage ("top": band 7 at the
    upper trip point less USABLE_INSET; "bottom": band 0 at the lower one plus USABLE_INSET), then
    what more(vmid, low, high, take) reads, where take(requests) reads further requests in the same
    run and returns their f as read() does."""
    low, high = blocks.window_thresholds(setup)
    oscillator = start(setup)
    try:
        vmid = oscillator.vmid
        found = read(oscillator, [("top", 7, high - USABLE_INSET), ("bottom", 0, low + USABLE_INSET)])

        def take(requests):
            taken = read(oscillator, requests)
            found.update(taken)
            return taken

        more(vmid, low, high, take)
    finally:
        oscillator.close()
    return low, high, vmid, found


def search(found):
    """The logic's band at Vmid from the counts, band 0 upward."""
    counts = []
    for band in range(BANDS):
        if found[band, "vmid"] is None:
            raise blocks.MeasurementFailed(f"band {band} has no reading at Vmid, so the search fails there")
        counts.append(blocks.count(found[band, "vmid"]))
        chosen = blocks.pick_band(counts)
        if chosen is not None:
            return chosen
    raise blocks.MeasurementFailed("the search ran past band 7")


def main():
    try:
        setup = bench()
        volts, found = measure(setup)
        chosen = search(found)
    except (blocks.MeasurementFailed, spice.SimulationFailed, ValueError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        return 1
    for point in POINTS:
        print(f"v_{point} = {volts[point]:.6g}")
    for (band, point), f in found.items():
        if f is not None:
            print(f"f{band}_{point}_mhz = {f / 1e6:.6g}")
    print(f"band_vmid = {chosen}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
