"""Known-answer and garbled-input tests for benches/logic/bands.py."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("bands", ROOT / "benches/logic/bands.py")
bands = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bands)

LINEAR = (CASES / "logic_bands_linear.txt").read_text()
LOCK = (CASES / "logic_lock_linear.txt").read_text()
PUMP = (CASES / "logic_pump_linear.txt").read_text()
MHZ = 1e6


def config(tmp_path, figures, lock=LOCK, pump=PUMP, **loop):
    """A generator input with one corner (tt) read from the texts given."""
    (tmp_path / "vco_tt.txt").write_text(figures)
    (tmp_path / "model_tt.txt").write_text(lock)
    (tmp_path / "pfdcp_tt.txt").write_text(pump)
    values = {"bench_shares": "[0.31, 0.472, 0.64]", "pump_headroom_v": 0.2, "r_kohm": 4.46,
              "c1_pf": 178.2, "c2_pf": 11.27, "kv_curvature": '"measured"'}
    values.update(loop)
    text = (f'limits = "{ROOT / "signoff/pll.limits.toml"}"\n'
            f'[figures]\ntt = ["{tmp_path / "vco_tt.txt"}", "{tmp_path / "model_tt.txt"}"]\n'
            f'[pump_figures]\ntt = "{tmp_path / "pfdcp_tt.txt"}"\n[loop]\n'
            + "".join(f"{k} = {v}\n" for k, v in values.items())
            + "[hold]\nvmid_share = 0.47222222\ntau_us = 2.0\n"
            "[vmon]\nlow_share = 0.306\nhigh_share = 0.639\nhysteresis_mv = 10.0\ndelay_ns = 5.0\n"
            "[ring]\nstart_delay_us = 5.0\n[pfd]\nreset_ps = 200.0\n"
            "[simulation]\nref_period_ns = 50.0\npump_step_ns = 2.0\nmoving_step_ns = 10.0\n"
            "idle_step_ns = 40.0\n")
    path = tmp_path / "plant.toml"
    path.write_text(text)
    return path


def test_linear_bands_known_answer(tmp_path):
    # every band 100 MHz over 0.5-1.2 V (142.857 MHz/V); band 2 printed at 0.558, 0.8496 and 1.152 V
    # on 600 + 142.857 (v - 0.5) - 100 (v - 0.5)(v - 1.2) MHz, so curvature -100 / 142.857 = -0.7 /V
    _, corners = bands.build(config(tmp_path, LINEAR), ROOT)
    table = corners[0]
    assert table["vdd"] == 1.8
    assert table["lock_band"] == 2
    assert table["curvature"] == pytest.approx(-0.7, abs=2e-5)
    assert table["curve"][5] == pytest.approx(-100e6, rel=1e-4)
    assert bands.band_hz(table, 0, 0.5) == pytest.approx(400 * MHZ)
    assert bands.band_hz(table, 7, 1.2) == pytest.approx(1200 * MHZ)
    # inside: 400 + 50 + 100 * 0.35 * 0.35 = 462.25 MHz; a sign slip gives 437.75
    assert bands.band_hz(table, 0, 0.85) == pytest.approx(462.25 * MHZ, abs=0.01 * MHZ)
    # beyond the window: straight with the end's slope, 142.857 -/+ 100 * 0.7 MHz/V
    assert bands.band_hz(table, 0, 1.3) == pytest.approx(507.286 * MHZ, abs=0.01 * MHZ)
    assert bands.band_hz(table, 0, 0.4) == pytest.approx(378.714 * MHZ, abs=0.01 * MHZ)
    assert table["lock_error_pct"] == pytest.approx([0.0, 0.0, 0.0], abs=0.001)


def test_measured_ring_known_answer(tmp_path):
    # a tt vco bench's figures: band 1 runs 432.786 .. 756.389 MHz (462.29 MHz/V); over
    # (v - 0.5)(v - 1.2) = -0.037236, -0.1225, -0.031296 at 0.558, 0.8496, 1.152 V the rest of
    # f_vlo, f_vmid and f_vhi is 5.041, 15.060, 3.676 MHz, so f''/2 = -123.63 MHz/V^2, curvature
    # -0.26742 /V, and band 1 at 0.8496 V is 594.403 + 15.144 = 609.547 MHz (bench: 609.463)
    figures = (CASES / "logic_bands_tt.txt").read_text()
    lock = (CASES / "logic_lock_tt.txt").read_text()
    pump = (ROOT / "benches/logic/pfdcp_tt.txt").read_text()
    _, corners = bands.build(config(tmp_path, figures, lock=lock, pump=pump), ROOT)
    table = corners[0]
    assert table["lock_band"] == 1
    assert table["curvature"] == pytest.approx(-0.26742, rel=1e-4)
    assert bands.band_hz(table, 1, 0.8496) == pytest.approx(609.547 * MHZ, abs=0.01 * MHZ)


def test_pump_law_known_answer(tmp_path):
    # Icp = 100 uA/V (vctrl - 0.05 V) at 0.31, 0.472 and 0.64 of 1.8 V: 50.8, 79.96, 110.2 uA
    _, corners = bands.build(config(tmp_path, LINEAR), ROOT)
    table = corners[0]
    assert table["pump_slope"] == pytest.approx(100e-6, rel=1e-6)
    assert table["pump_threshold_v"] == pytest.approx(0.05, abs=1e-6)
    assert table["pump_miss_pct"] == pytest.approx(0.0, abs=1e-6)


def test_pump_law_least_squares(tmp_path):
    # 1 uA more at vmid, 3.6 mV below the mean voltage: the slope falls by 1 uA x 3.6 mV / 0.17644 V^2
    # to 99.9796 uA/V, the mean current rises to 80.6533 uA, so the threshold is
    # 0.8532 - 80.6533 / 99.9796 = 0.046502 V, and vmid's point (80.293 uA on the line) misses by 0.823 %
    pump = PUMP.replace("icp_ua = 79.96", "icp_ua = 80.96")
    _, corners = bands.build(config(tmp_path, LINEAR, pump=pump), ROOT)
    table = corners[0]
    assert table["pump_slope"] == pytest.approx(99.9796e-6, rel=1e-5)
    assert table["pump_threshold_v"] == pytest.approx(0.046502, abs=1e-5)
    assert table["pump_miss_pct"] == pytest.approx(0.823, abs=0.005)


def test_curvature_given_as_a_number(tmp_path):
    # straight bands: band 2 at 0.8496 V is 649.943 MHz, 1.85 % below f_vmid, inside the 3 % allowed
    _, corners = bands.build(config(tmp_path, LINEAR, kv_curvature=0.0), ROOT)
    assert bands.band_hz(corners[0], 3, 0.85) == pytest.approx(750 * MHZ)
    assert corners[0]["lock_error_pct"][1] == pytest.approx(-1.850, abs=0.002)


def test_include_written(tmp_path):
    output = tmp_path / "bands.svh"
    assert bands.main([str(config(tmp_path, LINEAR)), "-o", str(output)]) == 0
    text = output.read_text()
    assert text.startswith("// generated by `python3 benches/logic/bands.py")
    assert "vco_tt.txt and " in text and "model_tt.txt (tt)" in text
    assert "band_low_hz[0][3] = 700000000.0;" in text
    assert "band_high_hz[0][7] = 1.2e+09;" in text
    assert "localparam real LOOP_C1 = 1.782e-10;" in text
    assert "pump_slope[0] = 0.0001;" in text
    assert "pump_threshold_v[0] = 0.05;" in text
    assert "pfdcp_tt.txt (tt)" in text
    assert "corner_vdd[0] = 1.8;" in text


@pytest.mark.parametrize("case, message", [
    ("logic_bands_missing.txt", "no f3_hi_mhz"),
    ("logic_bands_nan.txt", "not finite"),
])
def test_garbled_file_fails(tmp_path, case, message):
    with pytest.raises(bands.FigureError, match=message):
        bands.build(config(tmp_path, (CASES / case).read_text()), ROOT)


@pytest.mark.parametrize("old, new, message", [
    ("f4_lo_mhz = 800", "f4_lo_mhz = 8O0", "not a number"),
    ("f4_lo_mhz = 800\nf4_hi_mhz = 900", "f4_lo_mhz = 950\nf4_hi_mhz = 900", "band 4 runs"),
    ("f4_lo_mhz = 800\nf4_hi_mhz = 900", "f4_lo_mhz = 650\nf4_hi_mhz = 750", "not above band 3"),
    ("win_low_v = 0.5\nwin_high_v = 1.2", "win_low_v = 1.2\nwin_high_v = 0.5", "window"),
    ("f2_lo_mhz = 600", "f2_lo_mhz = 600\nf2_lo_mhz = 610", "printed twice"),
])
def test_garbled_figures_fail(tmp_path, old, new, message):
    assert old in LINEAR
    with pytest.raises(bands.FigureError, match=message):
        bands.build(config(tmp_path, LINEAR.replace(old, new)), ROOT)


@pytest.mark.parametrize("old, new, message", [
    ("f_vmid_mhz = 662.193", "f_vmid_mhz = 780", "not monotonic"),
    ("f_vlo_mhz = 612.009", "f_vlo_mhz = 640", "misses f_vlo"),
    ("f_vhi_mhz = 696.272\n", "", "no f_vhi_mhz"),
    ("v_vhi = 1.152\n", "", "no v_vhi"),
    ("v_vlo = 0.558", "v_vlo = 0.9", "do not rise"),
    ("band_vmid = 2", "band_vmid = 2.5", "no band"),
    ("band_vmid = 2", "band_vmid = 8", "no band"),
    ("f_vlo_mhz = 612.009", "f_vlo_mhz = 612.009\nf2_lo_mhz = 610", "printed twice"),
])
def test_garbled_lock_figures_fail(tmp_path, old, new, message):
    assert old in LOCK
    with pytest.raises(bands.FigureError, match=message):
        bands.build(config(tmp_path, LINEAR, lock=LOCK.replace(old, new)), ROOT)


def test_lock_band_read_from_its_own_points(tmp_path):
    # the same lock band with its points at other voltages on the same parabola, 600 + 142.857 (v - 0.5)
    # - 100 (v - 0.5)(v - 1.2) MHz: 0.6 V gives 620.286, 1.0 V 681.429 MHz; the curvature stays -0.7 /V
    lock = LOCK.replace("v_vlo = 0.558\nf_vlo_mhz = 612.009", "v_vlo = 0.6\nf_vlo_mhz = 620.286")
    lock = lock.replace("v_vhi = 1.152\nf_vhi_mhz = 696.272", "v_vhi = 1.0\nf_vhi_mhz = 681.429")
    _, corners = bands.build(config(tmp_path, LINEAR, lock=lock), ROOT)
    assert corners[0]["curvature"] == pytest.approx(-0.7, abs=1e-4)


def test_figures_must_be_a_list_of_files(tmp_path):
    path = config(tmp_path, LINEAR)
    path.write_text(re.sub(r'tt = \[("[^"]+"), "[^"]+"\]', r"tt = \1", path.read_text(), count=1))
    with pytest.raises(bands.FigureError, match="no list of files"):
        bands.build(path, ROOT)


@pytest.mark.parametrize("old, new, message", [
    ("icp_vhi_ua = 110.2\n", "", "no icp_vhi_ua"),
    ("icp_ua = 79.96", "icp_ua = nan", "not finite"),
    ("icp_vlo_ua = 50.8\nicp_ua = 79.96\nicp_vhi_ua = 110.2", "icp_vlo_ua = 110.2\nicp_ua = 79.96\nicp_vhi_ua = 50.8",
     "does not rise"),
    ("icp_ua = 79.96", "icp_ua = 95", "misses a pump current"),
])
def test_garbled_pump_figures_fail(tmp_path, old, new, message):
    assert old in PUMP
    with pytest.raises(bands.FigureError, match=message):
        bands.build(config(tmp_path, LINEAR, pump=PUMP.replace(old, new)), ROOT)


@pytest.mark.parametrize("shares", ["[0.64, 0.472, 0.31]", "[0.31, 0.64]", "0.472", '["0.31", 0.472, 0.64]'])
def test_bad_bench_shares_fail(tmp_path, shares):
    with pytest.raises(bands.FigureError, match="bench_shares"):
        bands.build(config(tmp_path, LINEAR, bench_shares=shares), ROOT)


def test_pump_corners_must_match_bands(tmp_path):
    path = config(tmp_path, LINEAR)
    path.write_text(path.read_text().replace("[pump_figures]\ntt = ", "[pump_figures]\nss = "))
    with pytest.raises(bands.FigureError, match="pump's corners"):
        bands.build(path, ROOT)


def test_comment_lines_are_not_read(tmp_path):
    _, corners = bands.build(config(tmp_path, "# generated by `x --at vdd=1.71`, f_vmid_mhz = 9\n" + LINEAR),
                             ROOT)
    assert corners[0]["curvature"] == pytest.approx(-0.7, abs=2e-5)


@pytest.mark.parametrize("name", ["vco_tt.txt", "model_tt.txt", "pfdcp_tt.txt"])
def test_missing_figure_file_fails(tmp_path, name):
    path = config(tmp_path, LINEAR)
    (tmp_path / name).unlink()
    with pytest.raises(bands.FigureError, match="missing"):
        bands.build(path, ROOT)


def test_unknown_corner_fails(tmp_path):
    path = config(tmp_path, LINEAR)
    path.write_text(path.read_text().replace("tt = ", "nokit = "))
    with pytest.raises(bands.FigureError, match="not in the locked limits"):
        bands.build(path, ROOT)


def test_command_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "bands.svh"
    assert bands.main([str(config(tmp_path, (CASES / "logic_bands_nan.txt").read_text())),
                       "-o", str(output)]) == 1
    assert not output.exists()
