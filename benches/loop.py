"""The model bench (--model) and the closed-loop bench on transistors, at one corner."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, cells, figures, measure, spice  # noqa: E402
from model.blocks import MeasurementFailed as RunFailed, pick_band  # noqa: E402,F401

LEAVES = cells.LEAVES
PARENTS = cells.PARENTS
# the leaves that each stand-in replaces, a parent's with it
REPLACES = {"cp": ["cp_drv", "cp_core", "cp_ugb"], "vco": ["vco_vi", "vco_stage"],
            "divider": ["divclk", "div2", "div2s", "retime"]}
STAND_INS = ROOT / "benches/behavioural"

F_REF = 20e6            # reference, Hz
T_REF = 1 / F_REF
N_DIV = 32
F_TARGET = N_DIV * F_REF
REF_LATE = 5e-9         # the reference's step against the /32 edge when the loop closes
INLOCK_STEP = 50e-12    # the reference's offset in the run started in lock: within the 100 ps of lock
INLOCK_CYCLES = 10      # reference cycles of the transistor run started in lock
PRESET_TOLERANCE = 2e-4 # the preset's frequency error that closes the loop in the same run: 100 ps over ten cycles
PRESET_HELD = 1e-3      # the filter's largest departure from the preset when the transient starts
PRESET_RETRY = ".options gminsteps=200 itl1=1000\n"  # the second start when the first drops the preset
OPEN_CROSSINGS = 9      # div's crossings in a run from the DC point before its period is read (seventh to ninth)
SETTLE_CYCLES = (100, 200)  # reference cycles after the 5 ns step, fewest and most
SETTLE_DRIFT = 0.25e-12 # move of the last ten cycles' mean phase error that counts as settled
# the whole deck's phase error moves by several ps from cycle to cycle, which leaves about 1 ps of
# wander in a ten-cycle mean, so its run counts as settled at a move of 1 ps
WHOLE_DRIFT = 1e-12
LAST = 20               # reference cycles judged at the end
STEPS_A_CYCLE = 50      # trap steps a 640 MHz cycle at the most
SETTLE_STEP = 0.5e-9    # largest step of the settling run, whose fastest node is the pump's
SEARCH_SPAN = 0.2       # the standalone search's preset points, V either side of Vmid
ACQUIRE_FIRST = 100     # reference cycles of an acquisition run before its first look
ACQUIRE_MORE = 20       # and between looks, up to the model's LOCK_CYCLES
ACQUIRE_ALIGNED = 0.2e-9  # the first phase error of an acquisition run at the most
FREQUENCY_STARTS = 0.05 # the further starts of make acquire: 640 MHz less and more this share
OSC_CONTROL = "xpll.xosc.u"    # the stand-in's control input, vctrl through the control path's pole
OSC_FREQUENCY = "xpll.xosc.f"  # and its frequency over 32, in volts
OSC_TABLE_STEPS = 100   # the stand-in's table of the lock band's curve: steps across each measured interval
OSC_TABLE_MARGIN = 0.1  # and a point this far beyond each end on the end slope, V
RAMP_10_90 = 0.8        # 10-90 % of a linear ramp, as a share of the whole ramp
R_SOURCE = blocks.R_SOURCE
R_CONTROL = blocks.R_CONTROL
EDGE = blocks.EDGE
VMID_RATIO = cells.VMID_RATIO


def corner():
    """The corner that signoff sets, or the typical one for a standalone run."""
    return {"name": os.environ.get("SIGNOFF_CORNER", "tt"), "vdd": float(os.environ.get("SIGNOFF_VDD", 1.8)),
            "temp": float(os.environ.get("SIGNOFF_TEMP", 27))}


def block_bench(files, c, folder):
    includes = [*files[:2], *(path for path in files[2:] if path.stem != "pll")]
    return blocks.Bench(folder, blocks.Corner(c["name"], c["vdd"], c["temp"]), includes)


def print_parameters(measured, started):
    print(f"# block measurements: {time.monotonic() - started:.0f} s")
    for name, value, comment in figures.parameters(measured):
        print(f"# {name} = {value:.6g}  ({comment})")


def model_bench(files, c, folder):
    """The block measurements at this corner and the model on them."""
    started = time.monotonic()
    measured = figures.measure(block_bench(files, c, folder))
    print_parameters(measured, started)
    for name, value, comment in figures.evaluate(measured):
        print(f"{name} = {value:.4f}  $ model: {comment}")
    print("# devices that add most jitter (model, estimate from device noise): "
          + ", ".join(f"{device} {seconds * 1e12:.2f} ps" for device, seconds in figures.breakdown(measured)))
    for name, value, comment in figures.lock_band(measured):
        print(f"{name} = {value:.6g}  $ {comment}")
    plot_phase_noise(folder, measured, c)
    return measured


def loop_measurements(files, c, folder):
    """The block measurements that the loop's runs take, at this corner."""
    started = time.monotonic()
    measured = figures.measure_loop(block_bench(files, c, folder))
    print_parameters(measured, started)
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


def drives(c, *, band, hold):
    """The bench's sources: supply, the logic's levels through R_CONTROL, and the reference through
    R_SOURCE. pfd_en and the reference stay low until the run closes the loop (close_loop)."""
    vdd = c["vdd"]
    lines = [f"vdd vdd 0 {vdd}", f"ven ensrc 0 {vdd}", f"ren ensrc en {R_CONTROL:g}",
             f"vhold holdsrc 0 {vdd * hold}", f"rhold holdsrc hold {R_CONTROL:g}"]
    for k in range(3):
        lines += [f"vb{k} b{k}src 0 {vdd * ((band >> k) & 1)}", f"rb{k} b{k}src b{k} {R_CONTROL:g}"]
    lines += [f"vpe pesrc 0 pwl(0 0 1 0 {1 + EDGE:.6g} {vdd})", f"rpe pesrc pfd_en {R_CONTROL:g}",
              f"vref refsrc 0 pulse(0 {vdd} 1 {EDGE:g} {EDGE:g} {T_REF / 2 - EDGE:.6e} {T_REF:g})",
              f"rref refsrc ref_in {R_SOURCE:g}",
              "* the control logic's clk_div input, a kit inverter",
              "xlogn divb div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
              "xlogp divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "cwlog divb 0 2f"]
    return lines


@dataclass
class Setup:
    """What every transistor run of the loop bench shares."""
    files: list
    corner: dict
    folder: Path
    ring: bool              # the deck holds the transistor ring, which its runs start from the DC point
    source: str             # what the whole deck simulates, for the plot's title

    def pll_deck(self, title, *, band, hold, vctrl=None, metered=False):
        """The whole pll; vctrl, when given, is preset on the filter (held through rpre for the DC point).
        metered: each block draws its supply through its own 0 V source (metered_parent)."""
        files = self.files
        if metered:
            parent = ROOT / "spice" / "pll.spice"
            if parent not in files:
                raise RunFailed("the metered deck needs spice/pll.spice among the deck's files")
            path = self.folder / "pll_metered.spice"
            path.write_text(metered_parent(parent.read_text())[0])
            files = [path if name == parent else name for name in files]
        lines = [f"* wharfclock loop run: {title}", *(f'.include "{path}"' for path in files),
                 *drives(self.corner, band=band, hold=hold), cells.PLL,
                 "* the load: the back end's clock tree and the serializer", "cload clk_out 0 0.5p",
                 "* vmon's outputs into the logic's synchronisers", *cells.SYNCHRONISER]
        # the preset holds vctrl through rpre for the DC point alone; the transient starts from .ic
        lines += [f".param rpre={'10k' if self.ring else '1e12'}"]
        if vctrl is not None:
            lines += [f"vpre pre 0 {vctrl:.6f}", f"rpre pre {cells.PLL_VCTRL} {{rpre}}",
                      f".ic v({cells.PLL_VCTRL})={vctrl:.6f} v({cells.PLL_C1})={vctrl:.6f}"]
        if self.ring:
            lines += blocks.kick_lines(cells.PLL_RING_KICK)
        return "\n".join(lines + [".options method=trap", ".end"]) + "\n"

    def settle_deck(self, title, *, band, vctrl, curve, lag, edges):
        """The settling deck: the pump side on transistors, the oscillator path the stand-in on a table
        of the lock band's curve, whose div edges take the 10-90 % times of the transistor divider's
        (edges: rise, fall)."""
        files = [*self.files[:3], STAND_INS / "osc_fit.spice", STAND_INS / "pll_settle.spice"]
        volts, freqs = curve.table(OSC_TABLE_STEPS, OSC_TABLE_MARGIN)
        ramps = " ".join(f"{name}={seconds / RAMP_10_90:.4e}" for name, seconds in zip(("trise", "tfall"), edges))
        lines = [f"* wharfclock loop run: {title}", *(f'.include "{path}"' for path in files),
                 *drives(self.corner, band=band, hold=0), *pwl_model("osc_curve", volts, freqs / N_DIV),
                 f"{cells.PLL_SETTLE} tlag={lag:.4e} {ramps}", *cells.SYNCHRONISER,
                 f".ic v({cells.PLL_VCTRL})={vctrl:.6f} v({cells.PLL_C1})={vctrl:.6f}",
                 ".options method=trap", ".end"]
        return "\n".join(lines) + "\n"


def pwl_model(name, x, y):
    """An XSPICE pwl model of y(x), eight numbers a line."""
    lines = [f".model {name} pwl("]
    for key, values in (("x_array", x), ("y_array", y)):
        words = [f"{value:.9e}" for value in values]
        lines += [f"+ {key}=["] + [f"+ {' '.join(words[k:k + 8])}" for k in range(0, len(words), 8)] + ["+ ]"]
    return lines + ["+ )"]


def metered_parent(text):
    """The pll parent with each block's vdd pin on its own net, fed from vdd through a 0 V source
    vm_<instance>, whose current is the block's; also the metered instances and their cells."""
    lines, blocks_on_vdd = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "vdd" in words[1:-1]:
            name = words[0].lower()
            nodes = [f"vdd_{name}" if word == "vdd" else word for word in words[1:-1]]
            lines.append(" ".join([words[0], *nodes, words[-1]]))
            blocks_on_vdd.append((name, words[-1]))
        elif words and words[0].lower() == ".ends":
            lines += [f"vm_{name} vdd vdd_{name} 0" for name, _ in blocks_on_vdd] + [line]
        else:
            lines.append(line)
    if not blocks_on_vdd or not any(line.startswith("vm_") for line in lines):
        raise ValueError("no block on vdd, or no .ends, in the pll parent")
    return "\n".join(lines) + "\n", blocks_on_vdd


class Run:
    """One transient of a loop deck in an ngspice session, stopped at div's crossings and changed
    between (the loop closed by moving pfd_en's and the reference's edges)."""

    def __init__(self, setup, name, text, save, *, kick, step_max, preset=None):
        self.name = name
        self.vdd = setup.corner["vdd"]
        self.save = save
        self.started = time.monotonic()
        held = f"v({cells.PLL_C1})"
        probes = " ".join(save + ([held] if preset is not None and held not in save else []))
        if kick:
            probes += " " + " ".join(f"v({net})" for net in cells.PLL_RING_KICK)
        body, end = text.rsplit(".end\n", 1)
        # ngspice's fallback for a transient op that fails to converge drops every .ic, so a run whose
        # filter starts off the preset is started again once with longer gmin and source stepping
        for options in ("", PRESET_RETRY):
            self.session = spice.Session(setup.folder, name, f"{body}.save {probes}\n{options}.end\n{end}")
            if kick:
                self.session.command("op")
                self.session.command("\n".join(blocks.kick_commands(cells.PLL_RING_KICK, ["alterparam rpre = 1e12"])))
            step = 1 / F_TARGET / STEPS_A_CYCLE
            self.session.command(f"stop when time > 1e-12\ntran {min(step, step_max):.4e} 100u 0 {step_max:.4e}")
            self.count = 0
            if preset is None:
                break
            start = self.session.value(f"{held}[0]")
            if abs(start - preset) <= PRESET_HELD:
                if options:
                    print(f"# run {name}: started again with {options.strip()}, the first transient op having dropped the preset")
                break
            self.session.close()
        else:
            raise RunFailed(f"{name}: the transient starts with the filter at {start:.4f} V, not the preset "
                            f"{preset:.4f} V")

    def now(self):
        return self.session.value("time[length(time)-1]")

    def until(self, moment):
        if moment > self.now():
            self.session.until(f"time > {moment:.6e}", moment + 1e-9)

    def crossings(self, needed, wait=blocks.EDGE_WAIT):
        """Run on until div has crossed VDD/2 `needed` times since the start (each within `wait`);
        return every crossing time and the rising ones."""
        level = self.vdd / 2
        t, waves = self.waves(["v(div)"])
        self.count = len(measure.crossings(t, waves["v(div)"], level, "both"))
        while self.count < needed:
            high = self.session.value("v(div)[length(v(div))-1]") > level
            limit = self.now() + wait
            if not self.session.until(f"v(div) {'<' if high else '>'} {level:.6f}", limit):
                raise RunFailed(f"{self.name}: no /32 crossing within {wait * 1e9:.0f} ns at {limit:.4e} s"
                                f" ({self.count} so far)")
            self.count += 1
        t, waves = self.waves(["v(div)"])
        return (measure.crossings(t, waves["v(div)"], level, "both"),
                measure.crossings(t, waves["v(div)"], level, "rise"))

    def close_loop(self, edges, rises, late):
        """Close the loop on the predicted /32 edge (closing); returns that edge."""
        target, enable, first = closing(edges, rises, self.now(), late)
        self.session.command(f"alter @vpe[pwl] = [ 0 0 {enable:.6e} 0 {enable + EDGE:.6e} {self.vdd} ]")
        self.session.command(f"alter @vref[pulse] = [ 0 {self.vdd} {first - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
                             f"{T_REF / 2 - EDGE:.6e} {T_REF:g} ]")
        return target

    def waves(self, names=None):
        t, waves, _ = self.session.vectors(names or self.save)
        return t, waves

    def finish(self):
        """Close the session; return its wall seconds."""
        try:
            simulated = f"{self.now() * 1e6:.3f} us simulated"
        except spice.SimulationFailed:
            simulated = "stopped"
        self.session.close()
        seconds = time.monotonic() - self.started
        print(f"# run {self.name}: {simulated} in {seconds:.0f} s")
        return seconds


def closing(edges, rises, now, late):
    """The first /32 rising edge, predicted from the last whole /32 period, that leaves pfd_en half a
    reference period (and 2 ns more) after now to rise before it; pfd_en's edge, and the reference's
    first edge `late` after it. Returns (edge, pfd_en, reference)."""
    if len(edges) < 3 or len(rises) < 1:
        raise RunFailed(f"closing: {len(edges)} crossings and {len(rises)} rising edges of div, three and one needed")
    period = edges[-1] - edges[-3]
    if not period > 0:
        raise RunFailed("closing: the crossings of div do not advance")
    target = rises[-1] + period
    while target - T_REF / 2 < now + 2e-9:
        target += period
    return target, target - T_REF / 2, target + late


def corrects(first_error, late, correction):
    """The run in lock pulls the right way: the reference `late` makes the /32 edge early (negative
    error), which must pull the filter's C1 down, and early the reverse."""
    return np.sign(first_error) == -np.sign(late) and np.sign(correction) == np.sign(first_error) != 0


def frequency_of(edges, name):
    """f from the last whole /32 period of a run's crossings (three crossings)."""
    if len(edges) < 3:
        raise RunFailed(f"{name}: {len(edges)} /32 crossings, three needed")
    return N_DIV / (edges[-1] - edges[-3])


def inlock_run(setup, band, v_start, name):
    """Transistors alone from v_start: pfd_en = 0 until the deck's own frequency is read over div's
    seventh to ninth crossing; then, if that is within PRESET_TOLERANCE of 640 MHz, the loop
    closed in the same run for INLOCK_CYCLES reference cycles: count, sign of the correction, output
    frequency and power. Returns the deck's frequency and the results in lock (None when not closed)."""
    vdd = setup.corner["vdd"]
    c1 = f"v({cells.PLL_C1})"
    metered = {cell: f"i(v.xpll.vm_{name})" for name, cell in metered_parent((ROOT / "spice/pll.spice").read_text())[1]}
    save = ["v(ref_in)", "v(div)", "v(clk_out)", c1, "i(vdd)", *metered.values()]
    run = Run(setup, name, setup.pll_deck("open from the preset, then closed in lock", band=band, hold=0,
                                          vctrl=v_start, metered=True),
              save, kick=setup.ring, step_max=1 / F_TARGET / STEPS_A_CYCLE, preset=v_start)
    try:
        edges, rises = run.crossings(OPEN_CROSSINGS, wait=blocks.START + blocks.EDGE_WAIT)
        f_deck, f_before = frequency_of(edges, name), frequency_of(edges[:-2], name)
        print(f"# run {name}: {f_before / 1e6:.4f} MHz over div's fifth to seventh crossing, {f_deck / 1e6:.4f} MHz"
              " over the seventh to ninth, pfd_en = 0")
        if abs(f_deck / F_TARGET - 1) > PRESET_TOLERANCE:
            return f_deck, None
        # the reference late when the deck runs fast, early when slow: both then ask for one sign
        late = INLOCK_STEP if f_deck > F_TARGET else -INLOCK_STEP
        target = run.close_loop(edges, rises, late)
        run.until(target + (INLOCK_CYCLES + 0.6) * T_REF)
        t, waves = run.waves()
    finally:
        seconds = run.finish()
    ref = rising(t, waves["v(ref_in)"], vdd, target - T_REF / 4)
    div = rising(t, waves["v(div)"], vdd, target - T_REF / 4)
    out = rising(t, waves["v(clk_out)"], vdd, 0.0)
    errors = measure.phase_errors(ref, div)
    if len(errors) < INLOCK_CYCLES or len(div) < INLOCK_CYCLES + 1:
        raise RunFailed(f"{name}: {len(errors)} reference cycles paired with /32 edges, {INLOCK_CYCLES} needed")
    counts = np.diff(np.searchsorted(out, div[: INLOCK_CYCLES + 1]))
    if not np.all(counts == N_DIV):
        raise RunFailed(f"{name}: output cycles in each /32 period are {sorted(set(counts.tolist()))}, not {N_DIV}")
    window = (div[0], div[INLOCK_CYCLES])
    edges = [measure.transition(t, waves["v(div)"], 0.1 * vdd, 0.9 * vdd, edge, *window) for edge in ("rise", "fall")]
    nz = np.interp(window, t, waves[c1])
    correction = nz[1] - nz[0]
    if not corrects(errors[0], late, correction):
        raise RunFailed(f"{name}: first phase error {errors[0] * 1e12:.1f} ps and a correction of {correction * 1e3:+.3f} mV"
                        " on the filter's C1: a /32 edge early must pull vctrl down, late up")
    return f_deck, {"name": name, "f_out": N_DIV * INLOCK_CYCLES / (window[1] - window[0]),
                    "power": vdd * -measure.mean_over(t, waves["i(vdd)"], *window), "correction": correction,
                    "blocks": {block: vdd * measure.mean_over(t, waves[probe], *window) for block, probe in metered.items()},
                    "errors": errors, "seconds": seconds, "edges": edges}


def started_in_lock(setup, band, v640, move):
    """The run in lock from the preset v640, or, if the deck's frequency there is too far from 640 MHz,
    from the preset corrected by move(v640, f_deck). Returns the deck's frequency at v640, the
    corrected preset and the results in lock."""
    f_deck, inlock = inlock_run(setup, band, v640, "inlock")
    vlock = move(v640, f_deck)
    print(f"# band {band}, preset {v640:.4f} V, deck {f_deck / 1e6:.4f} MHz, corrected preset {vlock:.4f} V")
    if inlock is None:
        f_again, inlock = inlock_run(setup, band, vlock, "inlock_corrected")
        if inlock is None:
            raise RunFailed(f"inlock_corrected: {f_again / 1e6:.4f} MHz from the corrected preset, more than "
                            f"{100 * PRESET_TOLERANCE:.2f} % from 640 MHz")
    return f_deck, vlock, inlock


def settled(run, target, name, drift):
    """Run on from the closing at `target` until settled (SETTLE_CYCLES, and the last ten cycles' mean
    within `drift` of the ten before); return the saved waves, the reference and /32 rising edges from
    the closing, and the phase errors."""
    vdd = run.vdd
    cycles = SETTLE_CYCLES[0]
    while True:
        run.until(target + (cycles + 0.6) * T_REF)
        t, waves = run.waves()
        ref = rising(t, waves["v(ref_in)"], vdd, target - T_REF / 4)
        div = rising(t, waves["v(div)"], vdd, target - T_REF / 4)
        errors = measure.phase_errors(ref, div)
        if len(errors) < cycles:
            raise RunFailed(f"{name}: {len(errors)} reference cycles paired with /32 edges, {cycles} needed")
        if abs(drift_of(errors)) <= drift or cycles >= SETTLE_CYCLES[1]:
            return t, waves, ref, div, errors
        cycles += 10


def stepped(setup, name, errors, t, vctrl, ref, what):
    """The step's first error, the phase errors kept beside the run, and the lock plot."""
    if not errors[0] < -0.8 * REF_LATE:  # the reference late is the /32 edge early: e = t_div - t_ref < 0
        raise RunFailed(f"{name}: the first phase error is {errors[0] * 1e9:.3f} ns, not the -5 ns step")
    np.savetxt(setup.folder / f"{name}_phase_errors.txt", errors,
               header=f"{name}: phase error at the PFD inputs (s), one a reference cycle")
    plot(setup.folder, t, vctrl, ref, errors, setup.corner, name, what)


def settle_run(setup, band, vlock, curve, lag, edges):
    """From the 5 ns step until settled on the stand-in with the lock band's curve, with div's
    10-90 % edges of the transistor divider."""
    vctrl = f"v({cells.PLL_VCTRL})"
    text = setup.settle_deck("settle: closed, reference 5 ns late", band=band, vctrl=vlock,
                             curve=curve, lag=lag, edges=edges)
    run = Run(setup, "settle", text, ["v(ref_in)", "v(div)", vctrl], kick=False, step_max=SETTLE_STEP)
    try:
        crossed, rises = run.crossings(5, wait=blocks.START + blocks.EDGE_WAIT)
        target = run.close_loop(crossed, rises, REF_LATE)
        t, waves, ref, div, errors = settled(run, target, "settle", SETTLE_DRIFT)
    finally:
        seconds = run.finish()
    stepped(setup, "settle", errors, t, waves[vctrl], ref, "pump side on transistors, oscillator fitted")
    return errors, N_DIV * LAST / (div[-1] - div[-1 - LAST]), seconds


def whole_run(setup, band, v640, move, opened=None):
    """The settling run on the whole transistor deck, each block's supply metered: pfd_en = 0 from the
    preset until the deck's own frequency is read over div's seventh to ninth crossing, started once
    more from the preset corrected by move(v640, f_deck) if that is more than PRESET_TOLERANCE from
    640 MHz; then the loop closed with the reference 5 ns late and run until settled. Power is the
    mean over the last LAST reference cycles, and div's 10-90 % edges are read in the open part, where
    opened(f_deck, edges) is called."""
    vdd = setup.corner["vdd"]
    vctrl = f"v({cells.PLL_VCTRL})"
    metered = {cell: f"i(v.xpll.vm_{name})" for name, cell in metered_parent((ROOT / "spice/pll.spice").read_text())[1]}
    save = ["v(ref_in)", "v(div)", vctrl, "i(vdd)", *metered.values()]
    v_start, f_deck = v640, None
    for name in ("whole", "whole_corrected"):
        text = setup.pll_deck("whole: open from the preset, then closed with the reference 5 ns late", band=band,
                              hold=0, vctrl=v_start, metered=True)
        run = Run(setup, name, text, save, kick=setup.ring, step_max=1 / F_TARGET / STEPS_A_CYCLE, preset=v_start)
        try:
            crossed, rises = run.crossings(OPEN_CROSSINGS, wait=blocks.START + blocks.EDGE_WAIT)
            f_open = frequency_of(crossed, name)
            print(f"# run {name}: {f_open / 1e6:.4f} MHz over div's seventh to ninth crossing from {v_start:.4f} V, pfd_en = 0")
            f_deck = f_deck or f_open
            if abs(f_open / F_TARGET - 1) > PRESET_TOLERANCE:
                if name == "whole_corrected":
                    raise RunFailed(f"{name}: {f_open / 1e6:.4f} MHz from the corrected preset, more than "
                                    f"{100 * PRESET_TOLERANCE:.2f} % from 640 MHz")
                v_start = move(v640, f_open)
                continue
            t, waves = run.waves(["v(div)"])
            window = (crossed[1], crossed[-1])
            edges = [measure.transition(t, waves["v(div)"], 0.1 * vdd, 0.9 * vdd, edge, *window) for edge in ("rise", "fall")]
            if opened:
                opened(f_deck, edges)
            target = run.close_loop(crossed, rises, REF_LATE)
            t, waves, ref, div, errors = settled(run, target, name, WHOLE_DRIFT)
            break
        finally:
            seconds = run.finish()
    stepped(setup, name, errors, t, waves[vctrl], ref, setup.source)
    window = (div[-1 - LAST], div[-1])
    return {"name": name, "v_start": v_start, "f_open": f_open, "f_deck": f_deck, "edges": edges, "errors": errors,
            "f_out": N_DIV * LAST / (window[1] - window[0]), "seconds": seconds,
            "power": vdd * -measure.mean_over(t, waves["i(vdd)"], *window),
            "blocks": {block: vdd * measure.mean_over(t, waves[probe], *window) for block, probe in metered.items()}}


@dataclass
class Start:
    """Where an acquisition run starts: vctrl on both capacitors, and the lock band's curve moved by
    offset beyond the deck's own frequency."""
    name: str
    vctrl: float
    offset: float
    what: str


def acquisition_starts(measured, shift, every_start):
    """vlo's and vhi's trip points in the lock band; with every_start also the search's worst landings
    (Vmid, the band half a step off) and 640 MHz less and more FREQUENCY_STARTS."""
    vdd = measured.corner.vdd
    curve = measured.oscillator.shifted(shift)
    starts = []
    for name, v, flag in zip(("low", "high"), measured.thresholds, ("vlo", "vhi")):
        if not curve.low <= v <= curve.high:
            raise RunFailed(f"{flag}'s trip point {v:.3f} V lies outside the lock band's measured {curve.low:.3f} to "
                            f"{curve.high:.3f} V: measure the curve further out")
        starts.append(Start(name, v, 0.0, f"{flag}'s trip point {v:.3f} V ({v / vdd:.4f} VDD), {float(curve(v)) / 1e6:.1f} MHz"))
    if every_start:
        vmid = measured.bands.vmid
        for name, offset, _ in figures.landings(measured):
            f_start = float(curve(vmid)) + offset
            starts.append(Start(f"landing_{name}", vmid, offset, f"Vmid {vmid:.3f} V in the band half a step off, {f_start / 1e6:.1f} MHz"))
        for name, sign in (("minus5", -1), ("plus5", 1)):
            v = curve.solve(F_TARGET * (1 + sign * FREQUENCY_STARTS))
            starts.append(Start(name, v, 0.0, f"{v:.3f} V, {F_TARGET * (1 + sign * FREQUENCY_STARTS) / 1e6:.1f} MHz"))
    return starts


def acquire_run(setup, band, start, curve, lag, edges):
    """The settling deck from start.vctrl on both capacitors, the loop closed with the reference edge
    on the predicted /32 edge, on until the phase error has stayed within LOCK_TOLERANCE for
    LOCK_HELD reference cycles or LOCK_CYCLES have passed. The stand-in's control input must stay
    inside the curve's measured range."""
    vdd = setup.corner["vdd"]
    name = f"acquire_{start.name}"
    vctrl, control, frequency = f"v({cells.PLL_VCTRL})", f"v({OSC_CONTROL})", f"v({OSC_FREQUENCY})"
    text = setup.settle_deck(f"{name}: closed from {start.what}, reference edge on the /32 edge", band=band,
                             vctrl=start.vctrl, curve=curve, lag=lag, edges=edges)
    run = Run(setup, name, text, ["v(ref_in)", "v(div)", vctrl, control, frequency], kick=False,
              step_max=SETTLE_STEP, preset=start.vctrl)
    try:
        crossed, rises = run.crossings(5, wait=blocks.START + blocks.EDGE_WAIT)
        target = run.close_loop(crossed, rises, 0.0)
        cycles = ACQUIRE_FIRST
        while True:
            run.until(target + (cycles - 0.4) * T_REF)
            t, waves = run.waves()
            ref = rising(t, waves["v(ref_in)"], vdd, target - T_REF / 4)[:cycles]
            div = rising(t, waves["v(div)"], vdd, target - T_REF / 4)
            acquired = measure.acquisition_time(ref, div, figures.LOCK_TOLERANCE, figures.LOCK_HELD)
            if acquired is not None or cycles >= figures.LOCK_CYCLES:
                break
            cycles = min(cycles + ACQUIRE_MORE, figures.LOCK_CYCLES)
    finally:
        seconds = run.finish()
    if len(ref) < cycles:
        raise RunFailed(f"{name}: {len(ref)} reference edges after the closing, {cycles} run")
    errors = measure.phase_errors(ref, div)
    if not abs(div[0] - ref[0]) <= ACQUIRE_ALIGNED:
        raise RunFailed(f"{name}: the first /32 edge is {(div[0] - ref[0]) * 1e9:.3f} ns from the first reference edge, "
                        "not on it")
    span = (float(np.min(waves[control])), float(np.max(waves[control])))
    if span[0] < curve.low or span[1] > curve.high:
        raise RunFailed(f"{name}: the stand-in's control input spans {span[0]:.3f} to {span[1]:.3f} V, beyond the "
                        f"lock band's measured {curve.low:.3f} to {curve.high:.3f} V: measure the curve further out")
    counted = div[div < ref[-1] + T_REF / 2]
    np.savetxt(setup.folder / f"{name}_phase_errors.txt", errors,
               header=f"{name}: phase error at the PFD inputs (s) of the paired reference cycles")
    after = t >= target - T_REF
    return {"start": start, "name": name, "time": acquired, "cycles": cycles, "seconds": seconds, "span": span,
            "closing": float(np.interp(target, t, waves[vctrl])),
            "vctrl": (float(np.min(waves[vctrl][after])), float(np.max(waves[vctrl][after]))),
            "first": div[0] - ref[0], "slips": len(counted) - len(ref), "ref": ref - target, "errors": errors,
            "unwrapped": div[:len(ref)] - ref[:len(div)], "t": t[after] - target,
            "f": N_DIV * waves[frequency][after]}


def acquisitions(setup, measured, band, starts, shift, edges, workers):
    """An acquisition run from each start on the settling deck, `workers` ngspice runs at a time, and
    the model from the same start beside each."""
    lag = figures.control_tau(measured)
    curves = {start.name: measured.oscillator.shifted(shift + start.offset) for start in starts}
    with ThreadPoolExecutor(workers) as pool:
        running = [pool.submit(acquire_run, setup, band, start, curves[start.name], lag, edges) for start in starts]
        models = [figures.acquisition(measured, curves[start.name], start.vctrl) for start in starts]
        results = [job.result() for job in running]
    for result, (acquired, _, _, span) in zip(results, models):
        result["model"], result["model_span"] = acquired, span
    return results


def microseconds(seconds):
    return "not_reached" if seconds is None else f"{seconds * 1e6:.4f}"


def report_acquisitions(results, every_start):
    """acquire_<start>_us beside the model's time from the same start and their difference; without
    every_start, acquire_us and acquire_model_us, the longer of the two trip points'."""
    held = f"to within {figures.LOCK_TOLERANCE * 1e12:.0f} ps held {figures.LOCK_HELD} reference cycles"
    budget = f"not {held} in {figures.LOCK_CYCLES} reference cycles"
    for result in results:
        name, start, own, model = result["start"].name, result["start"], result["time"], result["model"]
        low, high = result["span"]
        print(f"acquire_{name}_us = {microseconds(own)}  $ run {result['name']}: from {start.what} ({result['closing']:.4f} V "
              f"at the closing), first /32 edge "
              f"{result['first'] * 1e12:+.1f} ps from the first reference edge; {held if own is not None else budget}; "
              f"{len(result['ref']) + result['slips']} /32 edges against {len(result['ref'])} reference edges; vctrl {result['vctrl'][0]:.3f} "
              f"to {result['vctrl'][1]:.3f} V, the stand-in's control input {low:.3f} to {high:.3f} V")
        print(f"acquire_model_{name}_us = {microseconds(model)}  $ model from the same vctrl, band and aligned edge; "
              + (held if model is not None else budget)
              + f"; vctrl {result['model_span'][0]:.3f} to {result['model_span'][1]:.3f} V")
        difference = "not_reached" if own is None or model is None or model == 0 else f"{round(100 * (own / model - 1), 2) + 0.0:.2f}"
        print(f"acquire_{name}_vs_model_pct = {difference}  $ 100 (run / model - 1); within 20 % is the aim once the detector is tri-state")
    if every_start:
        print_acquisition_table(results)
        return
    own = [result["time"] for result in results]
    model = [result["model"] for result in results]
    print(f"acquire_us = {microseconds(None if None in own else max(own))}  $ runs "
          + " and ".join(result["name"] for result in results)
          + ": settling run (detector, pump and filter on transistors, oscillator path a stand-in fitted at the corner)"
          " from vlo's and vhi's trip points, the longer")
    print(f"acquire_model_us = {microseconds(None if None in model else max(model))}  $ model from the same starts, the longer")


def print_acquisition_table(results):
    print("# | start | vctrl (V) | f at the start (MHz) | run (us) | model (us) | run / model | /32 edges less reference edges | ngspice (s) |")
    print("# |---|---|---|---|---|---|---|---|---|")
    for result in results:
        own, model = result["time"], result["model"]
        ratio = "—" if own is None or not model else f"{own / model:.2f}"
        print(f"# | {result['start'].name} | {result['start'].vctrl:.3f} | {result['f'][0] / 1e6:.1f} | "
              f"{'not reached' if own is None else f'{own * 1e6:.2f}'} | {'not reached' if model is None else f'{model * 1e6:.2f}'} | "
              f"{ratio} | {result['slips']:+d} | {result['seconds']:.0f} |")


def drift_of(errors):
    """The mean of the last ten phase errors less the mean of the ten before."""
    return float(np.mean(errors[-LAST // 2:]) - np.mean(errors[-LAST:-LAST // 2]))


def rising(t, wave, vdd, start):
    edges = measure.crossings(t, wave, vdd / 2, "rise")
    return edges[edges >= start]


def run(setup, measured, whole=False, every_start=False, acquire=True):
    """The loop bench on the model's band and preset. whole: the settling run on the whole transistor
    deck, with the acquisitions from its open part's frequency and edges; else the run started in lock on
    transistors, then the settling run and the acquisitions on the stand-in. The acquisitions start
    from vmon's trip points; every_start (make acquire) acquires from the further starts too, without
    the step."""
    started = time.monotonic()
    band, curve, v640 = measured.bands.chosen, measured.oscillator, measured.v_lock
    # the deck runs at f_deck from v640: the lock band's curve moved by the difference
    move = lambda v, f: curve.shifted(f - float(curve(v))).solve(F_TARGET)  # noqa: E731

    def acquired(f_deck, edges):
        shift = f_deck - float(curve(v640))
        starts = acquisition_starts(measured, shift, every_start)
        return acquisitions(setup, measured, band, starts, shift, edges, 3 if every_start else 1)

    if whole:
        # the acquisitions one at a time beside the whole run, where make test leaves the bench a second
        # core (LOOP_ACQUIRE_BESIDE names the corners), else after it; the same runs either way
        with ThreadPoolExecutor(1) as pool:
            acquiring = []
            early = acquire and setup.corner["name"] in os.environ.get("LOOP_ACQUIRE_BESIDE", "").split(",")
            settling = whole_run(setup, band, v640, move,
                                 opened=lambda f, edges: acquiring.append(pool.submit(acquired, f, edges)) if early else None)
            results = acquiring[0].result() if early else None
        if acquire and not early:
            results = acquired(settling["f_deck"], settling["edges"])
        report_whole(band, settling, started)
        name, v_open, v_start, f_open = settling["name"], settling["v_start"], settling["v_start"], settling["f_open"]
        errors = settling["errors"]
    else:
        f_deck, vlock, inlock = started_in_lock(setup, band, v640, move)
        if not every_start:
            errors, f_out, seconds = settle_run(setup, band, vlock, curve.shifted(f_deck - float(curve(v640))),
                                                figures.control_tau(measured), inlock["edges"])
            report(band, vlock, f_deck, inlock, errors, f_out, seconds, started)
            name, v_open, v_start, f_open = "settle", v640, vlock, f_deck
        results = acquired(f_deck, inlock["edges"]) if acquire else None
    if not every_start:
        error = figures.model_error(measured, band, v_open, f_open, v_start, errors)
        print(f"model_error_pct = {error:.3f}  $ model against run {name}: first {figures.AGREEMENT_CYCLES} reference "
              "cycles after the 5 ns step, from the same preset and the open part's frequency")
    if results is not None:
        report_acquisitions(results, every_start)
        plot_acquisitions(setup.folder, results, setup.corner, "acquire" if every_start else "loop")


def inlock_only(setup, measured):
    """The run started in lock on the model's band and preset, with its count and correction."""
    band, curve, v640 = measured.bands.chosen, measured.oscillator, measured.v_lock
    f_deck, vlock, inlock = started_in_lock(setup, band, v640,
                                            lambda v, f: curve.shifted(f - float(curve(v))).solve(F_TARGET))
    closed = inlock["name"]
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"fdeck_mhz = {f_deck / 1e6:.4f}  $ run inlock: transistors from the preset, pfd_en = 0")
    print(f"inlock_fout_mhz = {inlock['f_out'] / 1e6:.4f}  $ run {closed}: {INLOCK_CYCLES} reference cycles in lock, "
          f"{N_DIV} output cycles in each /32 period")
    print(f"inlock_correction_mv = {inlock['correction'] * 1e3:.4f}  $ run {closed}: change of the filter's C1 voltage, "
          f"first phase error {inlock['errors'][0] * 1e12:.1f} ps")
    print(f"power_mw = {inlock['power'] * 1e3:.4f}  $ run {closed}")
    print(f"inlock_run_s = {inlock['seconds']:.1f}")


def report(band, vlock, f_deck, inlock, errors, f_out, seconds, started):
    print(f"# whole bench {time.monotonic() - started:.0f} s")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    closed = inlock["name"]
    print(f"fdeck_mhz = {f_deck / 1e6:.4f}  $ run inlock: transistors from the preset, pfd_en = 0, div's seventh to ninth crossing")
    print(f"inlock_fout_mhz = {inlock['f_out'] / 1e6:.4f}  $ run {closed}: transistors, {INLOCK_CYCLES} reference cycles in lock")
    print_power(inlock, f"run {closed}")
    print(f"inlock_correction_mv = {inlock['correction'] * 1e3:.4f}  $ run {closed}: change of the filter's C1 voltage, "
          f"first phase error {inlock['errors'][0] * 1e12:.1f} ps")
    print(f"div_rise_ps = {inlock['edges'][0] * 1e12:.2f}  $ run {closed}: div's 10-90 % rise at the detector, "
          f"{inlock['edges'][1] * 1e12:.2f} ps fall; the settling run's stand-in takes both")
    print_settled("settle", errors, f_out, seconds)


def report_whole(band, settling, started):
    name = settling["name"]
    print(f"# whole bench {time.monotonic() - started:.0f} s")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {settling['v_start']:.4f}")
    print(f"fdeck_mhz = {settling['f_open'] / 1e6:.4f}  $ run {name}: whole transistor deck from the preset, pfd_en = 0, "
          "div's seventh to ninth crossing")
    print_power(settling, f"run {name}, last {LAST} reference cycles")
    print(f"div_rise_ps = {settling['edges'][0] * 1e12:.2f}  $ run {name}: div's 10-90 % rise at the detector with "
          f"pfd_en = 0, {settling['edges'][1] * 1e12:.2f} ps fall; the acquisitions' stand-in takes both")
    print_settled(name, settling["errors"], settling["f_out"], settling["seconds"])


def print_power(result, where):
    print(f"power_mw = {result['power'] * 1e3:.4f}  $ {where}")
    for block, power in result["blocks"].items():
        print(f"power_{block}_mw = {power * 1e3:.4f}  $ {where}: the block's own supply current")


def print_settled(name, errors, f_out, seconds):
    print(f"fout_mhz = {f_out / 1e6:.4f}  $ run {name}: last {LAST} reference cycles")
    print(f"lock_err_ps = {measure.lock_error(errors, LAST) * 1e12:.3f}  $ run {name}: last {LAST} reference cycles")
    print(f"spe_ps = {measure.static_phase_error(errors, LAST) * 1e12:.3f}  $ run {name}: mean of the last {LAST}")
    print(f"settle_cycles = {len(errors)}  $ run {name}: reference cycles after the step")
    print(f"settle_drift_ps = {drift_of(errors) * 1e12:.3f}  $ run {name}: mean of the last 10 less the mean of the 10 before")
    print(f"{name.split('_')[0]}_run_s = {seconds:.1f}")


def search(setup):
    """The logic's band search on the deck with hold = 1, for standalone runs without the model: each
    band from its own start, its frequency over div's third to fifth crossing."""
    counts = []
    for band in range(8):
        run = Run(setup, f"band{band}_hold", setup.pll_deck(f"band {band} at Vmid", band=band, hold=1), ["v(div)"],
                  kick=setup.ring, step_max=1 / F_TARGET / STEPS_A_CYCLE)
        try:
            edges, _ = run.crossings(5, wait=blocks.START + blocks.EDGE_WAIT)
        finally:
            run.finish()
        f = frequency_of(edges, f"band {band}")
        counts.append(blocks.count(f))
        print(f"# band {band} at Vmid: {f / 1e6:.2f} MHz, count {counts[-1]:.2f}")
        chosen = pick_band(counts)
        if chosen is not None:
            return chosen, counts


def preset(setup, band, counts):
    """f(vctrl) in the chosen band through its frequency at Vmid and at two more voltages, and vctrl for 640 MHz."""
    vmid = VMID_RATIO * setup.corner["vdd"]
    points = [(vmid, counts[band] / (256 * T_REF) * N_DIV)]
    for v in (vmid - SEARCH_SPAN, vmid + SEARCH_SPAN):
        run = Run(setup, f"band{band}_v{v:.3f}", setup.pll_deck(f"band {band} at {v:.3f} V", band=band, hold=0, vctrl=v),
                  ["v(div)"], kick=setup.ring, step_max=1 / F_TARGET / STEPS_A_CYCLE)
        try:
            edges, _ = run.crossings(5, wait=blocks.START + blocks.EDGE_WAIT)
        finally:
            run.finish()
        points.append((v, frequency_of(edges, f"band {band} at {v:.3f} V")))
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


def run_standalone(setup):
    """The loop on stand-ins: its own search and preset, then the whole run from the 5 ns step."""
    started = time.monotonic()
    band, counts = search(setup)
    fit, v640 = preset(setup, band, counts)
    settling = whole_run(setup, band, v640, lambda v, f: solve(fit, np.polyval(fit, v) - (f - F_TARGET), v))
    report_whole(band, settling, started)


def timing(setup):
    """Wall time of 0.5 us of the whole deck, loop closed at Vmid in band 3."""
    vmid = VMID_RATIO * setup.corner["vdd"]
    run = Run(setup, "timing", setup.pll_deck("0.5 us of the whole deck", band=3, hold=0, vctrl=vmid), ["v(div)"],
              kick=setup.ring, step_max=1 / F_TARGET / STEPS_A_CYCLE)
    try:
        run.session.command(f"alter @vpe[pwl] = [ 0 0 10n 0 {10e-9 + EDGE:.6e} {setup.corner['vdd']} ]")
        run.session.command(f"alter @vref[pulse] = [ 0 {setup.corner['vdd']} 30n {EDGE:g} {EDGE:g} "
                            f"{T_REF / 2 - EDGE:.6e} {T_REF:g} ]")
        run.until(0.5e-6)
    finally:
        seconds = run.finish()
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


def plot_acquisitions(folder, results, c, bench):
    """Frequency and phase error against time from the closing, every acquisition run overlaid."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for result in results:
        label = f"{result['start'].name}: " + ("not reached" if result["time"] is None else f"{result['time'] * 1e6:.2f} us")
        line, = top.plot(result["t"] * 1e6, result["f"] / 1e6, lw=0.7, label=label)
        unwrapped = result["unwrapped"]
        bottom.plot(result["ref"][:len(unwrapped)] * 1e6, unwrapped * 1e9, lw=0.6, color=line.get_color())
    top.set_ylabel("f_out (MHz)")
    top.legend(fontsize=6, ncol=2)
    # the k-th /32 edge against the k-th reference edge: a tri-state detector's error, unwrapped
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time from the closing (us)")
    top.set_title(f"{bench} bench at {c['name']}: acquisition, detector, pump and filter on transistors,\n"
                  "oscillator path a stand-in fitted at the corner", fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / "acquire.png", dpi=80)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--model", action="store_true", help="the model bench: block measurements and the model only")
    parser.add_argument("--standalone", metavar="FOLDER", help="run outside signoff, at tt, in this folder")
    parser.add_argument("--whole", action="store_true",
                        help="settle on the whole transistor deck, without the acquisitions (make loop-whole)")
    parser.add_argument("--whole-at", default="", metavar="CORNERS",
                        help="comma-separated corners whose settling run is on the whole transistor deck")
    parser.add_argument("--timing", action="store_true", help="only time 0.5 us of the whole deck (DR9)")
    parser.add_argument("--inlock", action="store_true",
                        help="the model bench, then only the run started in lock on transistors (make corners20)")
    parser.add_argument("--acquire", action="store_true",
                        help="acquisition from every start on the settling deck, without the 5 ns step (make acquire)")
    parser.add_argument("--behavioural", default="", help="comma-separated stand-ins from benches/behavioural")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    if behavioural and not args.standalone:
        parser.error("stand-ins are for standalone runs only")
    if behavioural and args.model:
        parser.error("the model measures the transistor blocks, never stand-ins")
    if args.inlock and (args.whole or args.model or args.acquire or args.standalone):
        parser.error("the run in lock follows the model bench under signoff, alone")
    if args.acquire and (args.whole or args.model or args.standalone):
        parser.error("acquisition runs on the settling deck of the loop bench under signoff")
    whole_at = [name for name in args.whole_at.split(",") if name]
    if whole_at and (args.whole or args.model or args.inlock or args.acquire or args.standalone):
        parser.error("--whole-at chooses the settling run of the loop bench under signoff")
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
    setup = Setup(files, corner(), folder, "vco" not in behavioural,
                  "stand-ins: " + ",".join(behavioural) if behavioural else "schematic")
    try:
        if args.timing:
            timing(setup)
        elif behavioural:
            run_standalone(setup)
        elif args.model:
            model_bench(files, setup.corner, folder)
        elif args.inlock:
            inlock_only(setup, model_bench(files, setup.corner, folder))
        else:
            run(setup, loop_measurements(files, setup.corner, folder), whole=args.whole or setup.corner["name"] in whole_at,
                every_start=args.acquire, acquire=not args.whole)
    except (RunFailed, spice.SimulationFailed, ValueError) as error:
        print(f"{'model' if args.model else 'loop'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
