"""The ring bench at one corner: the four stages with vco_vi, loaded by the shaper as in the pll, and
the usable coverage inside vmon's trip points (with --bands, every band at Vmid too), read through
the divider."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
from loop import PARENTS, ROOT, block_bench, corner  # noqa: E402
from model import blocks, cells, spice  # noqa: E402

BANDS = drift.BANDS


def defined(text):
    """The subcircuits that a netlist defines, by name."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.I | re.M)}


def includes(netlist_text, leaves=cells.LEAVES):
    """The leaves' own schematics that the netlist lacks, then the parents."""
    have = defined(netlist_text)
    missing = [ROOT / "spice" / f"{leaf}.spice" for leaf in leaves if leaf not in have]
    return [*missing, *(ROOT / "spice" / f"{name}.spice" for name in PARENTS)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bands", action="store_true", help="every band at Vmid as well (bench ring_bands)")
    bands = range(BANDS) if parser.parse_args().bands else range(0)
    started = time.monotonic()
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        files = [os.environ["SIGNOFF_HEADER"], netlist, *includes(netlist.read_text())]
        setup = block_bench(files, corner(), Path(os.environ["SIGNOFF_DIR"]))
        low, high, vmid, read = drift.usable(setup, lambda vmid, low, high, take: take([(band, band, vmid) for band in bands]))
        print(f"v_trip_lo = {low:.6g}")
        print(f"v_trip_hi = {high:.6g}")
        print(f"v_vmid = {vmid:.6g}")
        for key, label in (("top", "f_top_mhz"), ("bottom", "f_bottom_mhz")):
            if read[key] is None:
                raise blocks.MeasurementFailed(f"no reading for {label}")
            print(f"{label} = {read[key] / 1e6:.6g}")
        for band in bands:
            if read[band] is not None:
                print(f"f{band}_vmid_mhz = {read[band] / 1e6:.6g}")
    except (blocks.MeasurementFailed, spice.SimulationFailed, ValueError, KeyError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# ring bench: {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
