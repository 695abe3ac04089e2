"""The model bench (--model) and the closed-loop bench on transistors, at one corner.

Both first measure the blocks and run the phase-domain model (model/blocks.py names its runs: pump,
pump_noise, lock, filter, bands, isf, ringnoise, divider, dividernoise). The loop bench then runs
the whole transistor deck; each printed figure names its run:

1. search (whole pll deck): hold = 1 ties vctrl to Vmid; bands from 0 upward, each band's count of
   /32 edges in 256 reference cycles taken from its measured /32 frequency, by the logic's rule;
2. preset (whole deck): the chosen band at two more control voltages; a quadratic f(vctrl) through
   the three points gives vctrl for 640 MHz;
3. open (whole deck): pfd_en = 0 for 20 reference cycles from the preset, the deck's own frequency
   (fdeck_mhz, DR8), and vctrl corrected to it;
4. inlock (whole deck): started in lock from the corrected vctrl, the reference 50 ps late against
   the /32 edge, loop closed, 20 reference cycles: the count of output cycles in each /32 period
   (must be 32), the sign of the filter's correction (must pull vctrl down), fout_mhz and power_mw;
5. settle (transistors for pfd, cp, bias, lpf, vhold; the oscillator path a stand-in fitted to
   runs 2-4 at this corner, benches/behavioural/osc_fit.spice): the reference 5 ns late,
   SETTLE_CYCLES reference cycles; lock_err_ps and spe_ps over the last 20, and model_error_pct
   against the model started from the same preset and the open run's frequency.

`--whole` (or LOOP_WHOLE=1) runs step 5 on the whole transistor deck instead (about an hour a corner).
`--standalone FOLDER` runs outside signoff at tt with its own header; `--behavioural pfd,cp,...`
then swaps in stand-ins from benches/behavioural/ and leaves the model out. Any ngspice failure or
missing measurement exits non-zero.
"""

import argparse
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, cells, figures, measure, spice  # noqa: E402
from model.blocks import MeasurementFailed as RunFailed, pick_band  # noqa: E402,F401

LEAVES = cells.LEAVES
PARENTS = cells.PARENTS
# Which leaves each behavioural stand-in replaces (a parent stand-in takes its leaves with it).
REPLACES = {"cp": ["cp_drv", "cp_core", "cp_ugb"], "vco": ["vco_vi", "vco_stage"],
            "divider": ["divclk", "div2", "retime"]}
STAND_INS = ROOT / "benches/behavioural"

F_REF = 20e6            # reference, Hz
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = N_DIV * F_REF
REF_LATE = 5e-9         # the reference's step against the /32 edge when the loop closes (DR8)
INLOCK_LATE = 50e-12    # the reference's lag in the run started in lock: within the 100 ps of lock
T_START = 20e-9         # start-up allowed before any /32 edge is measured
BAND_PERIODS = 1        # /32 periods measured for each band frequency (edges to about 1 ps: 20 ppm)
F_SLOWEST = 450e6       # the lowest band frequency the search may meet at Vmid, for the band runs' length
OPEN_CYCLES = 20        # reference cycles of the open run (DR8)
INLOCK_CYCLES = 20      # reference cycles of the transistor run started in lock
SETTLE_CYCLES = 160     # reference cycles after the 5 ns step: at ss (Kv 123 MHz/V) 80 left the tail 22 ps from settled
LAST = 20               # reference cycles judged at the end
STEPS_A_CYCLE = 50      # trap steps a 640 MHz cycle at the most (signoff-notes)
R_SOURCE = blocks.R_SOURCE
R_CONTROL = blocks.R_CONTROL
EDGE = blocks.EDGE
VMID_RATIO = cells.VMID_RATIO


def corner():
    """The corner that signoff sets, or the typical one for a standalone run."""
    return {"name": os.environ.get("SIGNOFF_CORNER", "tt"), "vdd": float(os.environ.get("SIGNOFF_VDD", 1.8)),
            "temp": float(os.environ.get("SIGNOFF_TEMP", 27))}


def model_bench(files, c, folder):
    """The block measurements at this corner and the model on them."""
    includes = [*files[:2], *(path for path in files[2:] if path.stem != "pll")]
    bench = blocks.Bench(folder, blocks.Corner(c["name"], c["vdd"], c["temp"]), includes)
    started = time.monotonic()
    measured = figures.measure(bench)
    print(f"# block measurements: {time.monotonic() - started:.0f} s")
    for name, value, comment in figures.parameters(measured):
        print(f"# {name} = {value:.6g}  ({comment})")
    for name, value, comment in figures.evaluate(measured):
        print(f"{name} = {value:.4f}  $ model: {comment}")
    print("# devices that add most jitter (model, estimate from device noise): "
          + ", ".join(f"{device} {seconds * 1e12:.2f} ps" for device, seconds in figures.breakdown(measured)))
    plot_phase_noise(folder, measured, c)
    return measured


def plot_phase_noise(folder, measured, c):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.geomspace(1e3, 1e8, 600)
    sources, free = figures.noise(measured, f)
    fig, axis = plt.subplots(figsize=(6, 4))
    for name, spectrum in sources.items():
        axis.semilogx(f, 10 * np.log10(spectrum / 2), lw=1, label=name)
    axis.semilogx(f, 10 * np.log10(sum(sources.values()) / 2), "k", lw=1.5, label="total")
    axis.semilogx(f, 10 * np.log10(free / 2), "k:", lw=1, label="oscillator alone")
    for edge in (1e4, 1e7):
        axis.axvline(edge, color="0.7", lw=0.6)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -60)
    axis.legend(fontsize=7, ncol=2)
    run = os.path.relpath(folder, ROOT)
    axis.set_title(f"output phase noise by source at {c['name']}: model on the schematic blocks,\n"
                   f"estimate from device noise; model bench, run {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / "phase_noise.png", dpi=90)
    plt.close(fig)


def standalone_files(folder, behavioural):
    """Header and cells for a run outside signoff: the kit's typical models and the leaves in spice/."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f".lib {pdk} tt\n.temp 27\n.param vdd=1.8\n")
    replaced = {leaf for block in behavioural for leaf in REPLACES.get(block, [block])}
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{leaf}.spice").read_text() for leaf in LEAVES if leaf not in replaced))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    return header, netlist


def drives(c, *, band, hold, pfd_en_at, ref_at):
    """The bench's sources: supply, the logic's levels through R_CONTROL, the reference through R_SOURCE."""
    vdd = c["vdd"]
    lines = [f"vdd vdd 0 {vdd}", f"ven ensrc 0 {vdd}", f"ren ensrc en {R_CONTROL:g}",
             f"vhold holdsrc 0 {vdd * hold}", f"rhold holdsrc hold {R_CONTROL:g}"]
    for k in range(3):
        lines += [f"vb{k} b{k}src 0 {vdd * ((band >> k) & 1)}", f"rb{k} b{k}src b{k} {R_CONTROL:g}"]
    if pfd_en_at is None:
        lines += ["vpe pesrc 0 0"]
    else:
        lines += [f"vpe pesrc 0 pwl(0 0 {pfd_en_at:.6e} 0 {pfd_en_at + EDGE:.6e} {vdd})"]
    lines += [f"rpe pesrc pfd_en {R_CONTROL:g}"]
    if ref_at is None:
        lines += ["vref refsrc 0 0"]
    else:
        lines += [f"vref refsrc 0 pulse(0 {vdd} {ref_at - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6e} {T_REF:g})"]
    lines += [f"rref refsrc ref_in {R_SOURCE:g}",
              "* the control logic's clk_div input, a kit inverter",
              "xlogn divb div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
              "xlogp divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "cwlog divb 0 2f"]
    return lines


def deck(files, c, *, title, band, t_stop, hold, save, ring_start, vctrl=None, pfd_en_at=None, ref_at=None, fit=None):
    """One deck: the whole pll, or with fit (fa0, fa1, fa2, tdiv) the settling deck with the fitted oscillator.

    ring_start: the initial condition (net: fraction of VDD) that starts the ring, empty for a stand-in.
    """
    if fit is not None:  # header, cells and cp, then the fitted oscillator path and its pll
        files = [*files[:3], STAND_INS / "osc_fit.spice", STAND_INS / "pll_settle.spice"]
    lines = [f"* wharfclock loop run: {title}", *(f'.include "{path}"' for path in files)]
    lines += drives(c, band=band, hold=hold, pfd_en_at=pfd_en_at, ref_at=ref_at)
    ics = []
    if fit is None:
        lines += [cells.PLL,
                  "* the load: the back end's clock tree and the serializer",
                  "cload clk_out 0 0.5p"]
        ics = [f"v({net})={level * c['vdd']:.4f}" for net, level in ring_start.items()]
    else:
        fa0, fa1, fa2, tdiv = fit
        lines += [f"{cells.PLL_SETTLE} fa0={fa0:.9e} fa1={fa1:.9e} fa2={fa2:.9e} tdiv={tdiv:.4e}",
                  "* the band bits have no load in the settling deck", "rterm0 b0 0 1e9", "rterm1 b1 0 1e9", "rterm2 b2 0 1e9"]
    if vctrl is not None:
        ics.append(f"v({cells.PLL_VCTRL})={vctrl:.6f}")
    lines += [".ic " + " ".join(ics)] * bool(ics) + [".options method=trap"]
    step = 1 / F_TARGET / STEPS_A_CYCLE
    lines += [".control", f"save {' '.join(save)}", f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(save)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, save):
    """Run one deck in its own folder; return its waveforms and wall seconds, or raise RunFailed."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = spice.log_errors(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise RunFailed(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    wave = folder / "wave.txt"
    waves = measure.read_wrdata(wave, names=save)
    wave.rename(folder / f"{name}.txt")
    seconds = time.monotonic() - started
    print(f"# run {name}: {t_stop_of(text) * 1e6:.3f} us simulated in {seconds:.0f} s")
    return waves, seconds


def t_stop_of(text):
    line = next(line for line in text.split("\n") if line.startswith("tran "))
    return float(line.split()[2])


def rising(waves, name, vdd, start=0.0):
    edges = measure.crossings(waves["time"], waves[name], vdd / 2, "rise")
    return edges[edges >= start]


def div_edges(waves, vdd, needed, run):
    """The /32 output's rising edges after the start-up; fewer than needed fails the run."""
    edges = rising(waves, "v(div)", vdd, T_START)
    if len(edges) < needed:
        raise RunFailed(f"{run}: the /32 output gave {len(edges)} rising edges after {T_START * 1e9:.0f} ns, {needed} needed")
    return edges


def rate(edges):
    """Edges a second over a run of consecutive edges."""
    return (len(edges) - 1) / (edges[-1] - edges[0])


@dataclass
class Setup:
    """What every transistor run of the loop bench shares."""
    files: list
    corner: dict
    folder: Path
    ring_start: dict        # initial condition that starts the ring; empty for a stand-in oscillator
    source: str             # what the whole deck simulates, for the plot's title

    def simulate(self, name, save, **settings):
        return simulate(self.folder, name, deck(self.files, self.corner, save=save, ring_start=self.ring_start,
                                                **settings), save)


def band_frequency(setup, band, hold, vctrl=None):
    """f of the oscillator, read as 32 x the /32 output's (DR4)."""
    t_stop = T_START + (BAND_PERIODS + 1.2) * N_DIV / F_SLOWEST
    tag = f"band{band}" + ("_hold" if hold else f"_v{vctrl:.3f}")
    waves, _ = setup.simulate(tag, ["v(div)"], title=tag, band=band, t_stop=t_stop, hold=hold, vctrl=vctrl)
    return N_DIV * rate(div_edges(waves, setup.corner["vdd"], BAND_PERIODS + 1, tag)[-(BAND_PERIODS + 1):])


def search(setup):
    """The logic's band search (architecture section 4), counts taken from measured frequencies."""
    counts = []
    for band in range(8):
        f = band_frequency(setup, band, hold=1)
        counts.append(blocks.count(f))
        print(f"# band {band} at Vmid: {f / 1e6:.2f} MHz, count {counts[-1]:.2f}")
        chosen = pick_band(counts)
        if chosen is not None:
            return chosen, counts


def preset(setup, band, counts):
    """f(vctrl) in the chosen band through its frequency at Vmid and at two more voltages, and vctrl for 640 MHz."""
    vmid = VMID_RATIO * setup.corner["vdd"]
    points = [(vmid, counts[band] / (256 * T_REF) * N_DIV)]
    for v in (vmid - 0.2, vmid + 0.2):
        points.append((v, band_frequency(setup, band, hold=0, vctrl=v)))
    points.sort()
    volts, freqs = np.array(points).T
    print(f"# band {band}: " + ", ".join(f"{f / 1e6:.2f} MHz at {v:.3f} V" for v, f in points))
    if not np.all(np.diff(freqs) > 0):
        raise RunFailed("the chosen band's frequency does not rise with vctrl")
    fit = np.polyfit(volts, freqs, 2)
    return fit, solve(fit, F_TARGET, vmid)


def solve(fit, f, near):
    roots = [r.real for r in np.roots(fit - np.array([0, 0, f])) if abs(r.imag) < 1e-9 and 0.2 < r.real < 1.6]
    if not roots:
        raise RunFailed(f"no control voltage gives {f / 1e6:.1f} MHz in the chosen band")
    return min(roots, key=lambda r: abs(r - near))


def open_run(setup, band, v640):
    """DR8: the deck's own frequency from the preset, pfd_en = 0, over OPEN_CYCLES reference cycles."""
    t_stop = T_START + (OPEN_CYCLES + 2.2) * T_REF
    waves, _ = setup.simulate("open", ["v(div)"], title="open loop from the preset", band=band, t_stop=t_stop,
                              hold=0, vctrl=v640)
    edges = div_edges(waves, setup.corner["vdd"], OPEN_CYCLES + 1, "open")[: OPEN_CYCLES + 1]
    return N_DIV * rate(edges), edges


def closing(edges, late):
    """pfd_en rises half a reference period before the last of these /32 edges, which the first reference edge follows by `late`."""
    return edges[-1] - T_REF / 2, edges[-1] + late


def inlock_run(setup, band, vlock, edges):
    """Transistors alone, started in lock: count, sign of the correction, output frequency and power."""
    vdd = setup.corner["vdd"]
    pfd_en_at, ref_at = closing(edges[:3], INLOCK_LATE)
    t_stop = ref_at + (INLOCK_CYCLES + 0.6) * T_REF
    c1, clock = f"v({cells.PLL_C1})", f"v({cells.PLL_DIVIDER_CLOCK})"
    save = ["v(ref_in)", "v(div)", "v(clk_out)", clock, c1, "i(vdd)"]
    waves, seconds = setup.simulate("inlock", save, title="closed loop started in lock", band=band, t_stop=t_stop,
                                    hold=0, vctrl=vlock, pfd_en_at=pfd_en_at, ref_at=ref_at)
    t = waves["time"]
    ref = rising(waves, "v(ref_in)", vdd, ref_at - T_REF / 4)
    div = rising(waves, "v(div)", vdd, ref_at - T_REF / 4)
    out = rising(waves, "v(clk_out)", vdd)
    errors = measure.phase_errors(ref, div)
    if len(errors) < INLOCK_CYCLES:
        raise RunFailed(f"inlock: {len(errors)} reference cycles paired with /32 edges, {INLOCK_CYCLES} needed")
    counts = np.diff(np.searchsorted(out, div[: INLOCK_CYCLES + 1]))
    if not np.all(counts == N_DIV):
        raise RunFailed(f"inlock: output cycles in each /32 period are {sorted(set(counts.tolist()))}, not {N_DIV}")
    window = (div[0], div[INLOCK_CYCLES])
    nz = np.interp(window, t, waves[c1])
    correction = nz[1] - nz[0]
    if not (errors[0] < 0 and correction < 0):
        raise RunFailed(f"inlock: first phase error {errors[0] * 1e12:.1f} ps and a correction of {correction * 1e3:+.3f} mV"
                        " on the filter's C1: a /32 edge early must pull vctrl down")
    f_out = N_DIV * INLOCK_CYCLES / (window[1] - window[0])
    power = vdd * -measure.mean_over(t, waves["i(vdd)"], *window)
    ck = rising(waves, clock, vdd)
    return {"f_out": f_out, "power": power, "correction": correction, "errors": errors, "seconds": seconds,
            "tdiv": float(np.median(div[:5] - ck[np.searchsorted(ck, div[:5]) - 1]))}


def settle_run(setup, band, vlock, fit, tdiv, whole):
    """From the 5 ns step to SETTLE_CYCLES reference cycles later: on the fitted stand-in, or with whole on transistors."""
    vdd = setup.corner["vdd"]
    model = None if whole else (fit[2], fit[1], fit[0], tdiv)
    name = "whole" if whole else "settle"
    t_pre = T_START + 3.2 * T_REF
    waves, _ = setup.simulate(f"{name}_open", ["v(div)"], title=f"{name}: open, for the /32 edges", band=band,
                              t_stop=t_pre, hold=0, vctrl=vlock, fit=model)
    pfd_en_at, ref_at = closing(div_edges(waves, vdd, 3, f"{name}_open")[:3], REF_LATE)
    t_stop = ref_at + (SETTLE_CYCLES + 0.6) * T_REF
    vctrl = f"v({cells.PLL_VCTRL})"
    save = ["v(ref_in)", "v(div)", vctrl]
    waves, seconds = setup.simulate(name, save, title=f"{name}: closed, reference 5 ns late", band=band,
                                    t_stop=t_stop, hold=0, vctrl=vlock, pfd_en_at=pfd_en_at, ref_at=ref_at, fit=model)
    ref = rising(waves, "v(ref_in)", vdd, ref_at - T_REF / 4)
    div = rising(waves, "v(div)", vdd, ref_at - T_REF / 4)
    errors = measure.phase_errors(ref, div)
    if len(errors) < SETTLE_CYCLES:
        raise RunFailed(f"{name}: {len(errors)} reference cycles paired with /32 edges, {SETTLE_CYCLES} needed")
    if not errors[0] < -0.8 * REF_LATE:  # the reference late is the /32 edge early: e = t_div - t_ref < 0
        raise RunFailed(f"{name}: the first phase error is {errors[0] * 1e9:.3f} ns, not the -5 ns step")
    np.savetxt(setup.folder / f"{name}_phase_errors.txt", errors,
               header=f"{name}: phase error at the PFD inputs (s), one a reference cycle")
    what = setup.source if whole else "pump side on transistors, oscillator fitted"
    plot(setup.folder, waves["time"], waves[vctrl], ref, errors, setup.corner, name, what)
    return errors, seconds


def run(setup, measured, whole=False):
    started = time.monotonic()
    band, counts = search(setup)
    fit, v640 = preset(setup, band, counts)
    f_deck, edges = open_run(setup, band, v640)
    # The deck runs at f_deck from v640: move along the fitted slope to 640 MHz (DR8).
    vlock = solve(fit, np.polyval(fit, v640) - (f_deck - F_TARGET), v640)
    print(f"# band {band}, preset {v640:.4f} V, deck {f_deck / 1e6:.4f} MHz, corrected preset {vlock:.4f} V")
    inlock = inlock_run(setup, band, vlock, edges)
    # The stand-in's f(vctrl): the fit, moved by the open run's offset.
    fitted = fit - np.array([0, 0, np.polyval(fit, v640) - f_deck])
    errors, seconds = settle_run(setup, band, vlock, fitted, inlock["tdiv"], whole)
    run_name = "whole" if whole else "settle"
    print(f"# whole bench {time.monotonic() - started:.0f} s")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"fdeck_mhz = {f_deck / 1e6:.4f}  $ run open: transistors, pfd_en = 0, 20 reference cycles")
    print(f"fout_mhz = {inlock['f_out'] / 1e6:.4f}  $ run inlock: transistors, 20 reference cycles in lock")
    print(f"power_mw = {inlock['power'] * 1e3:.4f}  $ run inlock")
    print(f"inlock_correction_mv = {inlock['correction'] * 1e3:.4f}  $ run inlock: change of the filter's C1 voltage")
    print(f"lock_err_ps = {measure.lock_error(errors, LAST) * 1e12:.3f}  $ run {run_name}: last 20 reference cycles")
    print(f"spe_ps = {measure.static_phase_error(errors, LAST) * 1e12:.3f}  $ run {run_name}: mean of the last 20")
    drift = np.mean(errors[-LAST // 2:]) - np.mean(errors[-LAST:-LAST // 2])
    print(f"settle_drift_ps = {drift * 1e12:.3f}  $ run {run_name}: mean of the last 10 less the mean of the 10 before")
    print(f"{run_name}_run_s = {seconds:.1f}")
    if measured is not None:
        error = figures.model_error(measured, band, v640, f_deck, vlock, errors)
        print(f"model_error_pct = {error:.3f}  $ model against run {run_name}: first {figures.AGREEMENT_CYCLES} "
              "reference cycles after the 5 ns step, from the same preset and the open run's frequency")


def timing(setup):
    """DR9: wall time of 0.5 us of the whole deck, loop closed at Vmid in band 3."""
    vmid = VMID_RATIO * setup.corner["vdd"]
    _, seconds = setup.simulate("timing", ["v(div)"], title="0.5 us of the whole deck", band=3, t_stop=0.5e-6,
                                hold=0, vctrl=vmid, pfd_en_at=10e-9, ref_at=30e-9)
    print(f"timing_s = {seconds:.1f}")


def plot(folder, t, vctrl, ref, errors, c, name, what):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(t * 1e6, vctrl, lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref[: len(errors)] * 1e6, errors * 1e9, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"loop bench, run {name}, {c['name']}: 5 ns reference step ({what})", fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / "lock.png", dpi=90)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--model", action="store_true", help="the model bench: block measurements and the model only")
    parser.add_argument("--standalone", metavar="FOLDER", help="run outside signoff, at tt, in this folder")
    parser.add_argument("--whole", action="store_true", help="settle on the whole transistor deck (about an hour)")
    parser.add_argument("--timing", action="store_true", help="only time 0.5 us of the whole deck (DR9)")
    parser.add_argument("--behavioural", default="", help="comma-separated stand-ins from benches/behavioural")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    if behavioural and not args.standalone:
        parser.error("stand-ins are for standalone runs only")
    if behavioural and args.model:
        parser.error("the model measures the transistor blocks, never stand-ins")
    if args.standalone:
        folder = Path(args.standalone).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        header, netlist = standalone_files(folder, behavioural)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    parents = [STAND_INS / f"{name}.spice" if name in behavioural else ROOT / "spice" / f"{name}.spice" for name in PARENTS]
    leaves = [STAND_INS / f"{name}.spice" for name in behavioural if name not in PARENTS]
    files = [header, netlist, *parents[:1], *leaves, *parents[1:]]
    setup = Setup(files, corner(), folder, {} if "vco" in behavioural else cells.PLL_RING_START,
                  "stand-ins: " + ",".join(behavioural) if behavioural else "schematic")
    try:
        if args.timing:
            timing(setup)
            return
        measured = None if behavioural else model_bench(files, setup.corner, folder)
        if not args.model:
            whole = args.whole or bool(behavioural) or os.environ.get("LOOP_WHOLE") == "1"
            run(setup, measured, whole=whole)
    except (RunFailed, spice.SimulationFailed, ValueError) as error:
        print(f"{'model' if args.model else 'loop'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
