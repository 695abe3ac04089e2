"""Phase-domain model of the charge-pump PLL: loop gain, noise transfer, jitter, spur and lock transient.

Kv is in Hz/V, and phase noise is the one-sided S_phi in rad^2/Hz of the 640 MHz output.
"""

import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicHermiteSpline, CubicSpline
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


def _positive(name, value):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


@dataclass(frozen=True)
class Filter:
    """Series R-C1 in shunt with C2."""
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("r", "c1", "c2"):
            _positive(name, getattr(self, name))

    @property
    def ctot(self):
        return self.c1 + self.c2

    @property
    def tau(self):
        return self.r * self.c1 * self.c2 / self.ctot

    def z(self, s):
        return (1 + s * self.r * self.c1) / (s * self.ctot * (1 + s * self.tau))

    def step(self, charge, diff, current, h):
        """Exact update over h with a constant current: total charge and v(C2) - v(C1).

        The total charge integrates the current; the difference relaxes through R towards
        current * R * C1 / Ctot with the time constant R * C1 * C2 / Ctot.
        """
        settled = current * self.r * self.c1 / self.ctot
        return charge + current * h, settled + (diff - settled) * np.exp(-h / self.tau)

    def voltage(self, charge, diff):
        """The control voltage (on C2) from the total charge and the difference."""
        return (charge + self.c1 * diff) / self.ctot


@dataclass(frozen=True)
class Loop:
    """The loop at one operating point; pole is the control path's, from vctrl to the ring's current."""
    icp: float
    kv: float
    filter: Filter
    n: int = 32
    f_ref: float = 20e6
    pole: float = math.inf

    def __post_init__(self):
        _positive("icp", self.icp)
        _positive("kv", self.kv)
        _positive("f_ref", self.f_ref)
        if not float(self.pole) > 0:
            raise ValueError(f"pole must be a positive frequency or infinity, got {self.pole}")
        if int(self.n) != self.n or self.n < 1:
            raise ValueError(f"n must be a positive integer, got {self.n}")

    @property
    def t_ref(self):
        return 1 / self.f_ref

    def control(self, s):
        """The control path from vctrl to the ring's frequency, relative to its low-frequency gain."""
        return 1 / (1 + s / (2 * np.pi * self.pole))


def open_loop(loop, f):
    """H(s) = Icp Kv Hc(s) Z(s) exp(-s Tref/2) / (N s), the detector's sampling delay included."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.icp * loop.kv * loop.control(s) * loop.filter.z(s) * np.exp(-s * loop.t_ref / 2) / (loop.n * s)


def crossover(loop):
    """Frequency where |H| falls through 1."""
    gain = lambda log_f: np.log(np.abs(open_loop(loop, np.exp(log_f))))
    low, high = np.log(1.0), np.log(loop.f_ref)
    if not gain(low) > 0 > gain(high):
        raise ValueError("the open-loop gain does not cross 1 between 1 Hz and the reference frequency")
    return float(np.exp(brentq(gain, low, high, xtol=1e-12)))


def phase_margin(loop):
    """180 degrees plus the phase of H at the crossover, in degrees."""
    return float(180 + np.degrees(np.angle(open_loop(loop, crossover(loop)))))


def ntf_pump(loop, f):
    """Output phase per ampere of noise current at the pump output (rad/A)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 2 * np.pi * loop.kv * loop.control(s) * loop.filter.z(s) / (s * (1 + open_loop(loop, f)))


def ntf_resistor(loop, f):
    """Output phase per volt of noise in series with the filter's R (rad/V)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    lpf = loop.filter
    vctrl = lpf.c1 / (lpf.ctot + s * lpf.r * lpf.c1 * lpf.c2)
    return 2 * np.pi * loop.kv * loop.control(s) * vctrl / (s * (1 + open_loop(loop, f)))


def ntf_vco(loop, f):
    """Output phase per radian of the free-running oscillator's phase: the loop's high-pass."""
    return 1 / (1 + open_loop(loop, f))


def ntf_divider(loop, f):
    """Output phase per radian of phase at the divider's output (N times the closed loop)."""
    h = open_loop(loop, f)
    return loop.n * h / (1 + h)


def resistor_noise(r, temp_c):
    """4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * _positive("r", r)


def white_flicker(f, spectra):
    """Split spectra sampled at f (last axis) into a white level and a flicker coefficient (S = W + K/f).

    W is the level at the highest frequency and K takes the excess at the lowest.
    """
    f = np.asarray(f, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("noise frequencies must be positive and rising")
    if spectra.shape[-1] != f.size or not np.all(np.isfinite(spectra)) or np.any(spectra < 0):
        raise ValueError("noise spectra must be finite, non-negative and one value a frequency")
    white = spectra[..., -1]
    flicker = np.maximum(spectra[..., 0] - white, 0) * f[0]
    return white, flicker


def ring_phase_noise(f, f_osc, isf, white, flicker, stages):
    """Free-running phase noise of the ring from its impulse sensitivity and its devices' noise.

    isf: (modes, phases) excess phase per injected charge (rad/C) at the kicked output pair, in the
    differential and common modes. white, flicker: (devices, modes, phases), the noise current of
    each device in each mode at the cycle's bias points (A^2/Hz, and A^2 for K/f). White noise is
    cyclostationary: its phase drift averages isf^2 times the noise over the cycle. A device's
    flicker is one slow process modulated over the cycle, so it adds coherently through the mean
    of isf times its amplitude; devices, modes and stages add in power.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if isf.ndim != 2 or white.shape[1:] != isf.shape or flicker.shape != white.shape:
        raise ValueError(f"isf {isf.shape}, white {white.shape} and flicker {flicker.shape} do not match")
    for name, array in (("isf", isf), ("white", white), ("flicker", flicker)):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds NaN or infinity")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise spectra must be non-negative")
    _positive("f_osc", f_osc)
    drift_white = stages * np.sum(np.mean(isf ** 2 * white, axis=-1))
    drift_flicker = stages * np.sum(np.mean(isf * np.sqrt(flicker), axis=-1) ** 2)
    f = np.asarray(f, dtype=float)
    return (drift_white + drift_flicker / f) / (2 * np.pi * f) ** 2


def control_phase_noise(f, kv, gain, spectrum):
    """Free-running phase noise from noise on a tail bias net: S_phi = (Kv/gain)^2 S_v / f^2.

    gain is the net's low-frequency gain from vctrl, so Kv/gain is the oscillator's gain from the net.
    """
    f = np.asarray(f, dtype=float)
    return (kv / _positive("gain", gain)) ** 2 * np.asarray(spectrum, dtype=float) / f ** 2


def edge_jitter_spectrum(f, f_ref, white, flicker, window, current):
    """Timing noise of one edge a reference cycle (s^2/Hz) from switching nodes' noise currents.

    Each node's noise current, integrated over the window in which the node swings, moves the edge by
    charge / current. The white part folds into the band below f_ref/2; the flicker part stays.
    """
    white, flicker, window, current = (np.asarray(x, dtype=float) for x in (white, flicker, window, current))
    if not (white.shape == flicker.shape == window.shape == current.shape) or white.ndim != 1:
        raise ValueError("switching-node arrays must be 1-D and of one length")
    if np.any(window <= 0) or np.any(current == 0) or np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("switching-node windows and currents must be non-zero, noise non-negative")
    variance = np.sum(white / 2 * window / current ** 2)
    f = np.asarray(f, dtype=float)
    return 2 * variance / f_ref + np.sum(flicker * (window / current) ** 2) / f


def jitter(f_out, f, sources):
    """rms jitter (s) of each source and of their root-sum of squares over the band of f.

    sources: name -> output phase noise S_phi (rad^2/Hz) sampled at f.
    """
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the integration frequencies must be rising")
    result = {}
    for name, spectrum in sources.items():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != f.shape or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise ValueError(f"the spectrum of {name} is not finite, non-negative and one value a frequency")
        phase = np.sqrt(np.trapezoid(spectrum, f))
        result[name] = phase / (2 * np.pi * _positive("f_out", f_out))
    result["total"] = float(np.sqrt(sum(value ** 2 for value in result.values())))
    return result


def band(f_low=10e3, f_high=10e6, points=4000):
    """The integration band, log-spaced."""
    return np.geomspace(f_low, f_high, points)


def fundamental(t, current, period):
    """Complex amplitude of the first harmonic of one period of a sampled current."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("one period of current needs rising times, one value each")
    if not np.all(np.isfinite(current)):
        raise ValueError("the current holds NaN or infinity")
    span = t[-1] - t[0]
    if abs(span - period) > 1e-3 * period:
        raise ValueError(f"the samples span {span:.4e} s, not one period of {period:.4e} s")
    return 2 / period * np.trapezoid(current * np.exp(-2j * np.pi * (t - t[0]) / period), t)


def pulse_fundamental(amplitude, start, width, t0, period):
    """Complex amplitude of the first harmonic of a rectangular pulse, on the time axis of fundamental."""
    w = 2 * np.pi / period
    return 2 / period * amplitude * (np.exp(-1j * w * (start - t0)) - np.exp(-1j * w * (start + width - t0))) / (1j * w)


def spur(loop, ripple_current):
    """Reference spur (dBc) from the complex fundamental of the pump's current in lock.

    The ripple on vctrl, through the filter at f_ref, frequency-modulates the oscillator: each
    sideband is Kv V1 / (2 f_ref) of the carrier.
    """
    ripple = abs(ripple_current * loop.filter.z(2j * np.pi * loop.f_ref))
    if not np.isfinite(ripple) or ripple <= 0:
        raise ValueError("the pump's ripple has no fundamental")
    return float(20 * np.log10(loop.kv * ripple / (2 * loop.f_ref))), float(ripple)


class Curve:
    """A measured rising curve y(v) through its points, continued along its end slopes outside them.

    Between points it is the cubic Hermite interpolant with the not-a-knot spline's slopes, each held
    between zero and three times the smaller neighbouring secant: that keeps it rising wherever the
    points rise (Fritsch and Carlson's condition), and leaves the spline, exact on cubics, wherever the
    curve is smooth on the points' spacing.
    """

    def __init__(self, volts, values, name):
        volts = np.asarray(volts, dtype=float)
        values = np.asarray(values, dtype=float)
        if volts.ndim != 1 or volts.shape != values.shape or volts.size < 4:
            raise ValueError(f"{name}: {volts.size} points, need 4 or more, one value each")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
            raise ValueError(f"{name}: NaN or infinity in the points")
        order = np.argsort(volts)
        self.volts, self.values = volts[order], values[order]
        if np.any(np.diff(self.volts) <= 0):
            raise ValueError(f"{name}: repeated voltages")
        secants = np.diff(self.values) / np.diff(self.volts)
        if np.any(secants <= 0):
            k = int(np.argmax(secants <= 0))
            raise ValueError(f"{name}: does not rise from {self.volts[k]:.3f} to {self.volts[k + 1]:.3f} V "
                             f"({self.values[k]:.6g} to {self.values[k + 1]:.6g})")
        self.name = name
        bound = 3 * np.minimum(np.r_[secants[0], secants], np.r_[secants, secants[-1]])
        slopes = np.clip(CubicSpline(self.volts, self.values).derivative()(self.volts), 0, bound)
        self._cubic = CubicHermiteSpline(self.volts, self.values, slopes, extrapolate=False)
        self._slope = self._cubic.derivative()
        self.end_slopes = (float(slopes[0]), float(slopes[-1]))

        # plain floats for extended, which the lock transient calls in its inner loop
        self._knots = [float(v) for v in self.volts]
        self._pieces = [[float(c) for c in self._cubic.c[:, k]] for k in range(self.volts.size - 1)]

    @property
    def low(self):
        return float(self.volts[0])

    @property
    def high(self):
        return float(self.volts[-1])

    def _inside(self, v):
        v = np.asarray(v, dtype=float)
        if np.any(v < self.low - 1e-9) or np.any(v > self.high + 1e-9):
            raise ValueError(f"{self.name}: {v} V is outside the measured {self.low:.3f} to {self.high:.3f} V")
        return np.clip(v, self.low, self.high)

    def __call__(self, v):
        return self._cubic(self._inside(v))

    def slope(self, v):
        return self._slope(self._inside(v))

    def extended(self, v):
        """The curve inside the measured range, continued along the end slopes outside it."""
        knots = self._knots
        if v <= knots[0]:
            return float(self.values[0]) + self.end_slopes[0] * (v - knots[0])
        if v >= knots[-1]:
            return float(self.values[-1]) + self.end_slopes[1] * (v - knots[-1])
        k = bisect.bisect_right(knots, v) - 1
        a, b, c, d = self._pieces[k]
        dv = v - knots[k]
        return ((a * dv + b) * dv + c) * dv + d

    def solve(self, value):
        """The voltage in the measured range where the curve takes value."""
        if not self.values[0] <= value <= self.values[-1]:
            raise ValueError(f"{self.name} does not reach {value:.6g} between {self.low:.3f} and {self.high:.3f} V")
        return float(brentq(lambda v: float(self._cubic(v)) - value, self.low, self.high, xtol=1e-12))

    def shifted(self, offset):
        """The same curve moved by a constant."""
        return Curve(self.volts, self.values + offset, self.name)

    def table(self, steps, margin):
        """Samples (v, y) for a piecewise-linear copy: `steps` equal steps across each measured
        interval, and one point `margin` beyond each end on the end slope."""
        inside = [np.linspace(a, b, steps + 1)[:-1] for a, b in zip(self.volts[:-1], self.volts[1:])]
        volts = np.r_[self.low - margin, np.concatenate(inside), self.high, self.high + margin]
        return volts, np.array([self.extended(float(v)) for v in volts])


class Sampled:
    """A measured curve y(v), interpolated between dense samples over its measured range."""

    def __init__(self, volts, values, name):
        volts = np.asarray(volts, dtype=float)
        values = np.asarray(values, dtype=float)
        if volts.ndim != 1 or volts.shape != values.shape or volts.size < 2:
            raise ValueError(f"{name}: {volts.size} points, need 2 or more, one value each")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
            raise ValueError(f"{name}: NaN or infinity in the points")
        if np.any(np.diff(volts) <= 0):
            raise ValueError(f"{name}: voltages must rise")
        self.volts, self.values, self.name = volts, values, name

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        if np.any(v < self.volts[0] - 1e-9) or np.any(v > self.volts[-1] + 1e-9):
            raise ValueError(f"{self.name}: {v} V is outside the measured {self.volts[0]:.3f} to {self.volts[-1]:.3f} V")
        return np.interp(v, self.volts, self.values)


@dataclass
class Pump:
    """Up and down currents against the output voltage, and the reset pulse that both share."""
    up: Sampled
    down: Sampled
    reset: float

    def __post_init__(self):
        _positive("reset", self.reset)

    def icp(self, v):
        return (self.up(v) + self.down(v)) / 2


def lagged(u0, ramp, tau, lag, dt):
    """u(dt) for du/dt = (v - u)/lag from u(0) = u0, with v = a + b t + c exp(-t/tau), ramp = (a, b, c).

    lag = 0 gives v itself; lag must differ from tau.
    """
    a, b, c = ramp
    if lag == 0:
        return a + b * dt + c * math.exp(-dt / tau)
    ratio = tau / (tau - lag)
    k = u0 - (a - b * lag + c * ratio)
    return a + b * (dt - lag) + c * ratio * math.exp(-dt / tau) + k * math.exp(-dt / lag)


def lock_transient(pump, oscillator, lpf, v_start, first_div, cycles, n=32, f_ref=20e6, step_max=2e-9, control_tau=0.0):
    """Event-driven loop from a start with both capacitors at v_start, over a number of reference cycles.

    The tri-state detector sets up at each reference edge and dn at each /n edge; with both set, the
    reset pulse later clears both, and the pump charges the filter meanwhile with Iup(v) - Idn(v).
    Between events the filter is updated exactly for a constant current, and the oscillator's phase
    integrates its measured f(u) (Simpson's rule), continued along its end slopes where u leaves the
    measured range; u is vctrl through the control path's first-order lag control_tau, also exact
    between events. The pump's currents follow vctrl and stay at their end values beyond their
    measured range. Reference edges fall at k/f_ref, the first /n edge at first_div. Returns the
    reference edges, the /n edges, vctrl at each reference edge, and the lowest and highest vctrl.
    """
    t_ref = 1 / f_ref
    f_of = oscillator.extended
    up_v, up_i = pump.up.volts, pump.up.values
    down_v, down_i = pump.down.volts, pump.down.values
    tau, c1, ctot = lpf.tau, lpf.c1, lpf.ctot
    share = lpf.r * c1 / ctot
    lag = float(control_tau)
    if lag < 0 or not math.isfinite(lag):
        raise ValueError(f"control_tau must be zero or positive, got {lag}")
    if lag > 0 and abs(lag - tau) < 1e-6 * tau:
        lag = tau * (1 + 1e-6)    # the closed form below has a removable singularity at lag = tau
    charge, diff = ctot * float(v_start), 0.0
    u = float(v_start)
    up = down = False
    reset_end = math.inf
    t = min(0.0, float(first_div)) - t_ref / 4
    phase = -f_of(float(v_start)) * (float(first_div) - t)
    target = 0.0
    next_ref = 0.0
    lowest = highest = float(v_start)
    refs, divs, volts = [], [], []
    end = (cycles - 0.5) * t_ref
    while t < end:
        v = (charge + c1 * diff) / ctot
        current = (float(np.interp(v, up_v, up_i)) if up else 0.0) - (float(np.interp(v, down_v, down_i)) if down else 0.0)
        settled = current * share

        ramp = ((charge + c1 * settled) / ctot, current / ctot, c1 * (diff - settled) / ctot)

        def after(dt):
            return lagged(u, ramp, tau, lag, dt)

        def gained(dt):
            return dt / 6 * (f_of(u) + 4 * f_of(after(dt / 2)) + f_of(after(dt)))

        h = min(next_ref, reset_end, t + step_max) - t
        advance = gained(h)
        divided = phase + advance >= target
        if divided:
            dt = h * (target - phase) / advance
            dt += (target - phase - gained(dt)) / f_of(after(dt))
            h = min(max(dt, 0.0), h)
        u = after(h)
        charge, diff = lpf.step(charge, diff, current, h)
        t += h
        v = (charge + c1 * diff) / ctot
        lowest, highest = min(lowest, v), max(highest, v)
        if divided:
            phase = target
            target += n
            divs.append(t)
            down = True
        else:
            phase += advance
        if t >= next_ref - 1e-15:
            refs.append(next_ref)
            volts.append(v)
            up = True
            next_ref += t_ref
        if t >= reset_end - 1e-15:
            up = down = False
            reset_end = math.inf
        elif up and down and reset_end == math.inf:
            reset_end = t + pump.reset
    return np.array(refs), np.array(divs), np.array(volts), (lowest, highest)
