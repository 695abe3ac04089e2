"""Closed-loop runs of the PLL at one corner (bench "loop", architecture section 6; DR8, DR9).

The whole transistor deck costs about 455 s for each microsecond simulated at tt (doc/timing.md),
so a whole closed loop from a 5 ns step would take about an hour a corner. As the specification
allows past 30 minutes a corner, the bench splits it (DR9), and each printed figure names its run:

1. search (transistors, whole pll deck): hold = 1 ties vctrl to Vmid; bands from 0 upward, each
   band's count of /32 edges in 256 reference cycles taken from its measured /32 frequency; the
   first count above 256 ends the search, and the nearer of it and the band below is kept (the
   logic's rule, architecture section 4);
2. preset (transistors, whole deck): the chosen band at two more control voltages; a quadratic
   f(vctrl) through the three points gives vctrl for 640 MHz;
3. open (transistors, whole deck): pfd_en = 0 for 20 reference cycles from the preset, the deck's
   own frequency (fdeck_mhz, DR8), and vctrl corrected to it;
4. inlock (transistors, whole deck): started in lock from the corrected vctrl, the reference 50 ps
   late against the /32 edge, loop closed, 20 reference cycles: the count of output cycles in each
   /32 period (must be 32), the sign of the filter's correction (must pull vctrl down), fout_mhz and
   power_mw (the whole IP from its supply with its 0.5 pF load);
5. settle (transistors for pfd, cp, bias, lpf, vhold; the oscillator path a stand-in fitted to
   runs 2-4 at this corner, benches/behavioural/osc_fit.spice): the reference 5 ns late,
   SETTLE_CYCLES reference cycles; lock_err_ps and spe_ps over the last 20.

`--whole` (or LOOP_WHOLE=1 in the environment) runs step 5 on the whole transistor deck instead
(make loop-whole CORNER=...: about an hour a corner; its results are recorded in doc/timing.md). `--standalone FOLDER` runs outside signoff at
tt with its own header; `--behavioural pfd,cp,...` then swaps in stand-ins from
benches/behavioural/ (never in a signed-off run). Any ngspice failure or missing measurement exits
non-zero.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

LEAVES = ["pfd", "cp_drv", "cp_core", "cp_ugb", "lpf", "vhold", "bias", "vco_vi", "vco_stage",
          "shaper", "outbuf", "divclk", "div2", "retime"]
PARENTS = ["cp", "vco", "divider", "pll"]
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
R_SOURCE = 200          # ohm: the reference's source impedance
R_CONTROL = 1e3         # ohm: the logic's drive of en, pfd_en, hold and band bits
EDGE = 100e-12          # s: rise and fall of the bench's drives
VMID_RATIO = 0.472      # Vmid / VDD of vhold's divider (architecture section 2)
SOURCE = "schematic"    # what the run simulates, for the plot's title
KICK_NODES = ("xpll.xvco.p2", "xpll.xvco.n2")   # one ring stage pulled apart in the operating point


class RunFailed(Exception):
    pass


def corner():
    """The corner that signoff sets, or the typical one for a standalone run."""
    return {"name": os.environ.get("SIGNOFF_CORNER", "tt"), "vdd": float(os.environ.get("SIGNOFF_VDD", 1.8)),
            "temp": float(os.environ.get("SIGNOFF_TEMP", 27))}


def standalone_files(folder, behavioural):
    """Header and cells for a run outside signoff: the kit's typical models and the leaves in spice/."""
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f".lib {pdk} tt\n.temp 27\n.param vdd=1.8\n")
    replaced = {leaf for block in behavioural for leaf in REPLACES.get(block, [block])}
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / f"{leaf}.spice").read_text() for leaf in LEAVES if leaf not in replaced))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    return header, cells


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


def deck(files, c, *, title, band, t_stop, hold, save, vctrl=None, pfd_en_at=None, ref_at=None, fit=None):
    """One deck: the whole pll, or with fit (fa0, fa1, fa2, tdiv) the settling deck with the fitted oscillator."""
    if fit is not None:  # header, cells and cp, then the fitted oscillator path and its pll
        files = [*files[:3], STAND_INS / "osc_fit.spice", STAND_INS / "pll_settle.spice"]
    lines = [f"* wharfclock loop run: {title}", *(f'.include "{path}"' for path in files)]
    lines += drives(c, band=band, hold=hold, pfd_en_at=pfd_en_at, ref_at=ref_at)
    ics = []
    if fit is None:
        lines += ["xpll ref_in clk_out div en pfd_en hold b0 b1 b2 vdd 0 pll",
                  "* the load: the back end's clock tree and the serializer",
                  "cload clk_out 0 0.5p"]
        ics = [f"v({KICK_NODES[0]})={c['vdd']:g}", f"v({KICK_NODES[1]})=0.5"] if KICK_NODES else []
    else:
        fa0, fa1, fa2, tdiv = fit
        lines += [f"xpll ref_in div en pfd_en hold vdd 0 pll_settle fa0={fa0:.9e} fa1={fa1:.9e} fa2={fa2:.9e} tdiv={tdiv:.4e}",
                  "* the band bits have no load in the settling deck", "rterm0 b0 0 1e9", "rterm1 b1 0 1e9", "rterm2 b2 0 1e9"]
    if vctrl is not None:
        ics.append(f"v(xpll.vctrl)={vctrl:.6f}")
    lines += [".ic " + " ".join(ics)] * bool(ics) + [".options method=trap"]
    step = 1 / F_TARGET / STEPS_A_CYCLE
    lines += [".control", f"save {' '.join(save)}", f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(save)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


ERRORS = ("error", "timestep too small", "singular matrix", "aborted", "unable to open", "no such")


def simulate(folder, name, text, save):
    """Run one deck in its own folder; return its waveforms and wall seconds, or raise RunFailed."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in log.read_text().lower().split("\n") if any(word in line for word in ERRORS)
           and "warning" not in line and not line.strip().startswith("*")]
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


def band_frequency(files, c, folder, band, hold, vctrl=None):
    """f of the oscillator, read as 32 x the /32 output's (DR4)."""
    t_stop = T_START + (BAND_PERIODS + 1.2) * N_DIV / F_SLOWEST
    tag = f"band{band}" + ("_hold" if hold else f"_v{vctrl:.3f}")
    waves, _ = simulate(folder, tag, deck(files, c, title=tag, band=band, t_stop=t_stop, hold=hold, vctrl=vctrl,
                                          save=["v(div)"]), ["v(div)"])
    return N_DIV * rate(div_edges(waves, c["vdd"], BAND_PERIODS + 1, tag)[-(BAND_PERIODS + 1):])


def pick_band(counts):
    """The logic's rule on the counts so far (band 0 upward): the chosen band once a count passes 256, else None.

    A count not above the band below's ends the search as a failure (DR1). Past band 7 the top band stays.
    """
    if len(counts) > 1 and counts[-1] <= counts[-2]:
        raise RunFailed(f"band {len(counts) - 1} counts {counts[-1]:.1f}, not above band {len(counts) - 2}'s {counts[-2]:.1f}")
    if counts[-1] > 256:
        band = len(counts) - 1
        return band if band == 0 or counts[-1] - 256 < 256 - counts[-2] else band - 1
    return 7 if len(counts) == 8 else None


def search(files, c, folder):
    """The logic's band search (architecture section 4), counts taken from measured frequencies."""
    counts = []
    for band in range(8):
        f = band_frequency(files, c, folder, band, hold=1)
        counts.append(f / N_DIV * 256 * T_REF)
        print(f"# band {band} at Vmid: {f / 1e6:.2f} MHz, count {counts[-1]:.2f}")
        chosen = pick_band(counts)
        if chosen is not None:
            return chosen, counts


def preset(files, c, folder, band, counts):
    """f(vctrl) in the chosen band through its frequency at Vmid and at two more voltages, and vctrl for 640 MHz."""
    vmid = VMID_RATIO * c["vdd"]
    points = [(vmid, counts[band] / (256 * T_REF) * N_DIV)]
    for v in (vmid - 0.2, vmid + 0.2):
        points.append((v, band_frequency(files, c, folder, band, hold=0, vctrl=v)))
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


def open_run(files, c, folder, band, v640):
    """DR8: the deck's own frequency from the preset, pfd_en = 0, over OPEN_CYCLES reference cycles."""
    t_stop = T_START + (OPEN_CYCLES + 2.2) * T_REF
    waves, _ = simulate(folder, "open", deck(files, c, title="open loop from the preset", band=band, t_stop=t_stop,
                                             hold=0, vctrl=v640, save=["v(div)"]), ["v(div)"])
    edges = div_edges(waves, c["vdd"], OPEN_CYCLES + 1, "open")[: OPEN_CYCLES + 1]
    return N_DIV * rate(edges), edges


def closing(edges, late):
    """pfd_en rises half a reference period before the last of these /32 edges, which the first reference edge follows by `late`."""
    return edges[-1] - T_REF / 2, edges[-1] + late


def inlock_run(files, c, folder, band, vlock, edges):
    """Transistors alone, started in lock: count, sign of the correction, output frequency and power."""
    vdd = c["vdd"]
    pfd_en_at, ref_at = closing(edges[:3], INLOCK_LATE)
    t_stop = ref_at + (INLOCK_CYCLES + 0.6) * T_REF
    save = ["v(ref_in)", "v(div)", "v(clk_out)", "v(xpll.ck)", "v(xpll.xlpf.nz)", "i(vdd)"]
    waves, seconds = simulate(folder, "inlock", deck(files, c, title="closed loop started in lock", band=band,
                                                     t_stop=t_stop, hold=0, vctrl=vlock, pfd_en_at=pfd_en_at,
                                                     ref_at=ref_at, save=save), save)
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
    nz = np.interp(window, t, waves["v(xpll.xlpf.nz)"])
    correction = nz[1] - nz[0]
    if not (errors[0] < 0 and correction < 0):
        raise RunFailed(f"inlock: first phase error {errors[0] * 1e12:.1f} ps and a correction of {correction * 1e3:+.3f} mV"
                        " on the filter's C1: a /32 edge early must pull vctrl down")
    f_out = N_DIV * INLOCK_CYCLES / (window[1] - window[0])
    power = vdd * -measure.mean_over(t, waves["i(vdd)"], *window)
    ck = rising(waves, "v(xpll.ck)", vdd)
    return {"f_out": f_out, "power": power, "correction": correction, "errors": errors, "seconds": seconds,
            "tdiv": float(np.median(div[:5] - ck[np.searchsorted(ck, div[:5]) - 1]))}


def settle_run(files, c, folder, band, vlock, fit, tdiv, whole):
    """From the 5 ns step to SETTLE_CYCLES reference cycles later: on the fitted stand-in, or with whole on transistors."""
    vdd = c["vdd"]
    model = None if whole else (fit[2], fit[1], fit[0], tdiv)
    name = "whole" if whole else "settle"
    t_pre = T_START + 3.2 * T_REF
    waves, _ = simulate(folder, f"{name}_open", deck(files, c, title=f"{name}: open, for the /32 edges", band=band,
                                                       t_stop=t_pre, hold=0, vctrl=vlock, fit=model, save=["v(div)"]),
                        ["v(div)"])
    pfd_en_at, ref_at = closing(div_edges(waves, vdd, 3, f"{name}_open")[:3], REF_LATE)
    t_stop = ref_at + (SETTLE_CYCLES + 0.6) * T_REF
    save = ["v(ref_in)", "v(div)", "v(xpll.vctrl)"]
    waves, seconds = simulate(folder, name, deck(files, c, title=f"{name}: closed, reference 5 ns late", band=band,
                                                 t_stop=t_stop, hold=0, vctrl=vlock, pfd_en_at=pfd_en_at,
                                                 ref_at=ref_at, fit=model, save=save), save)
    ref = rising(waves, "v(ref_in)", vdd, ref_at - T_REF / 4)
    div = rising(waves, "v(div)", vdd, ref_at - T_REF / 4)
    errors = measure.phase_errors(ref, div)
    if len(errors) < SETTLE_CYCLES:
        raise RunFailed(f"{name}: {len(errors)} reference cycles paired with /32 edges, {SETTLE_CYCLES} needed")
    if not errors[0] < -0.8 * REF_LATE:  # the reference late is the /32 edge early: e = t_div - t_ref < 0
        raise RunFailed(f"{name}: the first phase error is {errors[0] * 1e9:.3f} ns, not the -5 ns step")
    np.savetxt(folder / f"{name}_phase_errors.txt", errors, header=f"{name}: phase error at the PFD inputs (s), one a reference cycle")
    plot(folder, waves["time"], waves["v(xpll.vctrl)"], ref, errors, c, name)
    return errors, seconds


def run(files, c, folder, whole=False):
    started = time.monotonic()
    band, counts = search(files, c, folder)
    fit, v640 = preset(files, c, folder, band, counts)
    f_deck, edges = open_run(files, c, folder, band, v640)
    # The deck runs at f_deck from v640: move along the fitted slope to 640 MHz (DR8).
    vlock = solve(fit, np.polyval(fit, v640) - (f_deck - F_TARGET), v640)
    print(f"# band {band}, preset {v640:.4f} V, deck {f_deck / 1e6:.4f} MHz, corrected preset {vlock:.4f} V")
    inlock = inlock_run(files, c, folder, band, vlock, edges)
    # The stand-in's f(vctrl): the fit, moved by the open run's offset.
    fitted = fit - np.array([0, 0, np.polyval(fit, v640) - f_deck])
    errors, seconds = settle_run(files, c, folder, band, vlock, fitted, inlock["tdiv"], whole)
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


def timing(files, c, folder):
    """DR9: wall time of 0.5 us of the whole deck, loop closed at Vmid in band 3."""
    vmid = VMID_RATIO * c["vdd"]
    _, seconds = simulate(folder, "timing", deck(files, c, title="0.5 us of the whole deck", band=3, t_stop=0.5e-6,
                                                 hold=0, vctrl=vmid, pfd_en_at=10e-9, ref_at=30e-9, save=["v(div)"]),
                          ["v(div)"])
    print(f"timing_s = {seconds:.1f}")


def plot(folder, t, vctrl, ref, errors, c, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(t * 1e6, vctrl, lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref[: len(errors)] * 1e6, errors * 1e9, ".-", ms=2, lw=0.6)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    what = SOURCE if name == "whole" else "pump side on transistors, oscillator fitted"
    top.set_title(f"loop bench, run {name}, {c['name']}: 5 ns reference step ({what})", fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / "lock.png", dpi=90)
    plt.close(fig)


def main():
    global KICK_NODES, SOURCE
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--standalone", metavar="FOLDER", help="run outside signoff, at tt, in this folder")
    parser.add_argument("--whole", action="store_true", help="settle on the whole transistor deck (about an hour)")
    parser.add_argument("--timing", action="store_true", help="only time 0.5 us of the whole deck (DR9)")
    parser.add_argument("--behavioural", default="", help="comma-separated stand-ins from benches/behavioural")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    if behavioural and not args.standalone:
        parser.error("stand-ins are for standalone runs only")
    if args.standalone:
        folder = Path(args.standalone).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        header, cells = standalone_files(folder, behavioural)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    parents = [STAND_INS / f"{name}.spice" if name in behavioural else ROOT / "spice" / f"{name}.spice" for name in PARENTS]
    leaves = [STAND_INS / f"{name}.spice" for name in behavioural if name not in PARENTS]
    if behavioural:
        SOURCE = "stand-ins: " + ",".join(behavioural)
    if "vco" in behavioural:
        KICK_NODES = ()
    files = [header, cells, *parents[:1], *leaves, *parents[1:]]
    try:
        if args.timing:
            timing(files, corner(), folder)
        else:
            whole = args.whole or bool(behavioural) or os.environ.get("LOOP_WHOLE") == "1"
            run(files, corner(), folder, whole=whole)
    except (RunFailed, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
