"""The cp bench's search for the skew of zero net charge (benches/cp.sp), on ideal stand-ins.

Each test runs the bench's sources, meter and .control block on tests/cases/cp_ideal.spice, whose
pump sources iup and sinks idn while up and dn are high, and whose pulses both end RESET after the
later leading edge. With dn leading by -skew the net charge is iup * RESET - idn * (RESET - skew),
zero at RESET * (1 - iup / idn); with up leading it is iup * (RESET + skew) - idn * RESET, zero at
RESET * (idn / iup - 1).
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/cp.sp"
STAND_IN = ROOT / "tests/cases/cp_ideal.spice"
KEPT = re.compile(r"(?i)^(\.param|\.csparam|\.save|\.options|v\w* |r\w* |fmeter |cmeter )")
RESET = 300e-12         # the stand-in's reset delay


def deck(iup, idn, dn_on=1):
    """The bench with its cells, kit gates and wire loads replaced by the ideal stand-ins; its sources,
    meter and the meter's integrator stay."""
    text = BENCH.read_text()
    body, control = text.split(".control\n", 1)
    lines = [line for line in body.splitlines()[1:] if KEPT.match(line)]
    return "\n".join(["cp bench on ideal stand-ins", ".param vdd=1.8", f".param iup={iup} idn={idn} dnon={dn_on}",
                      *lines, STAND_IN.read_text(), ".control", control])


def run(tmp_path, *args):
    path = tmp_path / "cp.sp"
    path.write_text(deck(*args))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("iup, idn, skew", [(100e-6, 90e-6, -RESET / 9), (90e-6, 100e-6, RESET / 9), (80e-6, 80e-6, 0.0)])
def test_offset_is_the_known_skew(tmp_path, iup, idn, skew):
    log = run(tmp_path, iup, idn)
    assert printed(log, "offset_ps") == pytest.approx(skew * 1e12, abs=0.2)
    assert printed(log, "pulse_ps") == pytest.approx((RESET + max(skew, 0)) * 1e12, abs=0.5)


def test_root_outside_the_span_prints_nothing(tmp_path):
    log = run(tmp_path, 100e-6, 50e-6)
    assert printed(log, "offset_ps") is None
    assert "no zero of the net charge" in log


def test_missing_dn_pulse_prints_nothing(tmp_path):
    log = run(tmp_path, 100e-6, 90e-6, 0)
    assert printed(log, "offset_ps") is None
    assert "edge of up or dn is missing" in log
