"""Known-answer tests for model/measure.py."""

from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import (
    acquisition_time, crossings, duty, frequency, lock_error, pair_edges, phase_errors,
    read_wrdata, static_phase_error,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
F = 640e6
T = 1 / F


def clock(freq=F, duty_pct=50.0, periods=10, t0=0.2e-9, edge=20 * PS, vdd=1.8, extra=7):
    """Trapezoid clock sampled at its corners plus extra points per segment.

    The duty is measured at vdd/2. Every sample lies on the piecewise-linear
    wave, so crossings interpolate exactly; steps are non-uniform.
    """
    period = 1 / freq
    high = duty_pct / 100 * period - edge  # flat top: high time at vdd/2 minus one edge
    corners_t, corners_v = [0.0], [0.0]
    for k in range(periods):
        s = t0 + k * period
        corners_t += [s, s + edge, s + edge + high, s + 2 * edge + high]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(t0 + periods * period)
    corners_v.append(0.0)
    ct = np.array(corners_t)
    rng = np.random.default_rng(1)
    fill = np.sort(rng.uniform(ct[0], ct[-1], extra * len(ct)))
    t = np.union1d(ct, fill)
    return t, np.interp(t, ct, np.array(corners_v))


# crossings

def test_crossings_rise_fall_interpolated():
    t = np.array([0.0, 1.0, 3.0, 4.0, 4.2, 5.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([0.5, 4.6])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([3.5])
    assert crossings(t, v, 1.0, "both") == pytest.approx([0.5, 3.5, 4.6])
    assert crossings(t, v, 1.5) == pytest.approx([0.75, 4.8])  # default is rise


def test_crossings_of_clock_edges():
    t, v = clock(duty_pct=30, periods=3)
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    starts = 0.2e-9 + np.arange(3) * T
    assert rises == pytest.approx(starts + 10 * PS, abs=1e-6 * PS)
    assert falls == pytest.approx(starts + 10 * PS + 0.3 * T, abs=1e-6 * PS)


@pytest.mark.parametrize("t, v, why", [
    ([0, 1, 2], [0, 1], "length"),
    ([], [], "samples"),
    ([0.0], [1.0], "samples"),
    ([0, 1, 2], [0, np.nan, 1], "NaN"),
    ([0, np.nan, 2], [0, 1, 2], "NaN"),
    ([0, 2, 1], [0, 1, 2], "monotonic"),
    ([1, 1, 1], [0, 1, 2], "advance"),
])
def test_crossings_rejects_garbled_waveform(t, v, why):
    with pytest.raises(ValueError, match=why):
        crossings(t, v, 0.5)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, "up")


# frequency and duty

def test_frequency_640mhz():
    t, v = clock(periods=12)
    assert frequency(t, v, 0.9) == pytest.approx(F, rel=1e-9)


def test_frequency_window():
    # 320 MHz for 5 periods, then 640 MHz: the window picks each half.
    t1, v1 = clock(freq=F / 2, periods=5, t0=0.0)
    t2, v2 = clock(freq=F, periods=8, t0=0.0)
    t = np.r_[t1, t2[1:] + t1[-1]]
    v = np.r_[v1, v2[1:]]
    split = 5 * 2 * T
    assert frequency(t, v, 0.9, stop=split) == pytest.approx(F / 2, rel=1e-9)
    assert frequency(t, v, 0.9, start=split) == pytest.approx(F, rel=1e-9)


def test_frequency_needs_two_edges():
    t, v = clock(periods=3)
    with pytest.raises(ValueError, match="2 rising"):
        frequency(t, v, 0.9, start=0.2e-9 + 1.5 * T)
    with pytest.raises(ValueError, match="2 rising"):
        frequency(t, v, 2.0)  # level above the swing: no edges


@pytest.mark.parametrize("pct", [30.0, 70.0, 50.0])
def test_duty(pct):
    t, v = clock(duty_pct=pct, periods=6)
    assert duty(t, v, 0.9) == pytest.approx(pct, abs=1e-6)


def test_duty_counts_whole_periods_only():
    # Waveform starts high and ends mid-pulse: partial periods are ignored.
    t, v = clock(duty_pct=30, periods=4)
    cut = (t > 0.2e-9 + 0.1 * T) & (t < 0.2e-9 + 3.2 * T)
    assert duty(t[cut], v[cut], 0.9) == pytest.approx(30.0, abs=1e-6)
    with pytest.raises(ValueError, match="whole period"):
        duty(t, v, 0.9, start=0.2e-9 + 3.5 * T)


# phase errors

TREF = 8 * T  # PFD inputs at 80 MHz


def ref_edges(n=30):
    return 1e-9 + np.arange(n) * TREF


@pytest.mark.parametrize("offset", [40 * PS, -40 * PS])
def test_phase_errors_sign(offset):
    ref = ref_edges()
    e = phase_errors(ref, ref + offset)
    assert e.size == ref.size
    assert e == pytest.approx(np.full(ref.size, offset), abs=1e-6 * PS)


def test_phase_errors_pairs_nearest_edge_only():
    ref = ref_edges(10)
    div = ref + 40 * PS
    div = np.delete(div, 4)                    # a missing div edge: ref 4 unpaired
    div = np.sort(np.r_[div, ref[7] + 0.6 * TREF])  # stray edge beyond half a period of ref 7
    i_ref, i_div = pair_edges(ref, div)
    assert list(i_ref) == [0, 1, 2, 3, 5, 6, 7, 8, 9]
    assert phase_errors(ref, div) == pytest.approx(np.full(9, 40 * PS), abs=1e-6 * PS)


def test_phase_errors_one_div_edge_per_ref_edge():
    # Two reference edges 100 ps apart both see the div edge: the closer one wins.
    ref = np.array([0.0, 1.0, 2.0, 2.1, 3.0]) * 1e-9
    div = np.array([2.0e-9 + 70 * PS])
    i_ref, i_div = pair_edges(ref, div, period=1e-9)
    assert list(i_ref) == [3] and list(i_div) == [0]
    assert phase_errors(ref, div, period=1e-9) == pytest.approx([-30 * PS])


def test_phase_errors_no_pairs():
    ref = ref_edges(10)
    for div in ([ref[0] - TREF], [ref[-1] + TREF], [ref[-1] + 0.6 * TREF]):
        with pytest.raises(ValueError, match="half a period"):
            phase_errors(ref, div)
    with pytest.raises(ValueError):
        phase_errors(ref, [])
    with pytest.raises(ValueError):
        phase_errors(ref, ref[::-1])
    with pytest.raises(ValueError):
        phase_errors(ref, np.r_[ref[:-1], np.nan])


def test_static_phase_error_uses_last_n_signed():
    settle = np.linspace(2000, 100, 15) * PS
    for tail in (40 * PS, -40 * PS):
        e = np.r_[settle, np.full(20, tail)]
        assert static_phase_error(e, last=20) == pytest.approx(tail)
    e = np.r_[settle, np.full(10, 30 * PS), np.full(10, 50 * PS)]
    assert static_phase_error(e, last=20) == pytest.approx(40 * PS)
    assert static_phase_error(e, last=10) == pytest.approx(50 * PS)


@pytest.mark.parametrize("big", [30 * PS, -30 * PS])
@pytest.mark.parametrize("where", [0, 10, 19])
def test_lock_error_worst_of_last_n(big, where):
    tail = np.full(20, 5 * PS)
    tail[1::2] = -5 * PS
    tail[where] = big
    e = np.r_[np.full(5, 900 * PS), tail]
    assert lock_error(e, last=20) == pytest.approx(30 * PS)
    assert lock_error(np.r_[e[:5], tail[::-1]], last=20) == pytest.approx(30 * PS)


def test_lock_error_ignores_errors_before_window():
    e = np.r_[-900 * PS, np.full(20, 5 * PS)]
    assert lock_error(e, last=20) == pytest.approx(5 * PS)
    assert lock_error(e, last=21) == pytest.approx(900 * PS)


@pytest.mark.parametrize("fn", [static_phase_error, lock_error])
def test_last_n_rejects_short_or_bad(fn):
    with pytest.raises(ValueError, match="at least 20"):
        fn(np.zeros(19), last=20)
    with pytest.raises(ValueError, match="NaN"):
        fn(np.r_[np.zeros(19), np.nan], last=20)
    with pytest.raises(ValueError, match="positive"):
        fn(np.zeros(5), last=0)


# acquisition time

F_REF = 20e6


def ringing(cycles=120, first=5e-9, ratio=-0.8, start=3.3e-6):
    """Reference edges from start and /32 edges whose error rings down by ratio each cycle."""
    refs = start + np.arange(cycles) / F_REF
    return refs, refs + first * ratio ** np.arange(cycles)


def test_acquisition_at_the_edge_after_the_last_miss():
    # 5 ns x 0.8^k is 112.6 ps at k = 17 and 90.1 ps at k = 18: acquired at the 19th edge, 0.9 us
    refs, divs = ringing()
    assert acquisition_time(refs, divs, 100e-12, 50) == pytest.approx(18 / F_REF, abs=1e-15)
    refs, divs = ringing(ratio=0.8)
    assert acquisition_time(refs, divs, 100e-12, 50) == pytest.approx(18 / F_REF, abs=1e-15)
    assert acquisition_time(refs, divs, 200e-12, 50) == pytest.approx(15 / F_REF, abs=1e-15)


@pytest.mark.parametrize("excursion", [150e-12, -150e-12])
def test_acquisition_after_a_late_excursion(excursion):
    refs, divs = ringing()
    divs[90] = refs[90] + excursion
    assert acquisition_time(refs, divs, 100e-12, 20) == pytest.approx(91 / F_REF, abs=1e-15)


def test_acquisition_from_the_start_is_zero():
    refs = np.arange(60) / F_REF
    assert acquisition_time(refs, refs + 50e-12, 100e-12, 20) == 0.0


def test_a_missing_div_edge_counts_as_a_miss():
    refs = np.arange(60) / F_REF
    divs = np.delete(refs + 20e-12, 10)
    assert acquisition_time(refs, divs, 100e-12, 20) == pytest.approx(11 / F_REF)


def test_never_acquired_is_not_reached():
    refs, divs = ringing(ratio=-0.99)
    assert acquisition_time(refs, divs, 100e-12, 50) is None
    refs = np.arange(200) / F_REF
    assert acquisition_time(refs, refs + 2e-9, 100e-12, 50) is None
    # slipping: /32 edges 10 % fast, never a half period from the reference for long
    assert acquisition_time(refs, np.arange(220) / (1.1 * F_REF), 100e-12, 50) is None
    # /32 edges all half a period off: nothing pairs
    assert acquisition_time(refs, refs + 0.5 / F_REF, 100e-12, 50) is None


def test_a_miss_among_the_last_held_is_not_reached():
    refs, divs = ringing()
    divs[-50] = refs[-50] + 120e-12
    assert acquisition_time(refs, divs, 100e-12, 50) is None
    assert acquisition_time(refs, divs, 100e-12, 49) == pytest.approx(71 / F_REF, abs=1e-15)


@pytest.mark.parametrize("refs, divs, tolerance, held", [
    (np.r_[np.arange(59) / F_REF, np.nan], np.arange(60) / F_REF, 100e-12, 20),
    (np.arange(60) / F_REF, np.r_[np.nan, np.arange(1, 60) / F_REF], 100e-12, 20),
    (np.arange(60)[::-1] / F_REF, np.arange(60) / F_REF, 100e-12, 20),
    (np.delete(np.arange(60), 30) / F_REF, np.arange(60) / F_REF, 100e-12, 20),
    (np.arange(60) / F_REF, np.array([]), 100e-12, 20),
    (np.arange(20) / F_REF, np.arange(20) / F_REF, 100e-12, 20),
    (np.arange(60) / F_REF, np.arange(60) / F_REF, 0.0, 20),
    (np.arange(60) / F_REF, np.arange(60) / F_REF, np.nan, 20),
    (np.arange(60) / F_REF, np.arange(60) / F_REF, 100e-12, 0),
    (np.arange(60) / F_REF, np.arange(60) / F_REF, 100e-12, 2.5),
    (np.ones((2, 30)), np.arange(60) / F_REF, 100e-12, 20),
])
def test_acquisition_of_missing_or_garbled_edges_fails(refs, divs, tolerance, held):
    with pytest.raises(ValueError):
        acquisition_time(refs, divs, tolerance, held)


# read_wrdata

def test_read_wrdata_ngspice_clock():
    """tests/cases/clk640.txt: ngspice -b clk640.sp (640 MHz, 30 %, div +40 ps)."""
    d = read_wrdata(CASES / "clk640.txt")
    assert list(d) == ["time", "v(ref)", "v(div)"]
    t = d["time"]
    assert t.size == 332 and np.ptp(np.diff(t)) > 0  # non-uniform steps
    assert frequency(t, d["v(ref)"], 0.9) == pytest.approx(F, rel=1e-6)
    assert duty(t, d["v(ref)"], 0.9) == pytest.approx(30.0, abs=1e-3)
    e = phase_errors(crossings(t, d["v(ref)"], 0.9), crossings(t, d["v(div)"], 0.9))
    assert e.size == 5
    assert e == pytest.approx(np.full(5, 40 * PS), abs=1e-3 * PS)


def test_read_wrdata_without_header():
    d = read_wrdata(CASES / "noheader.txt")
    assert list(d) == ["time", "v1", "v2"]
    assert d["v1"] == pytest.approx([0.0, 0.9, 1.8])
    assert d["v2"] == pytest.approx([1.8, 0.9, 0.0])
    d = read_wrdata(CASES / "noheader.txt", names=["ref", "div"])
    assert d["div"] == pytest.approx([1.8, 0.9, 0.0])


def test_read_wrdata_single_scale():
    d = read_wrdata(CASES / "singlescale.txt")
    assert list(d) == ["time", "v(a)", "v(b)"]
    assert d["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert d["v(b)"] == pytest.approx([1.8, 0.9, 0.0])


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt")


@pytest.mark.parametrize("name, why", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data"),
    ("text_mid.txt", "non-numeric"),
    ("odd_columns.txt", "pairs"),
    ("short_row.txt", "columns"),
    ("nan.txt", "NaN"),
    ("scale_mismatch.txt", "scale column"),
])
def test_read_wrdata_rejects_garbled(name, why):
    with pytest.raises(ValueError, match=why):
        read_wrdata(CASES / name)


def test_read_wrdata_rejects_wrong_name_count():
    with pytest.raises(ValueError, match="names"):
        read_wrdata(CASES / "noheader.txt", names=["only_one"])


# ---------------------------------------------------------------- mean_over (supply power)

def test_mean_over_known_answer_and_window():
    # A 1 mA current for the first half of each 10 ns, 0 for the second: mean 0.5 mA over whole
    # periods, 1 mA over a first half alone, 0 over a second half alone (catches a swapped window).
    t = np.linspace(0, 40e-9, 4001)
    i = np.where((t % 10e-9) < 5e-9, 1e-3, 0.0)
    assert measure.mean_over(t, i, 0, 40e-9) == pytest.approx(0.5e-3, rel=2e-3)
    assert measure.mean_over(t, i, 10e-9, 14.9e-9) == pytest.approx(1e-3, rel=1e-3)
    assert measure.mean_over(t, i, 15.1e-9, 19.9e-9) == pytest.approx(0.0, abs=1e-9)


def test_mean_over_uneven_steps_and_sign():
    # Uneven samples of a ramp from -2 to +6: the mean is +2, not the mean of the samples.
    t = np.r_[np.linspace(0, 1, 5), np.linspace(1.001, 4, 400)]
    y = -2 + 2 * t
    assert measure.mean_over(t, y, 0, 4) == pytest.approx(2.0, rel=1e-6)
    assert measure.mean_over(t, -y, 0, 4) == pytest.approx(-2.0, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(0, 0), (2, 1), (-1, 1), (0, 5), (np.nan, 1)])
def test_mean_over_bad_window(start, stop):
    t = np.linspace(0, 4, 41)
    with pytest.raises(ValueError):
        measure.mean_over(t, t, start, stop)


def test_mean_over_garbled():
    with pytest.raises(ValueError):
        measure.mean_over([0, 1, 2], [0, np.nan, 1], 0, 2)
    with pytest.raises(ValueError):
        measure.mean_over([0, 1, 2], [0, 1], 0, 2)


def pulses(rise, fall, count=3, vdd=1.8, glitch=False):
    """Pulses with linear edges of the given durations (0 to vdd), sampled unevenly."""
    corners_t, corners_v = [0.0], [0.0]
    for k in range(count):
        s = 1e-9 + k * 5e-9
        corners_t += [s, s + rise, s + 2e-9, s + 2e-9 + fall]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(count * 5e-9 + 1e-9)
    corners_v.append(0.0)
    ct, cv = np.array(corners_t), np.array(corners_v)
    if glitch:
        # a runt to 0.5 vdd and back before the first edge
        ct = np.r_[ct[:1], 0.5e-9, 0.55e-9, 0.6e-9, ct[1:]]
        cv = np.r_[cv[:1], 0.0, vdd / 2, 0.0, cv[1:]]
    fill = np.sort(np.random.default_rng(2).uniform(ct[0], ct[-1], 2000))
    t = np.union1d(ct, fill)
    return t, np.interp(t, ct, cv)


@pytest.mark.parametrize("rise, fall", [(100 * PS, 250 * PS), (250 * PS, 100 * PS)])
def test_transition_known_answer_both_orders(rise, fall):
    t, v = pulses(rise, fall)
    assert measure.transition(t, v, 0.18, 1.62, "rise") == pytest.approx(0.8 * rise, rel=1e-6)
    assert measure.transition(t, v, 0.18, 1.62, "fall") == pytest.approx(0.8 * fall, rel=1e-6)


def test_transition_window_and_runt():
    t, v = pulses(100 * PS, 250 * PS, glitch=True)
    # the runt never reaches 1.62 V, so it starts no rise; only edges inside the window count
    assert measure.transition(t, v, 0.18, 1.62, "rise") == pytest.approx(80 * PS, rel=1e-6)
    assert measure.transition(t, v, 0.18, 1.62, "rise", start=5e-9, stop=7e-9) == pytest.approx(80 * PS, rel=1e-6)
    with pytest.raises(ValueError, match="no whole rise"):
        measure.transition(t, v, 0.18, 1.62, "rise", start=12e-9, stop=15e-9)


def test_transition_missing_or_garbled():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError, match="no whole rise"):
        measure.transition(t, np.zeros_like(t), 0.18, 1.62, "rise")
    with pytest.raises(ValueError):
        measure.transition(t, np.full_like(t, np.nan), 0.18, 1.62, "rise")
    with pytest.raises(ValueError, match="low < high"):
        measure.transition(t, t, 1.62, 0.18, "rise")
    with pytest.raises(ValueError, match="edge must be"):
        measure.transition(t, t, 0.18, 1.62, "both")
