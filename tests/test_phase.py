"""Known answers for the phase-domain model (model/phase.py)."""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import phase

N = 32
F_REF = 20e6
ICP = 100e-6
KV = 230e6
FC = 0.8e6


def design(icp=ICP, kv=KV, fc=FC):
    """The architecture's filter: |Z(j wc)| = 4 / (wc Ctot) with fz = fc/4, fp = 4 fc, C1/C2 = 15."""
    wc = 2 * math.pi * fc
    ctot = 4 * icp * kv / (N * wc ** 2)
    c1, c2 = ctot * 15 / 16, ctot / 16
    r = 1 / (wc / 4 * c1)
    return phase.Loop(icp, kv, phase.Filter(r, c1, c2), N, F_REF)


def test_crossover_and_margin_of_the_designed_type_two_loop():
    loop = design()
    assert phase.crossover(loop) == pytest.approx(FC, rel=1e-6)
    # atan(4) - atan(1/4) is 61.93 degrees; the sampling delay takes wc Tref / 2 = 7.2 degrees
    delay = math.degrees(2 * math.pi * FC / F_REF / 2)
    expected = math.degrees(math.atan(4) - math.atan(0.25)) - delay
    assert phase.phase_margin(loop) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(54.72, abs=0.01)


def test_control_pole_takes_its_phase_at_the_crossover():
    base = design()
    slowed = phase.Loop(ICP, KV, base.filter, N, F_REF, pole=8e6)
    fc = phase.crossover(slowed)
    # |1 + j fc/fp| moves the crossover by under 1 %; the margin loses atan(fc / fp), about 5.7 degrees
    assert fc == pytest.approx(FC, rel=0.01) and fc < FC
    lost = phase.phase_margin(base) - phase.phase_margin(slowed)
    assert lost == pytest.approx(math.degrees(math.atan(fc / 8e6)), abs=0.3)
    assert abs(phase.open_loop(slowed, 8e6) / phase.open_loop(base, 8e6)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    with pytest.raises(ValueError):
        phase.Loop(ICP, KV, base.filter, N, F_REF, pole=0)


def test_twice_the_pump_current_moves_the_crossover():
    base = design()
    doubled = phase.Loop(2 * ICP, KV, base.filter, N, F_REF)
    halved = phase.Loop(ICP / 2, KV, base.filter, N, F_REF)
    assert phase.crossover(doubled) > 1.4 * FC
    assert phase.crossover(halved) < 0.7 * FC
    assert phase.phase_margin(doubled) != pytest.approx(phase.phase_margin(base), abs=1)


def test_open_loop_gain_and_phase_at_a_point():
    loop = design()
    s = 2j * math.pi * 3e6
    lpf = loop.filter
    z = (1 + s * lpf.r * lpf.c1) / (s * (lpf.c1 + lpf.c2) * (1 + s * lpf.r * lpf.c1 * lpf.c2 / (lpf.c1 + lpf.c2)))
    expected = ICP * KV * z * np.exp(-s / F_REF / 2) / (N * s)
    assert phase.open_loop(loop, 3e6) == pytest.approx(expected, rel=1e-12)


def test_filter_step_is_the_circuit_response():
    lpf = phase.Filter(7.6e3, 104e-12, 6.9e-12)
    current = 80e-6
    t = 150e-9

    def circuit(_, state):
        vctrl, vc1 = state
        through_r = (vctrl - vc1) / lpf.r
        return [(current - through_r) / lpf.c2, through_r / lpf.c1]

    solved = solve_ivp(circuit, (0, t), [0.9, 0.9], rtol=1e-10, atol=1e-13).y[:, -1]
    charge, diff = lpf.step(lpf.ctot * 0.9, 0.0, current, t)
    assert lpf.voltage(charge, diff) == pytest.approx(solved[0], abs=1e-9)
    assert lpf.voltage(charge, diff) - diff == pytest.approx(solved[1], abs=1e-9)
    # two half steps are one step
    halves = lpf.step(*lpf.step(lpf.ctot * 0.9, 0.0, current, t / 2), current, t / 2)
    assert halves == pytest.approx((charge, diff), rel=1e-12)


def test_filter_step_closed_form():
    lpf = phase.Filter(10e3, 100e-12, 10e-12)
    current, t = 50e-6, 40e-9
    charge, diff = lpf.step(0.0, 0.0, current, t)
    closed = current * t / lpf.ctot + current * lpf.r * (lpf.c1 / lpf.ctot) ** 2 * (1 - math.exp(-t / lpf.tau))
    assert lpf.voltage(charge, diff) == pytest.approx(closed, rel=1e-12)


def flat_pump(icp=ICP, reset=230e-12):
    volts = np.linspace(0.2, 1.6, 15)
    return phase.Pump(phase.Sampled(volts, np.full(15, icp), "up"), phase.Sampled(volts, np.full(15, icp), "dn"), reset)


def linear_oscillator(kv=KV, v0=0.9):
    volts = np.linspace(0.4, 1.4, 6)
    return phase.Curve(volts, N * F_REF + kv * (volts - v0), "f")


def test_event_driven_loop_settles_like_the_linear_loop():
    loop = design()
    step = -0.5e-9
    refs, divs, _, _ = phase.lock_transient(flat_pump(), linear_oscillator(), loop.filter, 0.9, step, 120)
    errors = divs[: len(refs)] - refs

    # the linear loop: average pump current Icp e / Tref, the /32 edge moving at -Kv dv / f_out
    lpf = loop.filter
    f_out = N * F_REF

    def linear(_, state):
        charge, diff, e = state
        current = ICP * e * F_REF
        v = lpf.voltage(charge, diff) - 0.9
        return [current, current / lpf.c2 - diff / lpf.tau, -KV * v / f_out]

    # the detector acts on each cycle's error at its edge; the averaged current spreads it over the cycle,
    # so the linear loop runs half a period behind (the sampling delay of the open-loop gain)
    times = refs + 0.5 / F_REF
    solved = solve_ivp(linear, (0, times[-1]), [lpf.ctot * 0.9, 0.0, step], t_eval=times, rtol=1e-9, atol=1e-18)
    assert np.max(np.abs(errors - solved.y[2])) < 0.04 * abs(step)
    twice = phase.lock_transient(flat_pump(2 * ICP), linear_oscillator(), loop.filter, 0.9, step, 120)
    assert np.max(np.abs(twice[1][:len(twice[0])] - twice[0] - solved.y[2])) > 0.1 * abs(step)
    assert abs(errors[-1]) < 0.01 * abs(step)
    # overshoot of a 55 degree loop: the error crosses zero and comes back
    assert np.max(errors) > 0.05 * abs(step)


def test_lagged_control_voltage_against_its_differential_equation():
    ramp, tau, lag, u0 = (0.85, 2e5, 0.12), 48e-9, 17e-9, 0.80
    v = lambda t: ramp[0] + ramp[1] * t + ramp[2] * math.exp(-t / tau)
    solved = solve_ivp(lambda t, u: [(v(t) - u[0]) / lag], (0, 200e-9), [u0], t_eval=[5e-9, 40e-9, 200e-9],
                       rtol=1e-10, atol=1e-14)
    for t, expected in zip(solved.t, solved.y[0]):
        assert phase.lagged(u0, ramp, tau, lag, t) == pytest.approx(expected, abs=1e-9)
    # no lag: u is v itself
    assert phase.lagged(u0, ramp, tau, 0.0, 40e-9) == pytest.approx(v(40e-9), abs=1e-12)


def test_event_driven_loop_with_the_control_path_lag():
    loop = design()
    step, lag = -0.5e-9, 60e-9
    refs, divs, _, _ = phase.lock_transient(flat_pump(), linear_oscillator(), loop.filter, 0.9, step, 80,
                                            control_tau=lag)
    errors = divs[: len(refs)] - refs
    lpf = loop.filter
    f_out = N * F_REF

    def linear(_, state, lag):
        charge, diff, u, e = state
        current = ICP * e * F_REF
        v = lpf.voltage(charge, diff)
        return [current, current / lpf.c2 - diff / lpf.tau, (v - u) / lag, -KV * (u - 0.9) / f_out]

    times = refs + 0.5 / F_REF
    start = [lpf.ctot * 0.9, 0.0, 0.9, step]
    with_lag = solve_ivp(linear, (0, times[-1]), start, t_eval=times, args=(lag,), rtol=1e-9, atol=1e-18)
    without = solve_ivp(linear, (0, times[-1]), start, t_eval=times, args=(1e-12,), rtol=1e-9, atol=1e-18,
                        method="Radau")
    assert np.max(np.abs(errors - with_lag.y[3])) < 0.04 * abs(step)
    assert np.max(np.abs(errors - without.y[3])) > 0.1 * abs(step)
    with pytest.raises(ValueError):
        phase.lock_transient(flat_pump(), linear_oscillator(), loop.filter, 0.9, step, 10, control_tau=-1e-9)


def test_event_driven_loop_with_a_swapped_pump_runs_away():
    loop = design()
    pump = flat_pump(-ICP)
    with pytest.raises(ValueError):
        phase.Pump(pump.up, pump.down, -1)
    refs, divs, _, (low, high) = phase.lock_transient(pump, linear_oscillator(), loop.filter, 0.9, -0.5e-9, 60)
    assert high - low > 0.5


def test_spur_of_a_known_ripple():
    loop = design()
    z = abs(loop.filter.z(2j * math.pi * F_REF))
    ripple = 10e-6
    spur, volts = phase.spur(loop, ripple / z)
    # beta = Kv V1 / f_ref = 230e6 * 10e-6 / 20e6; each sideband is beta / 2
    assert volts == pytest.approx(ripple, rel=1e-12)
    assert spur == pytest.approx(20 * math.log10(KV * ripple / (2 * F_REF)), abs=1e-9)
    assert spur == pytest.approx(-84.80, abs=0.01)


def test_fundamental_of_a_sampled_cosine_and_a_pulse():
    period = 1 / F_REF
    t = np.linspace(0, period, 20001)
    assert phase.fundamental(t, 3e-6 * np.cos(2 * math.pi * F_REF * t), period) == pytest.approx(3e-6, abs=1e-12)
    # a narrow pulse of charge q: |I1| is 2 q / T
    pulse = np.where((t > 1e-9) & (t <= 1.2e-9), 100e-6, 0.0)
    measured = phase.fundamental(t, pulse, period)
    assert abs(measured) == pytest.approx(2 * 100e-6 * 0.2e-9 / period, rel=2e-3)
    assert phase.pulse_fundamental(100e-6, 1e-9, 0.2e-9, 0.0, period) == pytest.approx(measured, rel=2e-3)


def test_fundamental_needs_one_period():
    period = 1 / F_REF
    t = np.linspace(0, period / 2, 100)
    with pytest.raises(ValueError):
        phase.fundamental(t, np.ones(100), period)
    t = np.linspace(0, period, 100)
    with pytest.raises(ValueError):
        phase.fundamental(t, np.r_[np.ones(99), np.nan], period)


def test_jitter_of_white_and_of_one_over_f_squared_phase_noise():
    f = phase.band(10e3, 10e6, 20000)
    white = np.full(f.size, 1e-12)
    falling = 1e-2 / f ** 2
    result = phase.jitter(640e6, f, {"white": white, "falling": falling})
    assert result["white"] == pytest.approx(math.sqrt(1e-12 * (10e6 - 10e3)) / (2 * math.pi * 640e6), rel=1e-4)
    assert result["falling"] == pytest.approx(math.sqrt(1e-2 * (1 / 10e3 - 1 / 10e6)) / (2 * math.pi * 640e6), rel=1e-4)
    assert result["total"] == pytest.approx(math.hypot(result["white"], result["falling"]), rel=1e-12)


def test_jitter_rejects_garbled_spectra():
    f = phase.band()
    with pytest.raises(ValueError):
        phase.jitter(640e6, f, {"vco": -np.ones(f.size)})
    with pytest.raises(ValueError):
        phase.jitter(640e6, f, {"vco": np.ones(f.size - 1)})
    with pytest.raises(ValueError):
        phase.jitter(640e6, f[::-1], {"vco": np.ones(f.size)})


def test_ring_phase_noise_white_and_flicker():
    f = np.array([1e5, 1e6])
    phases = np.arange(16) / 16
    # constant sensitivity: white gives stages h^2 S / (2 pi f)^2, flicker stages h^2 K / f / (2 pi f)^2
    isf = np.array([np.full(16, 2e12), np.zeros(16)])
    white = np.zeros((1, 2, 16))
    white[0, 0] = 1e-22
    flicker = np.zeros((1, 2, 16))
    assert phase.ring_phase_noise(f, 640e6, isf, white, flicker, 4) == pytest.approx(4 * 4e24 * 1e-22 / (2 * math.pi * f) ** 2)
    flicker[0, 0] = 1e-16
    expected = 4 * (4e24 * 1e-22 + 4e24 * 1e-16 / f) / (2 * math.pi * f) ** 2
    assert phase.ring_phase_noise(f, 640e6, isf, white, flicker, 4) == pytest.approx(expected)
    # a sensitivity that averages to zero upconverts no flicker; its white noise averages h^2 / 2
    isf[0] = 2e12 * np.sin(2 * math.pi * phases)
    expected = 4 * (4e24 / 2 * 1e-22) / (2 * math.pi * f) ** 2
    assert phase.ring_phase_noise(f, 640e6, isf, white, flicker, 4) == pytest.approx(expected, rel=1e-9)


def test_ring_phase_noise_rejects_mismatched_arrays():
    with pytest.raises(ValueError):
        phase.ring_phase_noise([1e6], 640e6, np.ones((2, 16)), np.ones((1, 2, 8)), np.ones((1, 2, 8)), 4)
    with pytest.raises(ValueError):
        phase.ring_phase_noise([1e6], 640e6, np.ones((2, 16)), -np.ones((1, 2, 16)), np.ones((1, 2, 16)), 4)
    with pytest.raises(ValueError):
        phase.ring_phase_noise([1e6], 640e6, np.full((2, 16), np.nan), np.ones((1, 2, 16)), np.ones((1, 2, 16)), 4)


def test_control_phase_noise_and_edge_jitter():
    f = np.array([1e5])
    # 10 nV/rtHz on a net whose gain from vctrl is 0.5, Kv 200 MHz/V: 4 Hz/rtHz of frequency noise
    assert phase.control_phase_noise(f, 200e6, 0.5, 1e-16) == pytest.approx(16 / 1e10)
    with pytest.raises(ValueError):
        phase.control_phase_noise(f, 200e6, 0.0, 1e-16)
    # one node: white W over a window tau at current I gives Tref W tau / I^2 of timing noise
    spectrum = phase.edge_jitter_spectrum(f, F_REF, [1e-22], [0.0], [100e-12], [200e-6])
    assert spectrum == pytest.approx(1e-22 * 100e-12 / (200e-6) ** 2 / F_REF)
    with pytest.raises(ValueError):
        phase.edge_jitter_spectrum(f, F_REF, [1e-22], [0.0], [100e-12], [0.0])


def test_white_flicker_split():
    f = np.geomspace(1e3, 1e8, 21)
    white, flicker = phase.white_flicker(f, 2e-22 + 3e-17 / f)
    assert white == pytest.approx(2e-22, rel=2e-3)
    assert flicker == pytest.approx(3e-17, rel=1e-4)
    with pytest.raises(ValueError):
        phase.white_flicker(f[::-1], 2e-22 + 3e-17 / f)
    with pytest.raises(ValueError):
        phase.white_flicker(f, np.full(21, np.nan))


def test_noise_transfer_limits():
    loop = design()
    # far above the crossover the oscillator's noise passes and the divider's is filtered out
    assert abs(phase.ntf_vco(loop, 20e6)) == pytest.approx(1, abs=0.01)
    assert abs(phase.ntf_divider(loop, 1e3)) == pytest.approx(N, rel=1e-3)
    # in band the pump's noise reaches the output as 2 pi N / Icp per ampere
    assert abs(phase.ntf_pump(loop, 1e3)) == pytest.approx(2 * math.pi * N / ICP, rel=1e-3)
    assert abs(phase.ntf_vco(loop, 1e3)) < 1e-4


def test_resistor_noise():
    assert phase.resistor_noise(10e3, 27) == pytest.approx(4 * 1.380649e-23 * 300.15 * 10e3)
    with pytest.raises(ValueError):
        phase.resistor_noise(-1, 27)


def test_curve_through_a_quadratic_solve_slope_and_extension():
    volts = np.linspace(0.5, 1.2, 5)
    freqs = 400e6 + 300e6 * volts - 50e6 * volts ** 2
    curve = phase.Curve(volts, freqs, "f")
    assert curve.solve(640e6) == pytest.approx(np.roots([-50e6, 300e6, 400e6 - 640e6]).real.min(), abs=1e-9)
    assert curve.slope(0.9) == pytest.approx(300e6 - 100e6 * 0.9, rel=1e-9)
    assert curve.extended(1.3) == pytest.approx(curve(1.2) + curve.slope(1.2) * 0.1, rel=1e-12)
    assert curve.shifted(5e6)(0.9) == pytest.approx(curve(0.9) + 5e6)
    with pytest.raises(ValueError):
        curve(1.3)
    with pytest.raises(ValueError):
        curve.solve(2e9)


def test_curve_on_a_line():
    # 600 MHz at 0.5 V and 400 MHz/V, on unequal steps: 640 MHz at 0.6 V
    volts = np.array([0.4, 0.55, 0.85, 1.0, 1.1, 1.3])
    curve = phase.Curve(volts, 600e6 + 400e6 * (volts - 0.5), "f")
    assert curve.solve(640e6) == pytest.approx(0.6, abs=1e-9)
    assert curve.slope(0.77) == pytest.approx(400e6, rel=1e-9)
    assert curve(0.95) == pytest.approx(780e6, rel=1e-12)
    assert curve.extended(1.5) == pytest.approx(1000e6, rel=1e-12)
    assert curve.extended(0.2) == pytest.approx(480e6, rel=1e-12)
    assert curve.shifted(-40e6).solve(640e6) == pytest.approx(0.7, abs=1e-9)
    # points in any order
    backwards = phase.Curve(volts[::-1], 600e6 + 400e6 * (volts[::-1] - 0.5), "f")
    assert backwards.solve(640e6) == pytest.approx(0.6, abs=1e-9)


def flattening(v):
    """A ring's f(vctrl) that rises steeply and flattens: 850 MHz (1 - exp(-(v - 0.4 V) / 0.2 V))."""
    return 850e6 * (1 - np.exp(-(np.asarray(v) - 0.4) / 0.2))


def test_curve_of_a_ring_that_flattens():
    volts = np.linspace(0.5, 1.2, 6)
    freqs = flattening(volts)
    # a quartic least-squares fit misses a point of this curve by 0.66 MHz, over 0.1 % of 640 MHz
    quartic = np.polyfit(volts, freqs, 4)
    assert np.max(np.abs(np.polyval(quartic, volts) - freqs)) > 1e-3 * 640e6

    curve = phase.Curve(volts, freqs, "f")
    assert curve(volts) == pytest.approx(freqs, rel=1e-12)
    grid = np.linspace(0.5, 1.2, 2001)
    assert np.all(np.diff(curve(grid)) > 0)
    assert np.max(np.abs(curve(grid) - flattening(grid))) < 2e6
    # the slope, which sets Kv, within 3 % between the second and fifth points
    inner = np.linspace(volts[1], volts[-2], 500)
    true_slope = 850e6 / 0.2 * np.exp(-(inner - 0.4) / 0.2)
    assert np.max(np.abs(curve.slope(inner) / true_slope - 1)) < 0.03
    # 640 MHz at 0.4 - 0.2 ln(1 - 640/850) = 0.67963 V
    assert curve.solve(640e6) == pytest.approx(0.4 - 0.2 * math.log(1 - 640 / 850), abs=1e-3)


def test_curve_table_is_the_curve_with_its_end_slopes():
    volts = np.linspace(0.5, 1.2, 6)
    curve = phase.Curve(volts, flattening(volts), "f")
    x, y = curve.table(100, 0.1)
    assert x.size == 5 * 100 + 3 and np.all(np.diff(x) > 0)
    assert (x[0], x[-1]) == pytest.approx((0.4, 1.3))
    assert np.all(np.isin(volts, x))
    grid = np.linspace(0.45, 1.25, 4001)
    copy = np.interp(grid, x, y)
    assert np.max(np.abs(copy - [curve.extended(v) for v in grid])) < 1e-5 * 640e6
    assert (y[1] - y[0]) / (x[1] - x[0]) == pytest.approx(curve.end_slopes[0], rel=1e-9)
    assert (y[-1] - y[-2]) / (x[-1] - x[-2]) == pytest.approx(curve.end_slopes[1], rel=1e-9)


@pytest.mark.parametrize("volts, values", [
    ([0.5, 0.6, 0.7], [1, 2, 3]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [1, 2, np.nan, 4, 5]),
    ([0.5, 0.6, 0.6, 0.8, 0.9], [1, 2, 3, 4, 5]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [1, 2, 3, 4]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [1, 2, 1.9, 4, 5]),
    ([0.5, 0.6, 0.7, 0.8, 0.9], [1, 2, 2, 4, 5]),
    ([[0.5, 0.6], [0.7, 0.8]], [[1, 2], [3, 4]]),
])
def test_curve_rejects_garbled_points(volts, values):
    with pytest.raises(ValueError):
        phase.Curve(volts, values, "f")


def test_curve_that_falls_is_refused():
    volts = np.linspace(0.5, 1.2, 5)
    with pytest.raises(ValueError, match="does not rise from 0.500"):
        phase.Curve(volts, 900e6 - 200e6 * volts, "f")


@pytest.mark.parametrize("arguments", [(-1, 1e-10, 1e-11), (1e4, np.nan, 1e-11), (1e4, 1e-10, 0)])
def test_filter_rejects_garbled_values(arguments):
    with pytest.raises(ValueError):
        phase.Filter(*arguments)


def test_loop_rejects_garbled_values():
    lpf = phase.Filter(1e4, 1e-10, 1e-11)
    for icp, kv, n in ((0, 1e8, 32), (1e-4, -1e8, 32), (1e-4, 1e8, 32.5)):
        with pytest.raises(ValueError):
            phase.Loop(icp, kv, lpf, n)
    with pytest.raises(ValueError):
        phase.crossover(phase.Loop(1e-15, 1.0, lpf))


def test_sampled_curve_interpolates_and_rejects_what_it_cannot():
    sampled = phase.Sampled([0.2, 0.6, 1.0], [90e-6, 100e-6, 98e-6], "Iup")
    assert sampled(0.4) == pytest.approx(95e-6)
    with pytest.raises(ValueError):
        sampled(1.1)
    with pytest.raises(ValueError):
        phase.Sampled([0.2, 0.1, 1.0], [1, 2, 3], "Iup")
