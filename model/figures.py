"""The model's figures at one corner, from the block measurements of model/blocks.py."""

from dataclasses import dataclass

import numpy as np

from model import blocks, cells, phase
from model.blocks import F_REF, F_TARGET, N_DIV, MeasurementFailed
from model.measure import acquisition_time, phase_errors

LOCK_TOLERANCE = 100e-12        # phase error that counts as locked
LOCK_CYCLES = 400               # reference cycles of each landing run (20 us)
LOCK_HELD = 50                  # cycles at the end of a landing run that must all be locked
LANDING_PHASES = 8              # initial /32 phases of the landing runs, over one reference cycle
AGREEMENT_CYCLES = 60


@dataclass
class Measured:
    corner: blocks.Corner
    lpf: phase.Filter
    pump: phase.Pump
    bands: blocks.Bands
    oscillator: phase.Curve
    v_lock: float
    lock: blocks.Lock
    control_pole: float             # vctrl to ntail, Hz
    pump_noise: blocks.PumpNoise = None
    sensitivity: blocks.Sensitivity = None
    ring: blocks.RingNoise = None
    switching: blocks.Switching = None
    thresholds: tuple = None        # vctrl where vmon asserts lo and hi, V


def _loop_parts(bench):
    """Filter, pump, the band search with the lock band's f(vctrl), and the detector in lock."""
    lpf = blocks.filter_values(bench)
    up, down = blocks.pump_currents(bench)
    bands = blocks.bands(bench)
    volts, freqs = np.array(bands.curve).T
    oscillator = phase.Curve(volts, freqs, f"f(vctrl) of band {bands.chosen}")
    v_lock = oscillator.solve(F_TARGET)
    lock = blocks.lock_ripple(bench, v_lock)
    return dict(corner=bench.corner, lpf=lpf, pump=phase.Pump(up, down, lock.reset), bands=bands,
                oscillator=oscillator, v_lock=v_lock, lock=lock)


def measure(bench):
    """Every block measurement the model takes, in one run folder at the bench's corner."""
    thresholds = blocks.window_thresholds(bench)
    parts = _loop_parts(bench)
    band, v_lock = parts["bands"].chosen, parts["v_lock"]
    pump_noise = blocks.pump_noise(bench, v_lock)
    sensitivity = blocks.impulse_sensitivity(bench, band, v_lock)
    ring = blocks.ring_noise(bench, band, v_lock, sensitivity.bias)
    switching = blocks.divider_noise(bench, F_TARGET)
    return Measured(**parts, control_pole=ring.pole, pump_noise=pump_noise, sensitivity=sensitivity, ring=ring,
                    switching=switching, thresholds=thresholds)


def measure_loop(bench):
    """What the loop bench's runs take: vmon's thresholds, filter, pump, bands, the detector in lock
    and the control path's pole, without the noise runs."""
    thresholds = blocks.window_thresholds(bench)
    parts = _loop_parts(bench)
    return Measured(**parts, control_pole=blocks.control_pole(bench, parts["bands"].chosen, parts["v_lock"]),
                    thresholds=thresholds)


def loop_at(measured, v):
    return phase.Loop(float(measured.pump.icp(v)), float(measured.oscillator.slope(v)), measured.lpf, N_DIV, F_REF,
                      measured.control_pole)


def control_tau(measured):
    """The control path's time constant, vctrl to the ring's current."""
    return 1 / (2 * np.pi * measured.control_pole)


def points(measured):
    """The lock point and vmon's thresholds, where the loop is judged."""
    vdd = measured.corner.vdd
    low, high = measured.thresholds
    return [("lock point", measured.v_lock), (f"vlo: vmon's low threshold, {low / vdd:.4f} VDD (run window)", low),
            (f"vhi: vmon's high threshold, {high / vdd:.4f} VDD (run window)", high)]


def steps(measured):
    """The band steps at Vmid below and above the chosen band (the one present stands for a missing one)."""
    at = measured.bands.at_vmid
    chosen = measured.bands.chosen
    below = at[chosen] - at[chosen - 1] if chosen - 1 in at else None
    above = at[chosen + 1] - at[chosen] if chosen + 1 in at else None
    if below is None and above is None:
        raise MeasurementFailed("no neighbouring band measured at Vmid")
    return below if below is not None else above, above if above is not None else below


def landings(measured):
    """The worst landings after a correct search: band c half a step below or above 640 MHz at Vmid.

    Returns (name, frequency offset of the curve, the vctrl where it locks) for each.
    """
    below, above = steps(measured)
    f_mid = measured.bands.at_vmid[measured.bands.chosen]
    result = []
    for name, f_at_vmid in (("low", F_TARGET + below / 2), ("high", F_TARGET - above / 2)):
        offset = f_at_vmid - f_mid
        result.append((name, offset, measured.oscillator.solve(F_TARGET - offset)))
    return result


def lock_time(measured):
    """Worst time from the end of search to within 100 ps, over both landings and the initial phases.

    Returns it, whether every run ended within 100 ps, and the span of vctrl over the runs.
    """
    worst = 0.0
    held = True
    span = [np.inf, -np.inf]
    vmid = measured.bands.vmid
    for name, offset, _ in landings(measured):
        oscillator = measured.oscillator.shifted(offset)
        for k in range(LANDING_PHASES):
            refs, divs, _, (low, high) = phase.lock_transient(measured.pump, oscillator, measured.lpf, vmid,
                                                              k / LANDING_PHASES / F_REF, LOCK_CYCLES, N_DIV, F_REF,
                                                              control_tau=control_tau(measured))
            span = [min(span[0], low), max(span[1], high)]
            time = acquisition_time(refs, divs, LOCK_TOLERANCE, LOCK_HELD)
            if time is None:
                held = False
                time = refs[-1]
            worst = max(worst, time)
    return worst, held, span


def acquisition(measured, oscillator, v_start):
    """The model from v_start on both capacitors, its first /32 edge on the first reference edge, over
    LOCK_CYCLES: the time to within 100 ps held LOCK_HELD cycles (None if not reached), the
    reference and /32 edges, and the span of vctrl."""
    refs, divs, _, span = phase.lock_transient(measured.pump, oscillator, measured.lpf, v_start, 0.0, LOCK_CYCLES,
                                               N_DIV, F_REF, control_tau=control_tau(measured))
    return acquisition_time(refs, divs, LOCK_TOLERANCE, LOCK_HELD), refs, divs, span


def spur(measured):
    """Spur from the pump's current in lock: the measured cycle, and the pulse of the static skew that
    cancels its net charge in the loop."""
    lock = measured.lock
    loop = loop_at(measured, measured.v_lock)
    period = 1 / F_REF
    first = phase.fundamental(lock.times, lock.current, period)
    icp = float(measured.pump.icp(measured.v_lock))
    skew = phase.pulse_fundamental(-np.sign(lock.charge) * icp, lock.edge, abs(lock.charge) / icp, lock.times[0], period)
    return phase.spur(loop, first + skew)


def interpolate_spectrum(f_sampled, spectrum, f):
    """A spectrum sampled at a few frequencies, interpolated in log-log."""
    spectrum = np.maximum(np.asarray(spectrum, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_sampled), np.log(spectrum)))


def noise(measured, f, by_device=False):
    """Output phase noise (rad^2/Hz at f) by source, and the oscillator's free-running phase noise.

    With by_device, also the output phase noise of each device of the ring (summed over the stages,
    by its name in the stage) and of the control path.
    """
    loop = loop_at(measured, measured.v_lock)
    sensitivity, ring = measured.sensitivity, measured.ring
    high_pass = np.abs(phase.ntf_vco(loop, f)) ** 2

    # ring devices through the impulse sensitivity at the bias phases
    at = np.arange(blocks.NOISE_PHASES) / blocks.NOISE_PHASES
    isf = np.array([blocks.fourier_fit(sensitivity.phases[mode], sensitivity.isf[mode], 4, at) for mode in range(2)])
    white, flicker = phase.white_flicker(ring.frequency, ring.spectra)
    free_ring = phase.ring_phase_noise(f, sensitivity.f_osc, isf, white, flicker, cells.STAGES)
    devices = {}
    if by_device:
        for k, name in enumerate(ring.devices):
            role = name.split(".")[-1]
            one = phase.ring_phase_noise(f, sensitivity.f_osc, isf, white[k:k + 1], flicker[k:k + 1], cells.STAGES)
            devices[f"ring {role}"] = devices.get(f"ring {role}", 0) + one * high_pass

    # control path as tail modulation of every leg: ntail's noise over its gain from vctrl
    free_control = np.zeros_like(f)
    kv_tail = loop.kv / ring.control_gain
    for device, sampled in ring.control.items():
        one = phase.control_phase_noise(f, kv_tail, 1.0, interpolate_spectrum(ring.frequency, sampled, f))
        free_control += one
        if by_device:
            devices[device] = devices.get(device, 0) + one * high_pass

    # pump in its on state, its own devices and the control path through its reference: white noise
    # scales with the on-time duty, flicker with the duty squared
    duty = measured.pump.reset * F_REF
    pump_noise = measured.pump_noise
    on_state = {}
    for name, spectrum in (("pump", pump_noise.pump), ("reference", pump_noise.reference)):
        white, flicker = phase.white_flicker(pump_noise.frequency, spectrum)
        on_state[name] = duty * white + duty ** 2 * flicker / f

    # retimer's switching nodes
    switching = measured.switching
    node_white, node_flicker = phase.white_flicker(switching.frequency, switching.spectra)
    edge = phase.edge_jitter_spectrum(f, F_REF, node_white, node_flicker, switching.window, switching.current)

    sources = {
        "vco": free_ring * high_pass,
        "control": free_control * high_pass,
        "control_pump": on_state["reference"] * np.abs(phase.ntf_pump(loop, f)) ** 2,
        "pump": on_state["pump"] * np.abs(phase.ntf_pump(loop, f)) ** 2,
        "resistor": phase.resistor_noise(measured.lpf.r, measured.corner.temp) * np.abs(phase.ntf_resistor(loop, f)) ** 2,
        "divider": (2 * np.pi * F_REF) ** 2 * edge * np.abs(phase.ntf_divider(loop, f)) ** 2,
    }
    if by_device:
        return sources, free_ring + free_control, devices
    return sources, free_ring + free_control


def breakdown(measured, count=8):
    """The devices of the ring and of the control path that add most jitter: (device, seconds rms)."""
    f = phase.band()
    _, _, devices = noise(measured, f, by_device=True)
    jitter = phase.jitter(F_TARGET, f, devices)
    jitter.pop("total")
    return sorted(jitter.items(), key=lambda item: -item[1])[:count]


def model_error(measured, band, v_open, f_open, v_start, errors):
    """Model against a transistor run of the loop bench: 100 max |e_tr - e_model| / |e_tr[0]| over 60 cycles.

    The model starts from the run's preset v_start with its oscillator curve moved to the open run's
    measured frequency f_open at v_open, and its first /32 edge where the run's was.
    """
    if band != measured.bands.chosen:
        raise MeasurementFailed(f"the loop run chose band {band}, the model's search band {measured.bands.chosen}")
    errors = np.asarray(errors, dtype=float)
    if errors.size < AGREEMENT_CYCLES or not np.all(np.isfinite(errors[:AGREEMENT_CYCLES])) or errors[0] == 0:
        raise MeasurementFailed(f"the transistor run gives {errors.size} phase errors; {AGREEMENT_CYCLES} finite ones from a step are needed")
    oscillator = measured.oscillator.shifted(f_open - float(measured.oscillator(v_open)))
    refs, divs, _, _ = phase.lock_transient(measured.pump, oscillator, measured.lpf, v_start, errors[0],
                                            AGREEMENT_CYCLES + 1, N_DIV, F_REF, control_tau=control_tau(measured))
    model = phase_errors(refs, divs)
    if model.size < AGREEMENT_CYCLES:
        raise MeasurementFailed(f"the model paired {model.size} edges, {AGREEMENT_CYCLES} needed")
    return float(100 * np.max(np.abs(errors[:AGREEMENT_CYCLES] - model[:AGREEMENT_CYCLES])) / abs(errors[0]))


def evaluate(measured):
    """The printed figures, in order: (name, value, comment)."""
    vdd = measured.corner.vdd
    rows = []
    judged = points(measured)
    for name, v in judged:
        loop = loop_at(measured, v)
        rows.append(("crossover_mhz", phase.crossover(loop) / 1e6,
                     f"{name}, vctrl {v:.3f} V: Icp {loop.icp * 1e6:.1f} uA, Kv {loop.kv / 1e6:.1f} MHz/V"))
    for name, v in judged:
        rows.append(("phase_margin_deg", phase.phase_margin(loop_at(measured, v)),
                     f"{name}, vctrl {v:.3f} V, sampling delay included"))
    worst, held, span = lock_time(measured)
    curve = measured.oscillator
    rows.append(("lock_time_us", worst * 1e6,
                 "worst of the two landings half a band step off and 8 initial phases, to within 100 ps"
                 + ("" if held else "; NOT within 100 ps by the end of the run, so this is a lower bound")
                 + f"; vctrl spans {span[0]:.3f} to {span[1]:.3f} V"
                 + ("" if curve.low <= span[0] and span[1] <= curve.high else
                    f", f(vctrl) continued along its end slopes beyond the measured {curve.low:.3f} to {curve.high:.3f} V")))
    spur_dbc, ripple = spur(measured)
    rows.append(("ref_spur_dbc", spur_dbc, f"pump current in lock (run lock) through the filter: {ripple * 1e6:.2f} uV at 20 MHz"))
    f = phase.band()
    sources, _ = noise(measured, f)
    rj = phase.jitter(F_TARGET, f, sources)
    rows.append(("rj_ps", rj["total"] * 1e12, "estimate from device noise (.noise and impulse sensitivity), rms over 10 kHz to 10 MHz"))
    for name in sources:
        rows.append((f"rj_{name}_ps", rj[name] * 1e12, "estimate from device noise"))
    low, high = measured.thresholds
    for name, _, v in landings(measured):
        threshold = low if name == "low" else high
        rows.append((f"landing_{name}_v", v, f"half a band step {name}; vmon trips at {threshold:.3f} V = {threshold / vdd:.4f} VDD (run window)"))
    down, up = drift(measured)
    rows.append(("drift_down_pct", down, f"the ring slower by this much after calibration takes vctrl from the lock point to vhi, {high:.3f} V"))
    rows.append(("drift_up_pct", up, f"the ring faster by this much after calibration takes vctrl from the lock point to vlo, {low:.3f} V"))
    return rows


def drift(measured):
    """How far the lock band's frequency can drift, in percent, before the loop holds 640 MHz at vmon's
    trip points: down (ring slower, vctrl rises to vhi) and up (ring faster, vctrl falls to vlo)."""
    low, high = measured.thresholds
    curve = measured.oscillator
    return 100 * (1 - F_TARGET / float(curve(high))), 100 * (F_TARGET / float(curve(low)) - 1)


def parameters(measured):
    """The measured parameters the figures rest on, for the log: (name, value, comment)."""
    lpf = measured.lpf
    loop = loop_at(measured, measured.v_lock)
    below, above = steps(measured)
    rows = [
        ("band", measured.bands.chosen, "the logic's rule at Vmid (run bands)"),
        ("vmid_v", measured.bands.vmid, "run bands"),
        ("vlock_v", measured.v_lock,
         f"f(vctrl) of the band = 640 MHz (run bands, the monotone cubic through {len(measured.bands.curve)} points)"),
        ("kv_lock_mhz_per_v", loop.kv / 1e6, "run bands"),
        ("icp_lock_ua", loop.icp * 1e6, "run pump"),
        ("control_pole_mhz", measured.control_pole / 1e6, "vctrl to ntail, single pole fitted up to 5 MHz, "
         + ("run ringnoise" if measured.ring is not None else "ring at its DC point, run controlpole")),
        ("step_below_mhz", below / 1e6, "band step at Vmid, run bands"
         + ("; no band below, the step above stands for it" if measured.bands.chosen - 1 not in measured.bands.at_vmid else "")),
        ("step_above_mhz", above / 1e6, "band step at Vmid, run bands"
         + ("; no band above, the step below stands for it" if measured.bands.chosen + 1 not in measured.bands.at_vmid else "")),
        ("r_kohm", lpf.r / 1e3, "run filter"),
        ("c1_pf", lpf.c1 * 1e12, "run filter"),
        ("c2_pf", lpf.c2 * 1e12, "run filter"),
        ("reset_ps", measured.lock.reset * 1e12, "run lock"),
        ("lock_charge_fc", measured.lock.charge * 1e15, "net charge a cycle at zero skew, run lock"),
    ]
    if measured.sensitivity is not None:
        rows.append(("f_kicked_mhz", measured.sensitivity.f_osc / 1e6, "run isf"))
    return rows


def lock_band(measured):
    """The lock band at vmon's thresholds and at Vmid, for the logic's plant: (name, value, comment)."""
    low, high = measured.thresholds
    band = measured.bands.chosen
    vmid = measured.bands.vmid
    curve = measured.oscillator
    return [
        ("band_vmid", band, "run bands: the logic's band at Vmid"),
        ("v_vlo", low, "vmon's low threshold (run window)"),
        ("f_vlo_mhz", float(curve(low)) / 1e6, f"band {band} there, on the monotone cubic through run bands"),
        ("v_vmid", vmid, "run bands"),
        ("f_vmid_mhz", measured.bands.at_vmid[band] / 1e6, f"band {band} there, run bands"),
        ("v_vhi", high, "vmon's high threshold (run window)"),
        ("f_vhi_mhz", float(curve(high)) / 1e6, f"band {band} there, on the monotone cubic through run bands"),
    ]
