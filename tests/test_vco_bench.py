"""The vco bench's deck assembly and figure reading (benches/vco.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches/vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)


def test_deck_takes_leaves_from_the_netlist_and_parents_from_spice(tmp_path):
    path = tmp_path / "d.sp"
    path.write_text("* title\n.include ../spice/vco_stage.spice\n.include ../spice/vco.spice\nvdd vdd 0 1.8\n.end\n")
    lines = vco.deck(path, "/h/header.spice", "/n/cells.spice").splitlines()
    assert lines[:3] == ["* title", '.include "/h/header.spice"', '.include "/n/cells.spice"']
    assert lines[3] == f'.include "{ROOT / "spice/vco.spice"}"'
    assert lines[4:] == ["vdd vdd 0 1.8", ".end"]


def test_deck_with_an_unknown_include_fails(tmp_path):
    path = tmp_path / "d.sp"
    path.write_text("* title\n.include ../spice/nokit_cell.spice\n.end\n")
    with pytest.raises(ValueError, match="neither a leaf nor a parent"):
        vco.deck(path, "h", "n")


def test_both_bench_decks_assemble():
    for name in ("vco_window.sp", "vco_bands.sp"):
        text = vco.deck(ROOT / "benches" / name, "h", "n")
        assert "../spice/" not in text
    assert vco.WINDOW_PARAM in (ROOT / "benches/vco_bands.sp").read_text()


def test_figures_read_only_the_names_asked():
    log = "vco point 0: band 0 vctrl 0.5 V: 371.2 MHz\nf0_lo_mhz = 371.262\nother = 5\n  f0_hi_mhz = 654.289\n"
    assert vco.figures(log, ["f0_lo_mhz", "f0_hi_mhz"]) == {"f0_lo_mhz": 371.262, "f0_hi_mhz": 654.289}


def test_garbled_figure_fails():
    with pytest.raises(vco.spice.SimulationFailed, match="not a number"):
        vco.figures("overlap_pct = 7x.2\n", ["overlap_pct"])


def test_window_goes_into_the_bands_deck_once():
    text = "* t\n.param wlo=0.5 whi=1.2\n"
    assert vco.with_window(text, 0.55, 1.15) == "* t\n.param wlo=0.55 whi=1.15\n"
    with pytest.raises(ValueError):
        vco.with_window("* t\n", 0.55, 1.15)
    with pytest.raises(ValueError):
        vco.with_window(text + text, 0.55, 1.15)
