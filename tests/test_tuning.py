"""The tuning bench's point reading, band figures and table (benches/tuning.py)."""

import importlib.util
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("tuning", ROOT / "benches/tuning.py")
tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning)

POINTS = (CASES / "tuning_points.log").read_text()
ENDS = [0.5, 1.2]


def test_points_read_every_band_in_order():
    curves = tuning.points(POINTS, ENDS)
    assert len(curves) == 8
    assert curves[0] == [371.338, 654.271]
    assert curves[3] == [513.183, 897.489]
    assert curves[7] == [628.586, 1115.47]


def test_a_failed_point_fails():
    with pytest.raises(tuning.spice.SimulationFailed, match="read no /32 period"):
        tuning.points(POINTS.replace("513.183 MHz", "0 MHz"), ENDS)


def test_a_missing_point_fails():
    lines = [line for line in POINTS.splitlines() if not line.startswith("vco point 9:")]
    with pytest.raises(tuning.spice.SimulationFailed, match="missing"):
        tuning.points("\n".join(lines), ENDS)
    with pytest.raises(tuning.spice.SimulationFailed, match="missing"):
        tuning.points("", ENDS)


def test_a_garbled_point_fails():
    with pytest.raises(tuning.spice.SimulationFailed, match="unreadable"):
        tuning.points(POINTS.replace("897.489 MHz", "89x.489 MHz"), ENDS)


def test_a_point_off_the_grid_fails():
    with pytest.raises(tuning.spice.SimulationFailed, match="not band 2"):
        tuning.points(POINTS.replace("point 5: band 2", "point 5: band 3"), ENDS)
    with pytest.raises(tuning.spice.SimulationFailed, match="not band"):
        tuning.points(POINTS, [0.5, 1.1])
    with pytest.raises(tuning.spice.SimulationFailed, match="out of the grid or repeated"):
        tuning.points(POINTS + "vco point 4: band 2 vctrl 0.5 V: 477.442 MHz\n", ENDS)


def test_band_figures_known_answer():
    corner, (low, high), grid, curves = tuning.read_table(CASES / "tuning_linear.txt")
    assert (corner, low, high, grid) == ("linear", 0.5, 1.1, [0.4, 0.8, 1.2])
    found = tuning.band_figures(grid, curves, low, high)
    assert len(found) == 24
    # mid-window 0.8 V is a grid point: Kv from its neighbours, (280 + 40 band) MHz over 0.8 V
    for band in range(8):
        assert found[f"kv_b{band}_mhz_per_v"] == pytest.approx(350 + 50 * band)
    assert found["b0_low_mhz"] == pytest.approx(330)
    assert found["b0_high_mhz"] == pytest.approx(540)
    assert found["b7_low_mhz"] == pytest.approx(720 + 260 / 4)
    assert found["b7_high_mhz"] == pytest.approx(980 + 0.75 * 300)


def test_kv_between_grid_points_and_its_sign():
    grid = [0.4, 0.5, 0.6, 0.7]
    rising = [300, 320, 360, 420]
    assert tuning.slope(grid, rising, 0.55) == pytest.approx(400)
    assert tuning.slope(grid, rising, 0.5) == pytest.approx(300)
    assert tuning.slope(grid, rising[::-1], 0.55) == pytest.approx(-400)
    assert tuning.at(grid, rising, 0.65) == pytest.approx(390)
    with pytest.raises(ValueError):
        tuning.slope(grid, rising, 0.4)
    with pytest.raises(ValueError):
        tuning.at(grid, rising, 0.75)


def test_table_round_trip(tmp_path):
    curves = tuning.points(POINTS, ENDS)
    path = tmp_path / "tuning_tt.txt"
    tuning.write_table(path, "tt", ENDS, curves, 0.5, 1.2)
    assert tuning.read_table(path) == ("tt", (0.5, 1.2), ENDS, curves)


@pytest.mark.parametrize("name, message", [("tuning_nowindow.txt", "no window"),
                                           ("tuning_garbled.txt", "unreadable line")])
def test_a_bad_table_fails(name, message):
    with pytest.raises(tuning.BadTable, match=message):
        tuning.read_table(CASES / name)


def test_a_short_or_misnamed_table_fails(tmp_path):
    text = (CASES / "tuning_linear.txt").read_text()
    path = tmp_path / "tuning_tt.txt"
    path.write_text(text.replace("5 1.2 1080\n", ""))
    with pytest.raises(tuning.BadTable, match="one grid"):
        tuning.read_table(path)
    path.write_text(text.replace("5 1.2 1080\n", "5 1.2 -1080\n"))
    with pytest.raises(tuning.BadTable, match="positive"):
        tuning.read_table(path)
    other = tmp_path / "bands.txt"
    other.write_text(text)
    with pytest.raises(tuning.BadTable, match="not a tuning"):
        tuning.read_table(other)
    with pytest.raises(OSError):
        tuning.read_table(tmp_path / "tuning_ss.txt")


def test_plot_draws_one_small_png(tmp_path):
    pytest.importorskip("matplotlib")
    png = tmp_path / "tuning.png"
    tuning.plot(png, [CASES / "tuning_linear.txt"] * 3)
    width, height = struct.unpack(">II", png.read_bytes()[16:24])
    assert (width, height) == (900, 351)
