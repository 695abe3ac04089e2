"""The loop bench's band rule, preset solve and oscillator stand-in (benches/loop.py), on known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import phase

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def search(counts):
    """Feed counts one band at a time, as the bench does, until the rule decides."""
    for k in range(len(counts)):
        chosen = loop.pick_band(counts[: k + 1])
        if chosen is not None:
            return chosen, k
    return None, len(counts) - 1


def test_nearer_of_the_first_count_above_256_and_the_band_below():
    # 247.5 is 8.5 from 256, 283.8 is 27.8: band 1. Swapped distances: band 2.
    assert search([199.5, 247.5, 283.8, 330]) == (1, 2)
    assert search([199.5, 228.2, 264.5, 330]) == (2, 2)


def test_search_stops_at_the_first_count_above_256():
    chosen, last = search([164.0, 201.7, 230.6, 253.5, 272.7, 300, 320, 340])
    assert (chosen, last) == (3, 4)


def test_band_zero_above_256_and_top_band_below():
    assert search([255.2 + 1, 318.3]) == (0, 0)
    assert search([100, 120, 140, 160, 180, 200, 220, 240]) == (7, 7)


def test_a_count_not_above_the_band_below_fails():
    with pytest.raises(loop.RunFailed):
        search([190, 218, 218, 275])
    with pytest.raises(loop.RunFailed):
        search([190, 251, 240, 275])


def test_solve_finds_the_voltage_on_the_fitted_curve():
    # f = 394.3 MHz + 316.1 MHz/V v - 52.7 MHz/V^2 v^2 gives 640 MHz at 0.9178 V (the tt fit of a loop run).
    fit = np.array([-52.73825623e6, 316.1202830e6, 394.2950658e6])
    assert loop.solve(fit, 640e6, 0.85) == pytest.approx(0.91777, abs=2e-4)
    assert loop.solve(fit, 600e6, 0.85) < loop.solve(fit, 640e6, 0.85)
    with pytest.raises(loop.RunFailed):
        loop.solve(fit, 2e9, 0.85)


def test_closing_on_the_predicted_rising_edge():
    # div crosses every 25 ns, rising at 30, 80, 130 ns: the next rising edge is at 180 ns, and pfd_en
    # needs half a reference period (25 ns) and 2 ns before it
    edges = np.array([5, 30, 55, 80, 105, 130, 155]) * 1e-9
    rises = np.array([30, 80, 130]) * 1e-9
    target, enable, reference = loop.closing(edges, rises, 150e-9, 50e-12)
    assert (target, enable, reference) == pytest.approx((180e-9, 155e-9, 180.05e-9), abs=1e-15)
    # too late for that edge: the one after
    target, enable, reference = loop.closing(edges, rises, 154e-9, -50e-12)
    assert (target, enable, reference) == pytest.approx((230e-9, 205e-9, 229.95e-9), abs=1e-15)
    with pytest.raises(loop.RunFailed):
        loop.closing(edges[:2], rises, 156e-9, 50e-12)
    with pytest.raises(loop.RunFailed):
        loop.closing(edges[::-1], rises, 156e-9, 50e-12)


def test_correction_of_the_right_sign():
    # reference late: the /32 edge early (negative error) must pull C1 down; early: the reverse
    assert loop.corrects(-46e-12, 50e-12, -0.1e-3)
    assert loop.corrects(46e-12, -50e-12, 0.1e-3)
    assert not loop.corrects(-46e-12, 50e-12, 0.1e-3)
    assert not loop.corrects(46e-12, -50e-12, -0.1e-3)
    assert not loop.corrects(46e-12, 50e-12, 0.1e-3)
    assert not loop.corrects(-46e-12, 50e-12, 0.0)


def test_frequency_over_the_last_whole_divided_period():
    edges = np.array([0, 26, 50, 75, 100]) * 1e-9
    assert loop.frequency_of(edges, "run") == pytest.approx(32 / 50e-9)
    assert loop.frequency_of(edges[:3], "run") == pytest.approx(32 / 50e-9)
    with pytest.raises(loop.RunFailed):
        loop.frequency_of(edges[:2], "run")


def test_drift_of_the_last_twenty_cycles():
    errors = np.r_[np.full(30, 9.0), np.full(10, 3.0), np.full(10, 1.0)] * 1e-12
    assert loop.drift_of(errors) == pytest.approx(-2e-12)
    assert loop.drift_of(errors[::-1][:20][::-1]) == pytest.approx(-2e-12)
    rising_tail = np.r_[np.full(10, 1.0), np.full(10, 3.0)] * 1e-12
    assert loop.drift_of(rising_tail) == pytest.approx(2e-12)


PARENT = """.subckt pll a b vdd vss
xone a b vdd vss first
xlpf b vss lpf
.ends pll
"""


def test_metered_parent_feeds_each_block_on_vdd_through_its_own_source():
    text, metered = loop.metered_parent(PARENT)
    assert metered == [("xone", "first")]
    assert "xone a b vdd_xone vss first" in text
    assert "vm_xone vdd vdd_xone 0" in text
    assert "xlpf b vss lpf" in text
    assert text.index("vm_xone") < text.index(".ends")


@pytest.mark.parametrize("text", ["", ".subckt pll a vss\nxlpf a vss lpf\n.ends pll\n", ".subckt pll a vdd\nxone a vdd first\n"])
def test_metered_parent_without_a_block_on_vdd_or_an_end_fails(text):
    with pytest.raises(ValueError):
        loop.metered_parent(text)


def test_acquisition_starts_at_the_trip_points_and_the_further_starts():
    from test_blocks import measured_stand_in
    measured = measured_stand_in()
    # f = 624 MHz + 230 MHz/V (v - 0.85 V), the deck 10 MHz faster than the curve
    starts = loop.acquisition_starts(measured, 10e6, False)
    assert [(start.name, start.vctrl, start.offset) for start in starts] == [("low", 0.55, 0.0), ("high", 1.15, 0.0)]
    starts = {start.name: start for start in loop.acquisition_starts(measured, 10e6, True)}
    assert list(starts) == ["low", "high", "landing_low", "landing_high", "minus5", "plus5"]
    assert starts["landing_low"].vctrl == starts["landing_high"].vctrl == 0.85
    assert starts["landing_low"].offset == pytest.approx(640e6 + 60e6 - 624e6)
    assert starts["landing_high"].offset == pytest.approx(640e6 - 45e6 - 624e6)
    assert starts["minus5"].vctrl == pytest.approx(0.85 + (608e6 - 634e6) / 230e6, abs=1e-6)
    assert starts["plus5"].vctrl == pytest.approx(0.85 + (672e6 - 634e6) / 230e6, abs=1e-6)


@pytest.mark.parametrize("thresholds", [(0.35, 1.15), (0.55, 1.35)])
def test_a_trip_point_beyond_the_fitted_curve_fails(thresholds):
    from test_blocks import measured_stand_in
    measured = measured_stand_in()
    measured.thresholds = thresholds
    with pytest.raises(loop.RunFailed):
        loop.acquisition_starts(measured, 0.0, False)


def acquired(name, own, model):
    start = loop.Start(name, 0.5, 0.0, name)
    return {"start": start, "name": f"acquire_{name}", "time": own, "model": model, "first": 1e-12, "slips": 0, "closing": 0.5,
            "ref": np.zeros(3), "vctrl": (0.5, 0.9), "span": (0.5, 0.9), "model_span": (0.5, 0.9)}


def figures_printed(text):
    return {line.split(" = ")[0]: line.split(" = ")[1].split()[0] for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("order", [1, -1])
def test_acquire_us_is_the_longer_side_or_not_reached(capsys, order):
    loop.report_acquisitions([acquired("low", 6.25e-6, 5e-6), acquired("high", 3.1e-6, 3.2e-6)][::order], False)
    printed = figures_printed(capsys.readouterr().out)
    assert printed["acquire_us"] == "6.2500"
    assert printed["acquire_model_us"] == "5.0000"
    assert printed["acquire_low_vs_model_pct"] == "25.00"
    loop.report_acquisitions([acquired("low", None, 5e-6), acquired("high", 3.1e-6, 3.2e-6)][::order], False)
    printed = figures_printed(capsys.readouterr().out)
    assert printed["acquire_us"] == printed["acquire_low_us"] == printed["acquire_low_vs_model_pct"] == "not_reached"
    assert printed["acquire_high_us"] == "3.1000"


def stand_in_deck(curve, start, stop):
    """osc_fit with the settling deck's table of curve, vctrl swept from start to stop."""
    volts, freqs = curve.table(loop.OSC_TABLE_STEPS, loop.OSC_TABLE_MARGIN)
    return "\n".join(["osc_fit on a table", ".param vdd=1.8", f'.include "{loop.STAND_INS / "osc_fit.spice"}"',
                      *loop.pwl_model("osc_curve", volts, freqs / loop.N_DIV),
                      "vdd vdd 0 1.8", "vc vctrl 0 0", "xosc vctrl div vdd 0 osc_fit",
                      ".control", f"dc vc {start} {stop} 0.005", "wrdata stand_in.txt v(xosc.f)", ".endc",
                      ".end"]) + "\n"


def test_stand_in_takes_the_curve_and_its_end_slopes(tmp_path):
    # a ring's f(vctrl) that flattens, measured from 0.5 to 1.2 V; the sweep runs 0.3 V beyond each end
    volts = np.linspace(0.5, 1.2, 6)
    curve = phase.Curve(volts, 850e6 * (1 - np.exp(-(volts - 0.4) / 0.2)), "f")
    (tmp_path / "stand_in.sp").write_text(stand_in_deck(curve, 0.2, 1.5))
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    sweep = np.loadtxt(tmp_path / "stand_in.txt")
    vctrl, frequency = sweep[:, 0], loop.N_DIV * sweep[:, 1]
    assert vctrl[0] == pytest.approx(0.2) and vctrl[-1] == pytest.approx(1.5)
    expected = np.array([curve.extended(v) for v in vctrl])
    assert np.max(np.abs(frequency - expected)) < 1e-5 * loop.F_TARGET


class FakeRun:
    """A run whose phase error at reference cycle k is errors(k): reference edges every T_REF from the
    closing, each /32 edge that much later, both square waves with 20 ps edges."""

    def __init__(self, errors, vdd=1.8, stopped=None):
        self.vdd, self.errors, self.now, self.stopped = vdd, errors, 0.0, stopped

    def until(self, moment):
        self.now = moment

    def square(self, rises):
        corners = [(when + shift, level) for when in rises
                   for shift, level in ((-20e-12, 0.0), (0.0, self.vdd), (loop.T_REF / 2 - 20e-12, self.vdd), (loop.T_REF / 2, 0.0))]
        return np.array(corners).T

    def waves(self):
        ref = np.arange(int(self.now / loop.T_REF) + 1) * loop.T_REF
        ref = ref[ref <= self.now]
        div = (ref + np.array([self.errors(k) for k in range(ref.size)]))[:self.stopped]
        t = np.union1d(*(self.square(edges)[0] for edges in (ref, div)))
        return t, {name: np.interp(t, *self.square(edges)) for name, edges in (("v(ref_in)", ref), ("v(div)", div))}


def decaying(tau, wander=0.0):
    return lambda k: -5e-9 * np.exp(-k / tau) + wander * (-1) ** (k // 10)


# e(k) = -5 ns exp(-k / 12): the last ten cycles' mean moves from the ten before by 2.34 ps at 100
# cycles, 1.02 at 110, 0.44 at 120 and 0.19 at 130
@pytest.mark.parametrize("drift, stops", [(loop.SETTLE_DRIFT, 130), (loop.WHOLE_DRIFT, 120)])
def test_the_settling_run_stops_at_the_first_ten_cycles_within_its_drift(drift, stops):
    _, _, ref, _, errors = loop.settled(FakeRun(decaying(12)), 0.0, "fake", drift)
    assert len(errors) == stops + 1
    assert errors[0] == pytest.approx(-5e-9, abs=1e-13)
    assert ref[0] == pytest.approx(-10e-12, abs=1e-13)


# a wander of 3 ps that changes sign every ten cycles moves the ten-cycle means by about 5 ps
def test_a_run_that_never_settles_stops_at_the_most_cycles():
    _, _, _, _, errors = loop.settled(FakeRun(decaying(12, wander=3e-12)), 0.0, "fake", loop.WHOLE_DRIFT)
    assert len(errors) == loop.SETTLE_CYCLES[1] + 1


def test_a_run_whose_divider_stops_fails():
    run = FakeRun(decaying(12), stopped=60)
    with pytest.raises(loop.RunFailed, match="60 reference cycles paired"):
        loop.settled(run, 0.0, "fake", loop.WHOLE_DRIFT)
