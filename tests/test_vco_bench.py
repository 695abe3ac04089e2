"""The vco bench's deck assembly and figure reading (benches/vco.py), and its bands deck's reading on ideal stand-ins."""

import importlib.util
import re
import subprocess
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


# the bands deck's reading on ideal stand-ins: the ring at ring_mhz(band, vctrl), div at a 32nd of it
STAND_IN = """.param vdd=1.8
.param band={{(b0v + 2*b1v + 4*b2v)/vdd}}
.param fr={{300e6*(1 + 0.25*band)*vcv/0.5}}
vdd vdd 0 {{vdd}}
vddv vddv 0 {{vdd}}
rvddv vddv 0 1k
voutp outp 0 pulse(0 {{vdd}} 0.05n 20p 20p {{0.5/fr - 20p}} {{1/fr}})
voutn outn 0 pulse({{vdd}} 0 0.05n 20p 20p {{0.5/fr - 20p}} {{1/fr}})
vdiv div 0 pulse(0 {{vdd}} 1.3n 20p 20p {{{high}/fr - 20p}} {{{period}/fr}})
"""


def ring_mhz(band, vctrl):
    return 300 * (1 + 0.25 * band) * vctrl / 0.5


def run_bands(tmp_path, text, high=16, period=32):
    """The bench's parameters and .control block around the stand-ins, in ngspice."""
    start, circuit, control = text.index(".param wlo="), text.index("vdd vdd 0 {vdd}"), text.index(".control")
    lines = ["* vco bands on ideal stand-ins", text[start:circuit], STAND_IN.format(high=high, period=period),
             ".options method=trap", text[control:]]
    path = tmp_path / "bands.sp"
    path.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def test_bands_read_the_ring_through_div(tmp_path):
    log = run_bands(tmp_path, vco.with_window((ROOT / "benches/vco_bands.sp").read_text(), 0.55, 1.1))
    found = vco.figures(log, vco.BAND_FIGURES)
    for band in range(8):
        assert found[f"f{band}_lo_mhz"] == pytest.approx(ring_mhz(band, 0.55), rel=1e-4)
        assert found[f"f{band}_hi_mhz"] == pytest.approx(ring_mhz(band, 1.1), rel=1e-4)
    assert found["band_low_mhz"] == pytest.approx(330, rel=1e-4)
    assert found["band_high_mhz"] == pytest.approx(1815, rel=1e-4)
    # least overlap at bands 0 and 1: (660 - 412.5)/(660 - 330)
    assert found["overlap_pct"] == pytest.approx(75, rel=1e-4)
    assert len(re.findall(r"(?m)^vco point \d+: .* 5 div edges", log)) == 16


def test_a_div_of_the_wrong_ratio_gives_no_band(tmp_path):
    log = run_bands(tmp_path, (ROOT / "benches/vco_bands.sp").read_text(), high=8, period=16)
    assert vco.figures(log, vco.BAND_FIGURES) == {}
    assert len(re.findall(r"(?m)^vco point \d+: band \d+ vctrl \S+ V: 0 MHz", log)) == 16


def test_the_tuning_grid_reads_every_point(tmp_path):
    text = vco.with_grid((ROOT / "benches/vco_bands.sp").read_text(), 3, 0.4, 1.2)
    log = run_bands(tmp_path, text)
    assert vco.figures(log, vco.BAND_FIGURES) == {}
    points = [(int(b), float(v), float(f)) for b, v, f in re.findall(r"(?m)^vco point \d+: band (\S+) vctrl (\S+) V: (\S+) MHz", log)]
    assert [(b, v) for b, v, _ in points] == [(b, v) for b in range(8) for v in (0.4, 0.8, 1.2)]
    for band, vctrl, f in points:
        assert f == pytest.approx(ring_mhz(band, vctrl), rel=1e-4)
