"""Block measurements for the phase-domain model, simulated at the bench's corner in its own run folder."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import cells, phase, spice
from model.measure import crossings

F_REF = 20e6
N_DIV = 32
F_TARGET = N_DIV * F_REF
COUNT_CYCLES = 256              # reference cycles of the logic's count
EDGE = 100e-12                  # rise and fall of the bench's logic drives
R_SOURCE = 200                  # the reference's source impedance
R_CONTROL = 1e3                 # the logic's drive of en, hold and band bits
STEPS_A_CYCLE = 50              # trap steps a 640 MHz cycle, for frequency
ISF_STEPS_A_CYCLE = 100         # and for the kicks, whose phase shifts are a few ps
NOISE_FREQUENCIES = "dec 4 1e3 1e8"

# control voltages of the lock band's curve, as fractions of VDD (Vmid is measured in the search)
# the ring's f(I) bends at its top at ss -40 C, which a cubic through five points missed
CURVE_POINTS = (0.35, 0.22, 0.60, 0.66, 0.72)
CONTROL_SETTLE = 50e-9          # after a step of vctrl: six time constants of ntail at ss (pole 20 MHz)
START = 45e-9                   # the ring's start from its DC point, at the latest (bench startup)
EDGE_WAIT = 120e-9              # longest wait for a /32 edge: 16 cycles at 130 MHz
ISF_START = 100e-9              # before the unperturbed cycles of the kick run: the start and ntail settled

KICK_CHARGE = 0.5e-15           # about 1 % of a ring node's swing charge
KICK_WIDTH = 10e-12             # half-width of the triangular kick
KICK_PHASES = 16                # kicks in each mode, one a phase step
KICK_SPACING = 3                # cycles from one kick to the next
KICK_LEAD = 12                  # unperturbed cycles before the first kick
NOISE_PHASES = 16               # bias points over the cycle for .noise
POLE_BAND = (1e5, 1e9)          # the control path's AC response, Hz
POLE_FIT = 5e6                  # fitted with a single pole up to here, past the loop's crossover

PUMP_RAMP = (0.25, 1.55)        # the pump output's quasi-static ramp, V
PUMP_RAMP_TIME = 2e-3           # slow, because the reference lags vctrl
PUMP_RAMP_POINTS = 1000


class MeasurementFailed(Exception):
    pass


def noise_run(output, source, plot, raw):
    """.noise of v(output) from source as the deck's plot-th noise run, its spectra written to raw."""
    return [f"noise v({output}) {source} {NOISE_FREQUENCIES} 1", f"setplot noise{2 * plot - 1}", f"write {raw}"]


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float


@dataclass
class Bench:
    """Where and with what the decks run: the folder, the corner, and the files every deck includes."""
    folder: Path
    corner: Corner
    includes: list

    def deck(self, title, lines, control):
        text = [f"* {title}", *(f'.include "{path}"' for path in self.includes), *lines]
        if control:
            text += [".control", *control, ".endc"]
        return "\n".join(text + [".end"]) + "\n"


def drive(name, net, level, resistance=R_CONTROL):
    """A logic level through the driver's resistance."""
    return [f"v{name} {name}src 0 {level:.6g}", f"r{name} {name}src {net} {resistance:g}"]


def pick_band(counts):
    """The logic's rule on the counts so far (band 0 upward): the chosen band once a count passes 256, else None.

    A count not above the band below's ends the search as a failure. Past band 7 the top band stays.
    """
    if len(counts) > 1 and counts[-1] <= counts[-2]:
        raise MeasurementFailed(f"band {len(counts) - 1} counts {counts[-1]:.1f}, not above band {len(counts) - 2}'s {counts[-2]:.1f}")
    if counts[-1] > COUNT_CYCLES:
        band = len(counts) - 1
        return band if band == 0 or counts[-1] - COUNT_CYCLES < COUNT_CYCLES - counts[-2] else band - 1
    return 7 if len(counts) == 8 else None


def count(frequency):
    """/32 edges in the logic's 256 reference cycles."""
    return frequency / N_DIV * COUNT_CYCLES / F_REF


# pump

def pump_currents(bench):
    """Up current, then down current, while the held output ramps through the window."""
    vdd = bench.corner.vdd
    low, high = PUMP_RAMP
    t1, t2 = 2e-6, 2e-6 + PUMP_RAMP_TIME
    t3, t4 = t2 + 1e-6, t2 + 3e-6
    t5 = t4 + PUMP_RAMP_TIME
    lines = [f"vdd vdd 0 {vdd}", *drive("en", "en", vdd),
             f"vup upsrc 0 pwl(0 {vdd} {t3:.4e} {vdd} {t3 + EDGE:.4e} 0)", "rup upsrc up 500",
             f"vdn dnsrc 0 pwl(0 0 {t3:.4e} 0 {t3 + EDGE:.4e} {vdd})", "rdn dnsrc dn 500",
             f"vw w 0 pwl(0 {low} {t1:.4e} {low} {t2:.4e} {high} {t4:.4e} {high} {t5:.4e} {low})",
             "vmeter w out 0", *cells.PUMP, ".options method=trap"]
    step = PUMP_RAMP_TIME / PUMP_RAMP_POINTS
    control = ["save v(w) i(vmeter)", f"tran {step / 100:.4e} {t5:.4e} 0 {step:.4e}", "wrdata pump.txt v(w) i(vmeter)"]
    spice.run(bench.folder, "pump", bench.deck("pump currents over the window", lines, control))
    data = np.loadtxt(bench.folder / "pump.txt", ndmin=2)
    t, w, into = data[:, 0], data[:, 1], data[:, 3]
    rising = (t > t1) & (t < t2)
    falling = (t > t4) & (t < t5)
    if rising.sum() < 100 or falling.sum() < 100:
        raise MeasurementFailed("pump: too few points on the ramps")
    order = np.argsort(w[falling])
    up = phase.Sampled(w[rising], -into[rising], "Iup(v)")
    down = phase.Sampled(w[falling][order], into[falling][order], "Idn(v)")
    mid = np.mean(PUMP_RAMP)
    if not (up(mid) > 0 and down(mid) > 0):
        raise MeasurementFailed(f"pump: Iup {up(mid):.3e} A and Idn {down(mid):.3e} A at {mid:.2f} V must both be positive")
    return up, down


@dataclass
class PumpNoise:
    frequency: np.ndarray
    pump: np.ndarray         # the pump's own devices (drivers, core, buffer, bias), A^2/Hz
    reference: np.ndarray    # vco_vi's devices through the pump's reference, A^2/Hz


def pump_noise(bench, v_lock):
    """Noise current of the pump in its on state (up and dn both on), output held at v_lock, by source."""
    vdd = bench.corner.vdd
    lines = [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vup up 0 {vdd}", f"vdn dn 0 {vdd}",
             f"vw w 0 dc {v_lock:.6f} ac 1", "vmeter w out 0", "hsense sense 0 vmeter 1", *cells.PUMP,
             ".options sparse"]
    control = ["set filetype=ascii", *noise_run("sense", "vw", 1, "pump_noise.raw")]
    spice.run(bench.folder, "pump_noise", bench.deck("pump noise in its on state", lines, control))
    frequency, _, devices = noise_spectra(bench.folder / "pump_noise.raw", cells.PUMP_DEVICES + cells.REFERENCE_DEVICES)
    return PumpNoise(frequency, *split_devices(devices, cells.PUMP_DEVICES, cells.REFERENCE_DEVICES))


def split_devices(devices, *groups):
    """The summed spectra of the devices under each group of prefixes; an empty group fails."""
    sums = []
    for prefixes in groups:
        inside = [spectrum for device, spectrum in devices.items() if device.startswith(prefixes)]
        if not inside:
            raise MeasurementFailed(f"no device under {prefixes}")
        sums.append(sum(inside))
    return sums


# detector and pump in lock

@dataclass
class Lock:
    reset: float             # time both up and dn are high
    times: np.ndarray        # one reference cycle of the pump's current into the filter
    current: np.ndarray
    edge: float              # the reference edge within that cycle
    charge: float            # the net charge of that cycle


def lock_ripple(bench, v_lock):
    """Reference and /32 edges together at 20 MHz into the detector, pump and filter held near v_lock."""
    vdd = bench.corner.vdd
    t_ref = 1 / F_REF
    first = 5e-9
    cycles = 2
    pulse = f"pulse(0 {vdd} {first - EDGE / 2:.4e} {EDGE:g} {EDGE:g} {t_ref / 2 - EDGE:.4e} {t_ref:g})"
    lines = [f"vdd vdd 0 {vdd}", *drive("en", "en", vdd), *drive("pe", "pfd_en", vdd),
             f"vref refsrc 0 {pulse}", f"rref refsrc ref {R_SOURCE}",
             f"vdiv divsrc 0 {pulse}", f"rdiv divsrc div {R_SOURCE}",
             *cells.LOCK, "vmeter out vctrl 0",
             ".ic " + " ".join(f"v({net})={v_lock:.6f}" for net in ("vctrl", cells.FILTER_C1)),
             ".options method=trap"]
    # the stop is kept off the drives' 10 ps grid: ending on it, the last step shrank to nothing at ss
    # and ngspice stopped with "Timestep too small"
    stop = first + (cycles - 0.25) * t_ref + 1.234e-9
    control = ["save v(up) v(dn) i(vmeter)", f"tran 5p {stop:.6e} 0 20p", "wrdata lock.txt v(up) v(dn) i(vmeter)"]
    spice.run(bench.folder, "lock", bench.deck("detector and pump in lock", lines, control))
    data = np.loadtxt(bench.folder / "lock.txt", ndmin=2)
    t, up, down, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    edge = first + (cycles - 1) * t_ref
    start, end = edge - t_ref / 4, edge + 3 * t_ref / 4
    inside = (t > start) & (t < end)
    times = np.r_[start, t[inside], end]
    samples = np.r_[np.interp(start, t, current), current[inside], np.interp(end, t, current)]
    both = _high_together(t, up, down, vdd / 2, edge - 1e-9, edge + 5e-9)
    return Lock(both, times, samples, edge, float(np.trapezoid(samples, times)))


def _high_together(t, a, b, level, start, stop):
    """How long a and b are both above level in [start, stop]."""
    grid = np.linspace(start, stop, 200001)
    together = (np.interp(grid, t, a) > level) & (np.interp(grid, t, b) > level)
    width = together.sum() * (grid[1] - grid[0])
    if width <= 0:
        raise MeasurementFailed("lock: up and dn are never high together: no reset pulse")
    return float(width)


# filter

def filter_values(bench):
    """R, C1 and C2 fitted to the filter's simulated impedance from 1 kHz to 100 MHz."""
    lines = ["iin 0 vctrl dc 0 ac 1", *cells.FILTER]
    control = ["ac dec 10 1e3 1e8", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))", "wrdata filter.txt zr zi"]
    spice.run(bench.folder, "filter", bench.deck("filter impedance", lines, control))
    data = np.loadtxt(bench.folder / "filter.txt", ndmin=2)
    return fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 3])


def fit_filter(f, z):
    """The filter whose impedance best matches z(f), in relative complex error; a poor fit fails."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 5 or not np.all(np.isfinite(z)) or np.any(f <= 0):
        raise MeasurementFailed("filter: the impedance needs five or more finite points at positive frequencies")
    s = 2j * np.pi * f
    ctot = abs(1 / (s[0] * z[0]))
    c2 = abs(1 / (s[-1] * z[-1]))
    if not ctot > c2 > 0:
        raise MeasurementFailed(f"filter: {ctot:.3e} F at low and {c2:.3e} F at high frequency is no R-C1 || C2")
    guess = np.log([1 / (2 * np.pi * np.sqrt(f[0] * f[-1]) * (ctot - c2)), ctot - c2, c2])

    def error(x):
        model = phase.Filter(*np.exp(x)).z(s)
        relative = (model - z) / np.abs(z)
        return np.r_[relative.real, relative.imag]

    result = least_squares(error, guess, x_scale=1.0)
    fitted = phase.Filter(*np.exp(result.x))
    worst = float(np.max(np.abs(fitted.z(s) - z) / np.abs(z)))
    if worst > 0.02:
        raise MeasurementFailed(f"filter: the R-C1 || C2 fit misses the impedance by {100 * worst:.1f} %")
    return fitted


# window monitor

def window_thresholds(bench):
    """vctrl where vmon asserts lo and hi: the voltages of vhold's taps tlo and thi.

    Each comparator asserts at its tap and releases inside the window (one-sided hysteresis); its
    small offset is left out.
    """
    vdd = bench.corner.vdd
    lines = [f"vdd vdd 0 {vdd}", *drive("hold", "hold", 0), f"vc vctrl 0 {vdd / 2:.4f}", *cells.WINDOW]
    control = ["op", "wrdata window.txt v(tlo) v(thi)"]
    spice.run(bench.folder, "window", bench.deck("window monitor thresholds", lines, control))
    data = np.loadtxt(bench.folder / "window.txt", ndmin=2)
    return taps(data[0, 1], data[0, 3], vdd)


def taps(tlo, thi, vdd):
    """The two taps as thresholds, in volts, once they are known to lie in order inside the supply."""
    tlo, thi = float(tlo), float(thi)
    if not 0 < tlo < thi < vdd:
        raise MeasurementFailed(f"window: taps at {tlo:.4g} and {thi:.4g} V do not lie in order inside {vdd} V")
    return tlo, thi


# oscillator bands

@dataclass
class Bands:
    vmid: float
    search: list = field(default_factory=list)      # f at Vmid, band 0 upward, as far as the search went
    chosen: int = -1
    at_vmid: dict = field(default_factory=dict)     # band -> f at Vmid for the chosen band and its neighbours
    curve: list = field(default_factory=list)       # (vctrl, f) of the chosen band


def oscillator_lines(bench, band, vctrl):
    """Supply, the logic's levels (hold low) and vctrl from a source, for the oscillator path in a band."""
    vdd = bench.corner.vdd
    lines = [f"vdd vdd 0 {vdd}", *drive("en", "en", vdd), *drive("hold", "hold", 0)]
    for k in range(3):
        lines += drive(f"b{k}", f"b{k}", vdd * ((band >> k) & 1))
    lines += [f"vctl ctlsrc 0 {vctrl:.6f}", f"rctl ctlsrc vctrl {R_CONTROL:g}"]
    return lines


# one stage of the ring pulled 1 mV apart from its DC point: the control section (or a session) runs
# `op`, sets kickp and kickn to the DC voltages of the stage's outputs plus and minus half a
# millivolt, and resets before the transient
def kick_lines(nets=cells.RING_KICK):
    return [".param kickp=0.9 kickn=0.9", f".ic v({nets[0]})={{kickp}} v({nets[1]})={{kickn}}"]


def kick_commands(nets=cells.RING_KICK, also=()):
    """Control lines after `op`: the kicked stage as the transient's initial condition (with any
    further alterparam lines in also), then reset."""
    p, n = nets
    half = cells.KICK_VOLTS / 2
    return [f"let kickpv = v({p}) + {half:g}", f"let kicknv = v({n}) - {half:g}",
            "alterparam kickp = $&kickpv", "alterparam kickn = $&kicknv", *also, "reset"]


KICK_PARAMETERS = kick_lines()


class Oscillator:
    """The oscillator path in one transient from its DC point, stopped and changed between bands and
    control voltages; every frequency is one /32 period read at div.

    The first period is read from div's third crossing to its fifth, because the divider starts from
    its DC state and miscounts over its first one or two edges; the ring's start from a 1 mV
    imbalance takes at most START. After each change the run waits CONTROL_SETTLE, for ntail.
    """

    def __init__(self, bench, band, vctrl):
        vdd = bench.corner.vdd
        self.vdd = vdd
        self.band = band
        self.vctrl = vctrl
        lines = [*oscillator_lines(bench, band, vctrl), *cells.OSCILLATOR, *KICK_PARAMETERS,
                 ".options method=trap", f".save v(div) v(vmid) {' '.join(f'v({net})' for net in cells.RING_KICK)}"]
        self.session = spice.Session(bench.folder, "bands",
                                     bench.deck("oscillator bands through the /32 output", lines, []))
        self.session.command("op")
        self.vmid = self.session.value("v(vmid)")
        self.session.command("\n".join(kick_commands()))
        step = 1 / F_TARGET / STEPS_A_CYCLE
        self.session.command(f"stop when time > 1e-12\ntran {step:.4e} 100u 0 {step:.4e}")
        self.first = True

    def now(self):
        return self.session.value("time[length(time)-1]")

    def wait_crossings(self, count):
        level = self.vdd / 2
        for _ in range(count):
            high = self.session.value("v(div)[length(v(div))-1]") > level
            limit = self.now() + EDGE_WAIT
            if not self.session.until(f"v(div) {'<' if high else '>'} {level:.6f}", limit):
                raise MeasurementFailed(f"band {self.band}: no /32 edge within {EDGE_WAIT * 1e9:.0f} ns at {limit:.4e} s")

    def frequency(self, band, vctrl):
        """f in band at vctrl from one /32 period (three crossings of div): 32 output cycles."""
        if band != self.band:
            for k in range(3):
                self.session.command(f"alter vb{k} dc = {self.vdd * ((band >> k) & 1):g}")
            self.band = band
        if vctrl != self.vctrl:
            self.session.command(f"alter vctl dc = {vctrl:.6f}")
            self.vctrl = vctrl
        if self.first:
            first, needed = 0, 5
            self.until(START)
            t, waves, _ = self.session.vectors(["v(div)"])
            self.wait_crossings(needed - len(crossings(t, waves["v(div)"], self.vdd / 2, "both")))
            self.first = False
        else:
            self.until(self.now() + CONTROL_SETTLE)
            first, needed = int(self.session.value("length(time)")) - 1, 3
            self.wait_crossings(needed)
        t, waves, _ = self.session.vectors(["v(div)"], first)
        edges = crossings(t, waves["v(div)"], self.vdd / 2, "both")
        if len(edges) < needed:
            raise MeasurementFailed(f"band {band}: {len(edges)} /32 crossings where {needed} were waited for")
        f = N_DIV / (edges[needed - 1] - edges[needed - 3])
        print(f"# band {band} at {vctrl:.4f} V: {f / 1e6:.3f} MHz")
        return f

    def until(self, time):
        self.session.until(f"time > {time:.6e}", time + 1e-9)

    def close(self):
        self.session.close()


def bands(bench):
    """The logic's search at Vmid, the neighbours of the chosen band, and the chosen band's f(vctrl)."""
    vdd = bench.corner.vdd
    oscillator = Oscillator(bench, 0, cells.VMID_RATIO * vdd)
    try:
        vmid = oscillator.vmid
        result = Bands(vmid)
        counts = []
        for band in range(8):
            result.search.append(oscillator.frequency(band, vmid))
            counts.append(count(result.search[-1]))
            print(f"# band {band}: count {counts[-1]:.2f} at Vmid")
            chosen = pick_band(counts)
            if chosen is not None:
                break
        result.chosen = chosen
        result.at_vmid = {band: f for band, f in enumerate(result.search) if abs(band - chosen) <= 1}
        if chosen + 1 not in result.at_vmid and chosen < 7:
            result.at_vmid[chosen + 1] = oscillator.frequency(chosen + 1, vmid)
        result.curve.append((vmid, result.search[chosen]))
        for fraction in CURVE_POINTS:
            result.curve.append((fraction * vdd, oscillator.frequency(chosen, fraction * vdd)))
    finally:
        oscillator.close()
    return result


# impulse sensitivity

@dataclass
class Sensitivity:
    f_osc: float
    phases: np.ndarray       # kick phases, cycles from the rising crossing of outp - outn
    isf: np.ndarray          # (2, kicks a mode): rad/C, differential then common mode
    bias: np.ndarray         # (NOISE_PHASES, ring nets): node voltages at the bias phases


def kick_times(t_first, period):
    """Kick centres: differential and common-mode kicks alternate, each mode's phase stepping by 17/32
    of a cycle, so that the phases spread over the cycle even when the ring runs a percent off period."""
    times = {"dm": [], "cm": []}
    for j in range(2 * KICK_PHASES):
        mode = "dm" if j % 2 == 0 else "cm"
        phase = ((j // 2) * 17 / 32 + (j % 2) / 64) % 1
        times[mode].append(t_first + j * KICK_SPACING * period + phase * period)
    return times


def triangle(times, charge, width):
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width:.6e} 0", f"{centre:.6e} {charge / width:.6e}", f"{centre + width:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def impulse_sensitivity(bench, band, v_lock):
    """Phase shift per injected charge at the ring's first output pair, from kicks in one transient."""
    vdd = bench.corner.vdd
    period = 1 / F_TARGET
    t_first = ISF_START + KICK_LEAD * period
    kicks = kick_times(t_first, period)
    outp, outn = cells.RING_NETS[:2]
    lines = [*oscillator_lines(bench, band, v_lock), *cells.ISF,
             f"ikdm {outn} {outp} {triangle(kicks['dm'], KICK_CHARGE, KICK_WIDTH)}",
             f"ikcmp 0 {outp} {triangle(kicks['cm'], KICK_CHARGE, KICK_WIDTH)}",
             f"ikcmn 0 {outn} {triangle(kicks['cm'], KICK_CHARGE, KICK_WIDTH)}",
             *KICK_PARAMETERS, ".options method=trap"]
    stop = t_first + 2 * KICK_PHASES * KICK_SPACING * period + 3 * period
    step = period / ISF_STEPS_A_CYCLE
    probes = " ".join(f"v({net})" for net in cells.RING_NETS)
    control = ["op", *kick_commands(), f"save {probes}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
               f"wrdata isf.txt {probes}"]
    spice.run(bench.folder, "isf", bench.deck("ring impulse sensitivity from charge kicks", lines, control))
    data = np.loadtxt(bench.folder / "isf.txt", ndmin=2)
    t = data[:, 0]
    nodes = data[:, 1::2]
    return sensitivity_from_kicks(t, nodes, kicks, KICK_CHARGE, t_first)


def sensitivity_from_kicks(t, nodes, kicks, charge, t_first):
    """The impulse sensitivity from the crossings of the first output pair around each kick.

    The period comes from the unperturbed cycles before the first kick. Between kicks, the crossings
    from a cycle after one kick up to the next keep one offset from that period; each kick's phase
    shift is the change of the mean offset across it. A crossing that comes early is a phase advance.
    """
    difference = nodes[:, 0] - nodes[:, 1]
    rises = crossings(t, difference, 0.0, "rise")
    lead = rises[(rises > ISF_START) & (rises < t_first - 0.1 / F_TARGET)]
    if len(lead) < 6:
        raise MeasurementFailed(f"isf: {len(lead)} unperturbed cycles before the kicks, 6 needed")
    period = np.polyfit(np.arange(len(lead)), lead, 1)[0]
    offset = lambda c: c - lead[0] - np.round((c - lead[0]) / period) * period
    everything = sorted([(centre, 0) for centre in kicks["dm"]] + [(centre, 1) for centre in kicks["cm"]])
    phases = [[], []]
    shifts = [[], []]
    settled = np.mean(offset(lead))
    for j, (centre, mode) in enumerate(everything):
        following = everything[j + 1][0] if j + 1 < len(everything) else centre + KICK_SPACING * period
        before = rises[rises < centre - KICK_WIDTH]
        after = rises[(rises > centre + period) & (rises < following - KICK_WIDTH)]
        if len(before) == 0 or len(after) == 0:
            raise MeasurementFailed(f"isf: no settled crossing around the kick at {centre:.4e} s")
        phases[mode].append(((centre - before[-1]) / period) % 1)
        shifts[mode].append(-2 * np.pi * (np.mean(offset(after)) - settled) / period / charge)
        settled = np.mean(offset(after))
    # bias points: the ring nets over the last unperturbed cycle
    start = lead[-2]
    grid = start + np.arange(NOISE_PHASES) / NOISE_PHASES * period
    bias = np.array([np.interp(grid, t, nodes[:, k]) for k in range(nodes.shape[1])]).T
    return Sensitivity(1 / period, np.array(phases), np.array(shifts), bias)


def fourier_fit(x, y, harmonics, at):
    """Periodic least-squares fit (period 1) of samples y(x), evaluated at the points at."""
    basis = lambda u: np.column_stack([np.ones_like(u)] + [g(2 * np.pi * k * u) for k in range(1, harmonics + 1)
                                                          for g in (np.cos, np.sin)])
    coefficients, *_ = np.linalg.lstsq(basis(np.asarray(x, dtype=float)), np.asarray(y, dtype=float), rcond=None)
    return basis(np.asarray(at, dtype=float)) @ coefficients


# noise at the cycle's bias points

DEVICE_TOTAL = re.compile(r"^onoise\.m\.(.+)\.msky130_[a-z0-9_]+$|^onoise_r\.(.+)\.r(?:body|head)$")


def noise_spectra(path, prefixes):
    """Frequencies, the total output noise (squared) and each device's (squared) under the prefixes.

    The devices' contributions must add up (in power) to the total, so that none is missed.
    """
    name, vectors = spice.read_raw(path)
    if name != "Noise Spectral Density Curves" or "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasurementFailed(f"{path}: not a noise spectrum ({name!r})")
    total = vectors["onoise_spectrum"] ** 2
    devices = {}
    for vector, values in vectors.items():
        match = DEVICE_TOTAL.match(vector)
        if match:
            device = match.group(1) or match.group(2)
            devices[device] = devices.get(device, 0) + values ** 2
    used = [vectors["frequency"], total, *devices.values()]
    if not all(np.all(np.isfinite(values)) for values in used):
        raise MeasurementFailed(f"{path}: NaN or infinity in the frequencies, the total or a device's noise")
    if not devices or np.max(np.abs(sum(devices.values()) / total - 1)) > 0.01:
        raise MeasurementFailed(f"{path}: the devices' contributions do not add up to the total")
    selected = {path_: spectrum for path_, spectrum in devices.items() if path_.startswith(prefixes)}
    if not selected:
        raise MeasurementFailed(f"{path}: no device under {prefixes}")
    return vectors["frequency"], total, selected


@dataclass
class RingNoise:
    frequency: np.ndarray
    devices: list            # ring device paths
    spectra: np.ndarray      # (devices, modes, phases, frequencies), A^2/Hz
    control_gain: float      # ntail's low-frequency gain from vctrl
    control: dict            # control-path device -> its noise at ntail, V^2/Hz
    pole: float              # the control path's pole from vctrl to ntail, Hz


def control_lines(bench, band, v_lock):
    """The ring and its V-to-I in a band, vctrl from a source with an AC drive."""
    vdd = bench.corner.vdd
    return [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", "vhold hold 0 0",
            *(f"vb{k} b{k} 0 {vdd * ((band >> k) & 1):g}" for k in range(3)),
            f"vctl vctrl 0 dc {v_lock:.6f} ac 1", *cells.RING]


CONTROL_AC = [f"ac dec 10 {POLE_BAND[0]:g} {POLE_BAND[1]:g}", f"let hr = real(v({cells.TAIL_NET}))",
              f"let hi = imag(v({cells.TAIL_NET}))", "wrdata control_ac.txt hr hi"]


def control_pole_from(folder):
    data = np.loadtxt(folder / "control_ac.txt", ndmin=2)
    return fit_pole(data[:, 0], data[:, 1] + 1j * data[:, 3])


def control_pole(bench, band, v_lock):
    """The control path's pole from vctrl to ntail with the ring at its DC point, for a bench that
    makes no noise runs."""
    spice.run(bench.folder, "controlpole", bench.deck("control path's pole", control_lines(bench, band, v_lock), CONTROL_AC))
    return control_pole_from(bench.folder)


def tail_noise(net, plot):
    """.noise of net from vctl as the deck's plot-th noise run, written to tail.raw, and net's gain from
    vctrl at the lowest frequency, printed as gain: both spectra are densities in V/sqrt(Hz), so their
    ratio is the gain."""
    return [*noise_run(net, "vctl", plot, "tail.raw"), "let gain = onoise_spectrum[0] / inoise_spectrum[0]",
            "print gain"]


def ring_noise(bench, band, v_lock, bias):
    """.noise with the ring nets held at each bias point; then the tail bias net's noise, its gain
    from vctrl and the control path's pole."""
    lines = [*control_lines(bench, band, v_lock),
             *(f"vforce{k} {net} 0 {bias[0, k]:.6f}" for k, net in enumerate(cells.RING_NETS)),
             "hdma dm dmx vforce0 0.5", "hdmb dmx 0 vforce1 -0.5",
             "hcma cm cmx vforce0 0.5", "hcmb cmx 0 vforce1 0.5", ".options sparse"]
    control = ["set filetype=ascii"]
    plot = 0
    for m in range(len(bias)):
        control += [f"alter vforce{k} dc = {bias[m, k]:.6f}" for k in range(len(cells.RING_NETS))]
        for mode in ("dm", "cm"):
            plot += 1
            control += noise_run(mode, "vctl", plot, f"ring_{mode}_{m}.raw")
    control += [*tail_noise(cells.TAIL_NET, plot + 1), *CONTROL_AC]
    log = spice.run(bench.folder, "ringnoise", bench.deck("ring noise at the cycle's bias points", lines, control))
    spectra = {}
    frequency = None
    for m in range(len(bias)):
        for j, mode in enumerate(("dm", "cm")):
            frequency, _, devices = noise_spectra(bench.folder / f"ring_{mode}_{m}.raw", cells.RING_DEVICES)
            for device, spectrum in devices.items():
                spectra.setdefault(device, np.zeros((2, len(bias), frequency.size)))[j, m] = spectrum
    gain = spice.printed(log, "gain")
    _, _, control_noise = noise_spectra(bench.folder / "tail.raw", cells.CONTROL_DEVICES)
    pole = control_pole_from(bench.folder)
    names = sorted(spectra)
    return RingNoise(frequency, names, np.array([spectra[name] for name in names]), gain, control_noise, pole)


def fit_pole(f, h):
    """The single pole whose phase best matches h(f) below POLE_FIT, in Hz; a response that is no
    low pass there fails."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or not np.all(np.isfinite(h)) or np.any(f <= 0):
        raise MeasurementFailed("control pole: the response needs finite points at positive frequencies")
    used = f <= POLE_FIT
    if used.sum() < 3 or not np.all(np.abs(h[used]) > 0):
        raise MeasurementFailed(f"control pole: {used.sum()} points up to {POLE_FIT:.3g} Hz")
    lag = -np.angle(h[used] / abs(h[0]))
    if not (np.all(lag > 0) and np.all(lag < np.pi / 2)):
        raise MeasurementFailed("control pole: the phase from vctrl to ntail is no single lag below the fit's top")
    # tan(lag) = f / fp, least squares through the origin
    x = np.tan(lag)
    return float(np.sum(f[used] ** 2) / np.sum(f[used] * x))


# divider: the retimer's switching nodes

@dataclass
class Switching:
    nodes: list
    frequency: np.ndarray
    spectra: np.ndarray      # (nodes, frequencies): noise current at each node's crossing, A^2/Hz
    current: np.ndarray      # the node's charging current at its crossing
    window: np.ndarray       # VDD over the node's slew at its crossing


def divider_edges(bench, f_osc):
    """The divider clocked at f_osc; each node of the clock-to-/32 path at its crossing in a rising /32 edge."""
    vdd = bench.corner.vdd
    period = 1 / f_osc
    edge = 0.15 * period
    lines = [f"vdd vdd 0 {vdd}",
             f"vin insrc 0 pulse(0 {vdd} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.6e})",
             "rin insrc in 1k", *cells.DIVIDER, ".options method=trap"]
    held = ["in", *cells.DIVIDER_PATH, *cells.DIVIDER_HELD]
    probes = " ".join(f"v({net})" for net in held)
    stop = 1.3 * N_DIV * period
    step = period / STEPS_A_CYCLE
    control = [f"save {probes}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata divider.txt {probes}"]
    spice.run(bench.folder, "divider", bench.deck("divider clocked at the lock frequency", lines, control))
    data = np.loadtxt(bench.folder / "divider.txt", ndmin=2)
    t, waves = data[:, 0], data[:, 1::2]
    output = held.index(cells.DIVIDER_PATH[-1])
    rises = crossings(t, waves[:, output], vdd / 2, "rise")
    if len(rises) == 0:
        raise MeasurementFailed("divider: no rising /32 edge")
    states, slews = [], []
    for node in cells.DIVIDER_PATH:
        k = held.index(node)
        times = crossings(t, waves[:, k], vdd / 2, "both")
        near = times[(times <= rises[-1] + 1e-12) & (times > rises[-1] - 3 * period)]
        if len(near) == 0:
            raise MeasurementFailed(f"divider: {node} does not switch before the /32 edge")
        moment = near[-1]
        states.append([float(np.interp(moment, t, waves[:, j])) for j in range(len(held))])
        slope = np.gradient(waves[:, k], t)
        slews.append(abs(float(np.interp(moment, t, slope))))
    return held, np.array(states), np.array(slews)


def divider_noise(bench, f_osc):
    """Noise current and charging current at each switching node, all nodes held at its crossing."""
    vdd = bench.corner.vdd
    held, states, slews = divider_edges(bench, f_osc)
    lines = [f"vdd vdd 0 {vdd}", *cells.DIVIDER,
             *(f"vhold{j} {net} 0 dc {states[0, j]:.6f}" + " ac 1" * (j == 0) for j, net in enumerate(held)),
             *(f"hsense{j} sense{j} 0 vhold{j} 1" for j in range(len(held))), ".options sparse"]
    control = ["set filetype=ascii"]
    for k, node in enumerate(cells.DIVIDER_PATH):
        j = held.index(node)
        control += [f"alter vhold{i} dc = {states[k, i]:.6f}" for i in range(len(held))]
        control += ["op", f"print i(vhold{j})", *noise_run(f"sense{j}", "vhold0", k + 1, f"divider_{k}.raw")]
    log = spice.run(bench.folder, "dividernoise", bench.deck("divider noise at its switching points", lines, control))
    currents = [float(value) for value in re.findall(r"^i\(vhold\d+\)\s*=\s*(\S+)", log, flags=re.MULTILINE)]
    if len(currents) != len(cells.DIVIDER_PATH):
        raise MeasurementFailed(f"dividernoise: {len(currents)} node currents printed, {len(cells.DIVIDER_PATH)} expected")
    spectra = []
    frequency = None
    for k in range(len(cells.DIVIDER_PATH)):
        frequency, total, _ = noise_spectra(bench.folder / f"divider_{k}.raw", cells.DIVIDER_DEVICES)
        spectra.append(total)
    return Switching(cells.DIVIDER_PATH, frequency, np.array(spectra), np.array(currents), vdd / slews)
