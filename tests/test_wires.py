import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wires  # noqa: E402

CASES = ROOT / "tests/cases/wires"


def test_every_wire_load_and_nothing_else_is_scaled():
    text, count = wires.scaled((CASES / "cell.spice").read_text(), 3)
    assert count == 2
    assert "Cwa a vss 1.5f  $ local" in text
    assert "Cwb b vss 12f\n" in text
    assert "Cload b vss 10f" in text
    assert "w=1 l=0.15" in text


def test_a_wire_load_in_another_unit_fails():
    with pytest.raises(ValueError):
        wires.scaled((CASES / "other_unit.spice").read_text(), 3)
