"""Known answers for the block measurements' arithmetic (model/blocks.py) and the model's figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks, figures, measure, phase, spice

CASES = Path(__file__).parent / "cases"
F_OSC = 640e6
PERIOD = 1 / F_OSC


def test_count_of_640_mhz_is_256():
    assert blocks.count(640e6) == pytest.approx(256)
    assert blocks.count(600e6) == pytest.approx(240)


def test_fit_filter_recovers_r_c1_c2():
    f = np.geomspace(1e3, 1e8, 51)
    known = phase.Filter(7.63e3, 103.7e-12, 6.9e-12)
    fitted = blocks.fit_filter(f, known.z(2j * math.pi * f))
    assert (fitted.r, fitted.c1, fitted.c2) == pytest.approx((known.r, known.c1, known.c2), rel=1e-6)


def test_fit_filter_rejects_what_is_no_such_filter():
    f = np.geomspace(1e3, 1e8, 51)
    s = 2j * math.pi * f
    with pytest.raises(blocks.MeasurementFailed):
        blocks.fit_filter(f, 1 / (s * 100e-12))                         # a capacitor alone
    with pytest.raises(blocks.MeasurementFailed):
        blocks.fit_filter(f, 7e3 + 1 / (s * 100e-12) + 2e3 / (1 + s * 2e3 * 1e-12))   # another network
    with pytest.raises(blocks.MeasurementFailed):
        blocks.fit_filter(f, np.full(f.size, np.nan))
    with pytest.raises(blocks.MeasurementFailed):
        blocks.fit_filter(f[:3], 1 / (s[:3] * 100e-12))


def ring_waves(kicks, isf, lead=12, tail=3):
    """A differential ring output whose phase jumps by isf(x) q just after each kick at phase x."""
    t = np.arange(0, blocks.ISF_START + (lead + 2 * len(kicks) * 2 + tail) * PERIOD, PERIOD / 200)
    theta = 2 * math.pi * F_OSC * t
    for centre, jump in kicks:
        theta += np.where(t > centre + 5e-12, jump, 0.0)
    outp = 0.9 + 0.3 * np.sin(theta)
    outn = 0.9 - 0.3 * np.sin(theta)
    return t, np.column_stack([outp, outn])


@pytest.mark.parametrize("sign", [1, -1])
def test_impulse_sensitivity_from_known_phase_jumps(sign):
    t_first = blocks.ISF_START + blocks.KICK_LEAD * PERIOD
    kicks = blocks.kick_times(t_first, PERIOD)
    charge = 1e-15
    shape = {"dm": lambda x: sign * 1.4e13 * np.sin(2 * math.pi * x),
             "cm": lambda x: 3e12 * np.cos(4 * math.pi * x)}
    jumps = []
    advance = 0.0
    for centre, mode in sorted([(c, "dm") for c in kicks["dm"]] + [(c, "cm") for c in kicks["cm"]]):
        x = (centre * F_OSC + advance / (2 * math.pi)) % 1     # rising crossings of sin(theta) at theta = 0
        jumps.append((centre, shape[mode](x) * charge))
        advance += jumps[-1][1]
    t, nodes = ring_waves(jumps, None)
    found = blocks.sensitivity_from_kicks(t, nodes, kicks, charge, t_first)
    assert found.f_osc == pytest.approx(F_OSC, rel=1e-6)
    for mode, name in enumerate(("dm", "cm")):
        expected = shape[name](found.phases[mode])
        assert found.isf[mode] == pytest.approx(expected, abs=0.01 * 1.4e13)
    assert found.bias.shape == (blocks.NOISE_PHASES, 2)
    # the bias points start at the rising crossing of outp - outn
    assert found.bias[0, 0] == pytest.approx(0.9, abs=1e-3)
    assert found.bias[blocks.NOISE_PHASES // 4, 0] == pytest.approx(1.2, abs=1e-3)


def test_impulse_sensitivity_needs_unperturbed_cycles():
    t_first = blocks.ISF_START + 3 * PERIOD
    kicks = blocks.kick_times(t_first, PERIOD)
    t, nodes = ring_waves([], None, lead=3)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.sensitivity_from_kicks(t, nodes, kicks, 1e-15, t_first)


def test_fourier_fit_of_a_trigonometric_polynomial():
    x = np.arange(16) / 16
    y = 1 + 2 * np.sin(2 * math.pi * x) - 0.5 * np.cos(6 * math.pi * x)
    at = np.array([0.03, 0.41, 0.77])
    assert blocks.fourier_fit(x, y, 4, at) == pytest.approx(1 + 2 * np.sin(2 * math.pi * at) - 0.5 * np.cos(6 * math.pi * at))


def test_noise_spectra_of_an_ngspice_noise_run():
    """tests/cases/noise_nmos.txt: ngspice -b noise_nmos.sp, an nmos with a res_high_po load."""
    f, total, devices = blocks.noise_spectra(CASES / "noise_nmos.txt", ("xm1", "xr1"))
    assert f == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert sorted(devices) == ["xm1", "xr1"]
    assert sum(devices.values()) == pytest.approx(total, rel=1e-6)
    # flicker: the transistor's noise falls with frequency, the resistor's does not
    assert devices["xm1"][0] > 10 * devices["xm1"][-1]
    assert devices["xr1"][0] == pytest.approx(devices["xr1"][-1], rel=1e-3)
    _, _, only = blocks.noise_spectra(CASES / "noise_nmos.txt", ("xr1",))
    assert list(only) == ["xr1"]


@pytest.mark.parametrize("name, error", [
    ("noise_truncated.txt", spice.SimulationFailed),
    ("noise_complex.txt", spice.SimulationFailed),
    ("noise_unknown_device.txt", blocks.MeasurementFailed),
    ("noise_nan_device.txt", blocks.MeasurementFailed),
    ("no_such_file.txt", FileNotFoundError),
])
def test_noise_spectra_reject_garbled_files(name, error):
    with pytest.raises(error):
        blocks.noise_spectra(CASES / name, ("xm1", "xr1"))


def test_noise_spectra_take_a_nan_in_a_part_of_a_device():
    """The kit's flicker model gives NaN for a device at zero current, in its flicker part alone."""
    f, total, devices = blocks.noise_spectra(CASES / "noise_nan_part.txt", ("xm1", "xr1"))
    expected = blocks.noise_spectra(CASES / "noise_nmos.txt", ("xm1", "xr1"))
    assert total == pytest.approx(expected[1])
    assert devices["xm1"] == pytest.approx(expected[2]["xm1"])


def test_noise_spectra_need_a_device_under_the_prefixes():
    with pytest.raises(blocks.MeasurementFailed):
        blocks.noise_spectra(CASES / "noise_nmos.txt", ("xvco.",))


def measured_stand_in(f_mid=624e6, steps=(120e6, 90e6), chosen=1, pole=10e6):
    """Measured parameters of known value, for the figures (no simulation)."""
    volts = np.linspace(0.4, 1.3, 5)
    kv = 230e6
    curve = phase.Curve(volts, f_mid + kv * (volts - 0.85), "f")
    pump_volts = np.linspace(0.25, 1.55, 14)
    pump = phase.Pump(phase.Sampled(pump_volts, np.full(14, 100e-6), "up"),
                      phase.Sampled(pump_volts, np.full(14, 100e-6), "dn"), 230e-12)
    bands = blocks.Bands(0.85, [], chosen, {chosen - 1: f_mid - steps[0], chosen: f_mid, chosen + 1: f_mid + steps[1]},
                         [])
    return figures.Measured(blocks.Corner("tt", 1.8, 27), phase.Filter(7.63e3, 103.7e-12, 6.9e-12), pump, bands,
                            curve, curve.solve(640e6), None, pole, thresholds=(0.55, 1.15))


def test_lock_band_for_the_plant():
    # 624 MHz at 0.85 V and 230 MHz/V: 555 MHz at vlo (0.55 V), 693 MHz at vhi (1.15 V)
    rows = {name: value for name, value, _ in figures.lock_band(measured_stand_in())}
    assert rows["band_vmid"] == 1
    assert (rows["v_vlo"], rows["v_vmid"], rows["v_vhi"]) == (0.55, 0.85, 1.15)
    assert rows["f_vlo_mhz"] == pytest.approx(555.0, abs=1e-6)
    assert rows["f_vmid_mhz"] == pytest.approx(624.0, abs=1e-6)
    assert rows["f_vhi_mhz"] == pytest.approx(693.0, abs=1e-6)


def test_landings_half_a_step_each_way():
    measured = measured_stand_in()
    (low, low_offset, v_low), (high, high_offset, v_high) = figures.landings(measured)
    assert (low, high) == ("low", "high")
    # band 1 at Vmid half the lower step (60 MHz) above 640 MHz must settle 60 MHz / Kv below Vmid
    assert v_low == pytest.approx(0.85 - 60e6 / 230e6, abs=1e-6)
    assert v_high == pytest.approx(0.85 + 45e6 / 230e6, abs=1e-6)
    swapped = measured_stand_in(steps=(90e6, 120e6))
    assert figures.landings(swapped)[0][2] == pytest.approx(0.85 - 45e6 / 230e6, abs=1e-6)


def test_lock_time_of_the_worst_landing():
    measured = measured_stand_in()
    worst, held, span = figures.lock_time(measured)
    assert held
    assert 1e-6 < worst < 15e-6
    assert span[0] < 0.85 - 60e6 / 230e6 < 0.85 < span[1]


def test_model_acquisition_from_lock_and_from_a_trip_point():
    measured = measured_stand_in()
    acquired, refs, divs, _ = figures.acquisition(measured, measured.oscillator, measured.v_lock)
    assert acquired == 0.0
    acquired, refs, divs, (low, high) = figures.acquisition(measured, measured.oscillator, 0.55)
    assert 0.5e-6 < acquired < 15e-6
    assert acquired == measure.acquisition_time(refs, divs, 100e-12, figures.LOCK_HELD)
    assert refs.size == figures.LOCK_CYCLES and low == pytest.approx(0.55) and high > measured.v_lock
    # the pump swapped: the loop runs away and never acquires
    swapped = measured_stand_in()
    up, down = swapped.pump.up, swapped.pump.down
    swapped.pump = phase.Pump(phase.Sampled(up.volts, -up.values, "up"), phase.Sampled(down.volts, -down.values, "dn"),
                              swapped.pump.reset)
    assert figures.acquisition(swapped, swapped.oscillator, 0.55)[0] is None


def test_model_against_a_run_of_itself_agrees():
    measured = measured_stand_in()
    v = measured.v_lock
    refs, divs, _, _ = phase.lock_transient(measured.pump, measured.oscillator, measured.lpf, v, -5e-9, 80,
                                            control_tau=figures.control_tau(measured))
    errors = divs[: len(refs)] - refs
    assert figures.model_error(measured, 1, v, 640e6, v, errors) == pytest.approx(0, abs=1e-6)
    # the same run with the oscillator 1 MHz off at the preset: the model disagrees
    assert figures.model_error(measured, 1, v, 641e6, v, errors) > 5
    with pytest.raises(blocks.MeasurementFailed):
        figures.model_error(measured, 2, v, 640e6, v, errors)
    with pytest.raises(blocks.MeasurementFailed):
        figures.model_error(measured, 1, v, 640e6, v, errors[:30])


@pytest.mark.parametrize("top, bottom", [(9e3, 1e3), (1e3, 3e3)])
def test_tail_gain_of_a_divider(tmp_path, top, bottom):
    """The ring noise deck's gain read, on a resistive divider from vctrl to the sensed net."""
    bench = blocks.Bench(tmp_path, blocks.Corner("tt", 1.8, 27), [])
    lines = ["vctl vctrl 0 dc 0.9 ac 1", f"rtop vctrl ntail {top:g}", f"rbottom ntail 0 {bottom:g}"]
    log = spice.run(tmp_path, "tailgain", bench.deck("divider", lines, ["set filetype=ascii",
                                                                         *blocks.tail_noise("ntail", 1)]))
    assert spice.printed(log, "gain") == pytest.approx(bottom / (top + bottom), rel=0.01)


def test_fit_pole_of_one_and_of_two_poles():
    f = np.geomspace(1e5, 1e9, 41)
    one = 0.8 / (1 + 1j * f / 7.9e6)
    assert blocks.fit_pole(f, one) == pytest.approx(7.9e6, rel=1e-3)
    # two poles at 20 and 30 MHz act below 5 MHz as one at about 12 MHz (their phases add)
    two = 1 / ((1 + 1j * f / 20e6) * (1 + 1j * f / 30e6))
    assert blocks.fit_pole(f, two) == pytest.approx(1 / (1 / 20e6 + 1 / 30e6), rel=0.02)
    assert blocks.fit_pole(f, 1 / (1 + 1j * f / 15.8e6)) == pytest.approx(2 * 7.9e6, rel=1e-3)


def test_fit_pole_rejects_what_is_no_lag():
    f = np.geomspace(1e5, 1e9, 41)
    with pytest.raises(blocks.MeasurementFailed):
        blocks.fit_pole(f, 1 + 1j * f / 7.9e6)                 # a zero: the phase leads
    with pytest.raises(blocks.MeasurementFailed):
        blocks.fit_pole(f, np.full(f.size, np.nan + 0j))
    with pytest.raises(blocks.MeasurementFailed):
        blocks.fit_pole(f[30:], 1 / (1 + 1j * f[30:] / 7.9e6))   # no point below the fit's top


def test_split_devices_sums_each_group():
    devices = {"xcp.xcore.xmpo": np.array([1.0, 2.0]), "xbias.xmn1": np.array([0.5, 0.5]),
               "xvi.xnt": np.array([3.0, 1.0]), "xvi.xni": np.array([1.0, 1.0]), "xtl": np.array([9.0, 9.0])}
    pump, reference = blocks.split_devices(devices, ("xcp.", "xbias."), ("xvi.",))
    assert pump == pytest.approx([1.5, 2.5])
    assert reference == pytest.approx([4.0, 2.0])
    with pytest.raises(blocks.MeasurementFailed):
        blocks.split_devices(devices, ("xcp.",), ("xvco.",))


def test_drift_to_vmon_trip_points():
    # f = 624 MHz + 230 MHz/V (v - 0.85 V): 693 MHz at vhi (23/36 of 1.8 V = 1.15 V), 555 MHz at vlo (0.55 V)
    measured = measured_stand_in()
    down, up = figures.drift(measured)
    assert down == pytest.approx(100 * (1 - 640 / 693), rel=1e-6)
    assert up == pytest.approx(100 * (640 / 555 - 1), rel=1e-6)
    # a ring whose lock point sits nearer vhi can drift down less and up more
    shifted = measured_stand_in(f_mid=580e6)
    assert figures.drift(shifted)[0] < down and figures.drift(shifted)[1] > up


def test_taps_in_order():
    assert blocks.taps(0.5497, 1.1504, 1.8) == (0.5497, 1.1504)


@pytest.mark.parametrize("tlo, thi", [(1.1504, 0.5497), (0.0, 1.15), (0.55, 1.9), (float("nan"), 1.15), (0.55, 0.55)])
def test_taps_reject_garbled(tlo, thi):
    with pytest.raises(blocks.MeasurementFailed):
        blocks.taps(tlo, thi, 1.8)


def test_drift_follows_measured_thresholds():
    # a low tap one unit of 36 lower (0.5 V) lets the ring drift up further before vlo trips
    measured = measured_stand_in()
    lowered = measured_stand_in()
    lowered.thresholds = (0.50, 1.15)
    assert figures.drift(lowered)[1] > figures.drift(measured)[1]
    assert figures.drift(lowered)[0] == pytest.approx(figures.drift(measured)[0])
