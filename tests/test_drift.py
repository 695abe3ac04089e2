import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import drift  # noqa: E402

CASES = ROOT / "tests/cases/drift"


def logs(hot="tt_hot.log"):
    return {("tt", "cold"): drift.read_log(CASES / "tt_cold.log"), ("tt", "hot"): drift.read_log(CASES / hot)}


def test_calibrated_cold_and_heated_keeps_its_band_inside_the_span():
    cold = drift.rows(logs())[0].split(" | ")[1:]
    assert cold[:3] == ["−40 °C", "3", "650.0 → 800.0 MHz"]
    assert cold[3] == "+23.1 %"
    assert cold[4] == "20.0 %"
    assert cold[5:8] == ["620.0 to 1000.0 MHz", "3.2 %", "yes |"]


def test_calibrated_hot_and_cooled_leaves_its_span_at_the_top():
    hot = drift.rows(logs())[1].split(" | ")[1:]
    assert hot[:4] == ["125 °C", "1", "660.0 → 540.0 MHz", "−18.2 %"]
    assert hot[5:8] == ["420.0 to 630.0 MHz", "−1.6 %", "no |"]


def test_the_margin_is_the_nearer_end_in_either_direction():
    below = {"f0_vlo_mhz": 650.0, "f0_vhi_mhz": 900.0}
    above = {"f0_vlo_mhz": 400.0, "f0_vhi_mhz": 630.0}
    assert drift.margin(below, 0) == pytest.approx(100 * (640 / 650 - 1))
    assert drift.margin(above, 0) == pytest.approx(100 * (1 - 640 / 630))
    assert drift.margin({"f0_vlo_mhz": 500.0, "f0_vhi_mhz": 800.0}, 0) == pytest.approx(20.0)
    assert drift.margin({"f0_vlo_mhz": 500.0}, 0) is None


@pytest.mark.parametrize("name", ["garbled.log", "no_band.log", "missing.log"])
def test_a_garbled_or_missing_log_fails(name):
    with pytest.raises((ValueError, OSError)):
        drift.read_log(CASES / name)


def test_the_table_goes_between_its_markers(tmp_path):
    document = tmp_path / "d.md"
    document.write_text("<!-- drift -->\n<!-- end drift -->\n")
    drift.write_between(document, "drift", drift.table(logs()))
    assert document.read_text().count("| tt |") == 2
