"""The divider bench's retime margins (benches/divider.sp), on ideal stand-ins.

Each test runs the bench's retime part of its .control block on tests/cases/retime_ideal.spice, whose
d5 comes first_rise and first_fall after a rising edge of hck (period 2/fin) and whose sampled comes
final_rise and final_fall after a rising edge of ck (period 1/fin). Setup is then the clock period
less that time and hold is that time, and the bench prints the least of each over both flops, both
data edges, and 600 and 680 MHz.
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/divider.sp"
STAND_IN = ROOT / "tests/cases/retime_ideal.spice"
START = "* retime's margins"
END = ".endc"
T600, T680 = 1 / 600e6, 1 / 680e6


def control():
    """The bench's control block from its first comment, without its end."""
    text = BENCH.read_text()
    start, end = text.index(START), text.index(END)
    return text[start:end]


def run(tmp_path, first_rise=300e-12, first_fall=400e-12, final_rise=500e-12, final_fall=600e-12,
        hck_high="1/fin-10p", hck_period="2/fin", d5_period="32/fin"):
    params = {"vdd": 1.8, "fin": 640e6, "t0": 1e-9, "first_rise": first_rise, "first_fall": first_fall,
              "final_rise": final_rise, "final_fall": final_fall}
    lines = ["retime margins on ideal stand-ins", *(f".param {name}={value}" for name, value in params.items()),
             f".param hck_high={{{hck_high}}}", f".param hck_period={{{hck_period}}}", f".param d5_period={{{d5_period}}}",
             "vdd vdd 0 {vdd}", "Xdut in div vdd 0 divider", STAND_IN.read_text(), ".control", control(), ".endc", ".end"]
    path = tmp_path / "divider.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    return float(found[-1]) if found else None


def test_margins_are_the_known_offsets(tmp_path):
    log = run(tmp_path)
    assert printed(log, "retime_hold_ps") == pytest.approx(300, abs=1)
    assert printed(log, "retime_setup_ps") == pytest.approx((T680 - 600e-12) * 1e12, abs=1)


@pytest.mark.parametrize("offsets, hold, setup", [
    # the final flop's falling data sets the hold, the first flop's rising data the setup (680 MHz)
    ({"final_fall": 200e-12, "first_rise": 2 * T680 - 250e-12}, 200, 250),
    # the first flop's falling data sets the hold, the final flop's rising data the setup
    ({"first_fall": 150e-12, "final_rise": T680 - 350e-12}, 150, 350),
])
def test_the_least_is_taken_in_either_order(tmp_path, offsets, hold, setup):
    log = run(tmp_path, **offsets)
    assert printed(log, "retime_hold_ps") == pytest.approx(hold, abs=1)
    assert printed(log, "retime_setup_ps") == pytest.approx(setup, abs=1)


def test_data_that_never_changes_prints_nothing(tmp_path):
    log = run(tmp_path, d5_period="1")
    assert printed(log, "retime_setup_ps") is None
    assert printed(log, "retime_hold_ps") is None
    assert "no margin printed" in log


def test_a_clock_that_stops_prints_nothing(tmp_path):
    log = run(tmp_path, hck_period="1")
    assert printed(log, "retime_setup_ps") is None
    assert printed(log, "retime_hold_ps") is None
    assert "no margin printed" in log
