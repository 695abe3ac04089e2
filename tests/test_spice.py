"""ngspice's error lines, printed values and raw files (model/spice.py).

The logs in tests/cases/ngspice/ are ngspice-45's own output for the decks beside them (bad_model and
timestep include the kit's tt models as header_tt.spice); session.log is part of a pipe-mode session.
"""

from pathlib import Path

import pytest

from model import spice

LOGS = Path(__file__).parent / "cases" / "ngspice"


@pytest.mark.parametrize("name, first", [
    ("bad_model.log", "Error on line 3423 or its substitute:"),
    ("missing_include.log", "Error: Could not find include file /nonexistent/file.spice"),
    ("unknown_subckt.log", "Error: unknown subckt: x1 a 0 nosuchcell"),
    ("meas_fail.log", "Error: measure  terr  when(WHEN) : out of interval"),
])
def test_error_lines_stop_a_run(name, first):
    errors = spice.log_errors((LOGS / name).read_text())
    assert errors and errors[0] == first


def test_timestep_too_small_stops_a_run():
    errors = spice.log_errors((LOGS / "timestep.log").read_text())
    assert any("Timestep too small" in line for line in errors)
    assert any("simulation(s) aborted" in line for line in errors)


@pytest.mark.parametrize("name", ["harmless.log", "noconv.log", "session.log"])
def test_harmless_lines_pass(name):
    """Lines with the word error in them, warnings that ngspice recovers from, and a stopped transient."""
    text = (LOGS / name).read_text()
    assert spice.log_errors(text) == []


def test_harmless_log_holds_the_word_error():
    assert "error" in (LOGS / "harmless.log").read_text()
    assert "interrupted" in (LOGS / "session.log").read_text()


def test_printed_value():
    log = "ngspice 3 -> print gain\ngain = 3.1879762059e-01\nerror_ps = 2.000000e+00\n"
    assert spice.printed(log, "gain") == pytest.approx(0.31879762059)
    assert spice.printed(log, "error_ps") == pytest.approx(2.0)
    with pytest.raises(spice.SimulationFailed):
        spice.printed(log, "missing")
    with pytest.raises(spice.SimulationFailed):
        spice.printed("gain = nan(ind)\n", "gain")
