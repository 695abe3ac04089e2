"""Parallel fingers merged for simulation (layout/fingers.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("fingers", ROOT / "layout/fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)

LINES = (CASES / "fingers_extracted.spice").read_text().splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_fingers_on_the_same_nets_become_one_device():
    # X0 and X1 are one device with drain and source swapped: m=2, X1's areas taken drain side first,
    # so ad = (0.3 + 0.1) / 2 and as = (0.15 + 0.15) / 2
    merged = devices(fingers.merge(LINES))
    assert merged["X0"] == ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.15 ps=1.3 w=2 l=0.5 m=2 mult=2")
    assert "X1" not in merged


def test_other_length_width_model_or_net_stays_apart():
    merged = devices(fingers.merge(LINES))
    assert merged["X2"].endswith("w=2 l=1")
    assert merged["X3"].endswith("w=4 l=0.5")
    assert merged["X5"].startswith("X5 a a a vss")
    assert merged["X6"].startswith("X6 a vdd b vdd sky130_fd_pr__pfet_01v8")


def test_a_device_wholly_on_one_net_goes_and_capacitors_stay():
    merged = fingers.merge(LINES)
    assert "X4" not in devices(merged)
    assert "Cw0 a b 1.5e-15" in merged
    assert merged[0] == "* pump leaf, extracted by Magic" and merged[-1] == ".ends leaf"


def test_spice_suffixes_are_read():
    assert fingers.spice_number("1.8348k") == pytest.approx(1834.8)
    assert fingers.spice_number("2meg") == pytest.approx(2e6)
    assert fingers.spice_number("15u") == pytest.approx(15e-6)


@pytest.mark.parametrize("old, new, message", [
    ("w=4 l=0.5", "w=4x l=0.5", "not a number"),
    ("w=4 l=0.5", "l=0.5", "needs w and l"),
    ("w=4 l=0.5", "w=4 l=0.5 nf 2", "unread"),
    ("w=4 l=0.5", "w=4 l=0.5 m=3", "a finger with m"),
    ("w=4 l=0.5", "w=4 l=0.5 mult=3", "a finger with m or mult"),
    ("X3 a g b vss sky130", "X3 a g b sky130", "not drain gate source bulk"),
])
def test_garbled_lines_fail(old, new, message):
    lines = [line.replace(old, new) if line.startswith("X3") else line for line in LINES]
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(lines)


def test_command_fails_on_a_netlist_with_no_transistor(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt leaf a b\nCw0 a b 1f\n.ends leaf\n")
    assert fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
