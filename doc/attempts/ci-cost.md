# CI's CPU time

The bound is 120 CPU-minutes and 25 minutes of wall time for a fresh-clone `bash .ci/run` (user and
system time of .ci/run and its children) on the 8-core machine, and 75 minutes under two CPUs
(`taskset -c 0,1 bash .ci/run`), so that a host 1.6 times slower per core finishes within CI's 120
minutes on two cores. Sections 1 to 7 were made against the earlier bound of 150 CPU-minutes and 30
minutes.

| attempt | change | wall | CPU | run |
|---|---|---|---|---|
| 1 | the shaper's mismatch samples in two runs of 23 ns where they took three (581 to 337 CPU seconds at tt, 30 samples); the configurations signed off side by side | 2033 s | 175.7 min | fresh clone of commit 0dbf662, 2026-12-21 |
| 2 | the model-moving fault aimed at the jitter row, judged at tt alone, where the filter-resistor fault reran the model bench at three corners (faults check 709 to 245 s) | 1588 s | 166.2 min | fresh clone of commit 687fc38, 2026-12-21 |
| | the same code with the logic's register addresses in one package | 1557 s | 162.8 min | fresh clone of commit 31d8e20, 2026-12-21 |
| 3 | the shaper's time step at 40 ps where it is 20 ps (scratch runs at tt, ss and ff, one sample): 5 to 15 % less CPU and a duty 0.04 to 0.12 % apart | not taken | | scratch runs, 2026-12-21 |
| 4 | the vco bench's band runs without the pump (a command, benches/vco.py: the pump's window deck, then the bands deck, the ring's reference into a diode like the pump's reference unit), its sixteen band-end points only, each started by a kick instead of a second operating point; the loop bench's block measurements limited to filter, pump, bands, the detector in lock and the control path's pole; the shaper's first run 16 ns | 1416 s | 127.6 min | fresh clone of commit 5be898d, 2026-12-21 |
| 6 | the oscillator band runs of the model and loop benches wait 50 ns after each change, six time constants of the control path's pole at ss, where they waited 100 ns | 919 s | 80.8 min | fresh clone of commit 98d959a, 2026-12-21, on the machine named in section 6 |

Where the time goes: in the second run the loop bench's runs in lock took 385, 322 and 559 s and
its settling runs 169, 195 and 137 s of wall time (tt, ss, ff), and before them each corner repeats
the model bench's block measurements (about 215 to 260 CPU seconds a corner in single runs). Single
runs of the other benches (doc/timing.md): vco 363 CPU seconds at tt, shaper 337 to 388 and pfdcp
about 215 a corner for 30 samples, model 214 to 258 a corner, 617 for the crossings configuration.
Measured CI CPU time is about a third above the sum of single-run figures, since every core is busy.

The fourth attempt meets both bounds. Single runs side by side at tt: the vco bench took 186 CPU
seconds where the one deck with the pump took 580; a band run without the pump took about half the
time of one with it (10.6 and 18.1 s for the same point), the frequencies within 0.03 %. Without the
pump's second reference copy on the ring's reference node, band 7 at 1.2 V reads 1.7 % lower at ff
(1364.5 MHz where it read 1388.3); the model bench's oscillator deck, which has the same diode, put
ff's lock point within 0.005 % of the whole pll deck's own frequency (loop bench, run inlock).

## 5. After the flow and the last resizes

The CI run of commit b4f9124 took 1693 s and 153.7 CPU-minutes (user 151 min 52 s, system 1 min
49 s), with nothing else on the machine: the wall time is met and the CPU time is 3.7 minutes over.
Since the run of 4c4b6e4 (116.7 CPU-minutes) the flow came in at about 15 CPU-minutes (its global
route runs the stock pin access, about 4 CPU-minutes that the detailed router repeats), and the
control path at seven times its current and the larger shaper came in with no change of run
length. The fault that names row jitter runs one model bench where row crossover ran three. Not
run yet: the split of those 37 CPU-minutes by bench, which the next attempt needs before it picks
what to shorten (the loop bench's band session at ff read 549 s in the run of 696f106, about twice
the figure of earlier runs).

## 6. The band runs' wait, on a named machine

The model and loop benches read every band through one oscillator transient that waits after each
change of band or vctrl for ntail to settle. The wait was 100 ns, six time constants of the control
path's pole at ss when that pole sat near 10 MHz. With the control path at seven times its current
the pole is 20.0 MHz at ss, 25.3 at tt and 32.6 at ff (model bench, run ringnoise), so 50 ns is
six time constants. Model bench runs at both waits on the same blocks (schematic with the pump as
extracted) agreed within 0.025 % on
every band frequency and within 0.9 % on every printed figure (doc/timing.md), and the band session
of each run fell by about 55 CPU seconds: 7 sessions in CI (model and loop at three corners, and
the fault vco_vi_reference_narrow's model run at tt).

The fresh-clone CI run of commit 98d959a took 919 s and 80.8 CPU-minutes (user 79 min 24 s,
system 1 min 24 s), SIGNOFF PASS on pll, cp and crossings with the release bars, on an 8-core KVM
guest whose processor reports itself as AMD EPYC (family 25, model 1), with nothing else running.
Both bounds are met. The wait accounts for about 6.5 of the 73 CPU-minutes between this run and
the one of b4f9124; the rest is the machine (doc/timing.md).

## 7. The drawn oscillator's cost

With both drawn leaves extracted in every configuration, the CI runs of cb95fab and 9b238a3 took
151.2 and 169.1 CPU-minutes (doc/timing.md). Single benches at one corner, run side by side with at
most eight at once on the same quiet machine (`signoff sim`, GNU time, user and system, commit
c80777e): the loop bench 500 CPU seconds at tt, the hold bench 391 at ss -40 C 1.71 V (four
corners in CI), the vco bench 169 at tt, the model bench 140 at tt, the startup bench 117 at ss
-40 C 1.71 V, the ring bench 28 at tt, and the pfdcp bench 343 at tt with its 30 mismatch samples
(11 s a sample).

Two cuts, neither touching a row's bar:
- **The pfdcp bench's samples.** Every sample ran the whole deck: the window ramps, the net charge,
  the two rise runs, the two hold runs and the two idle runs. Row spe_mismatch is the one row over
  samples, and it reads the offset, which needs the window ramps and the net charge alone. A
  sample (the kit's MC_MM_SWITCH = 1) now stops there; the nominal run reads every figure. At tt
  the bench took 70.6 CPU seconds where it took 343, with the same offset over the 30 samples
  (-8.43 to 4.70 ps, sigma 3.22 ps; `signoff sim` at commit 30eaa56 against c80777e, detector and
  filter schematic, pump and vco_vi extracted).
- **The hold bench's grid.** The band's curve at this end was read 0.05 V apart, 24 points at ff
  -40 C. Read 0.1 V apart, from every other point of the CI run of 9b238a3 at each of the four
  corners (hold bench, pump and ring extracted) (both choices of the points), the lock points moved by 4.3 mV at most (ss -40 C, the
  slow landing at 1.29 V, beyond vhi) and by 0.3 mV at most elsewhere; the margins by 4.3, 0.1,
  0.3 and 0.1 mV. The bench reads 0.1 V apart now.

The fresh-clone CI run of 77c2d1a, with both cuts, took 1169 s and 107.7 CPU-minutes on the same
machine with nothing else running (doc/timing.md): within both bounds, with the verdicts of the
two runs before it.

## 8. Two cores, and the whole loop at tt and ss

The settling rows now read the whole transistor deck at tt and ss (doc/loop_whole.md), which adds
about 30 CPU-minutes against the run in lock and the stand-in's settling run it replaces there. The
configurations ran side by side, so on two CPUs five benches shared two cores and the hold bench
passed its 30 minutes. make test now schedules them by cores (the Makefile's signoff target): from
six cores up, pll on all but three cores beside the other configurations one after another on two,
and the last core for the loop bench at ss, whose acquisitions then run beside its whole run; below
six cores, each configuration in turn with every core.

Every cut below was measured old against new, side by side on the same machine (user and system
CPU seconds, GNU time), the old code a clone of commit 0bf76a5. No row's limit or corners moved.

| cut | CPU before → after | figures | runs |
|---|---|---|---|
| the logic testbench's plant: corner and band constants kept across restarts, the divider's edge handled in the step, one waiting block in place of two forked threads a step, no plant update at a reference edge while the detector is off | 124.0 → 60.5 and 137.9 → 71.3 s; three runs a CI (the bench and its two faults) | every case line, failures = 0, misses = 2 and cases = 35 equal; both faults fail with the same counts (1 and 7) | bench logic, two pairs run side by side |
| the hold bench reads only the grid points its lock points use (benches/hold.py, walk), from the end nearer the targets, and the rest of the grid once a point has no reading | 318.4 → 242.5 (ss_cold), 290.7 → 223.9 (ss_hot), 357.5 → 295.6 s (ff_cold) | equal at ss_cold and ff_cold; at ss_hot the lock points −0.07 and +0.05 mV, hold_margin −61.890 → −61.844 mV | bench hold, signoff/temperature.toml |
| the startup bench's cases first run to 30 ns (the en case to 100 ns), and on to 70 and 250 ns only when no start shows by then | 128.5 → 64.9 s at ss_cold | en_start_ns 53.72 and start_worst_ns 3.44, every case note equal | bench startup, signoff/crossings.toml |
| the detailed router reuses global routing's pin access (flow/config.mk, -no_pin_access) | 335 → 248 s (quiet), 427 → 308 s (loaded) | every flow figure equal, final DEF, corners report and SDC equal | bench flow |
| the pump-reference fault in signoff/crossings.toml, caught by crossover_passives at two corners, where it reran the model bench at three | three model runs → two | crossover 1.65 to 1.94 MHz at ss_hot_lowrc with the fault | model bench at ss_hot_lowrc on the patched copy |
| the whole deck counts as settled at a move of 1 ps of the ten-cycle mean (doc/failures.md) | ss: 201 cycles in 1834 s → 131 cycles in 1015 s | spe 3.34 → 3.47 ps, lock_err 5.54 → 5.17 ps | bench loop at ss with the whole run, the working tree before and after the change |

Not taken:
- **The vco bench's /32 period from the fourth crossing of div**, where it is read from the fifth:
  35 to 56 CPU seconds a corner, but at ss band 7 at 0.5 V reads 585.50 MHz there against 583.90
  to 583.95 over the next five periods (0.27 % high), so the fifth crossing is what the slowest
  corner needs.
- **The band session's reads on the divider's /8 stage** after the first, four periods where it
  waits for a whole /32 period: 9 to 10 % of the session, band frequencies within 0.056 %. At ff
  the curve read 0.02 % low (the reads come sooner after the 50 ns wait), the run in lock's preset
  moved by 0.2 mV, and its corrected preset then read 640.1745 MHz, more than the 0.02 % tolerance,
  so the loop bench failed at ff (CI run of 17a18c7). Taken out again.
- **The shaper's window from 4 ns**, where it is 6 ns: 10 % less simulated time, 5 to 14 % less CPU
  at tt and none at ss; the duty's 3 sigma limits moved by up to 0.03 %, and at ss the ring runs
  steadily only from about 3.5 ns.
- **The whole deck at 40 trap steps a cycle**, where it is 50: 883 s for the settling run at tt
  against 1098 s, but lock_err 8.80 ps against 4.59, spe 1.64 against 2.10 ps and model_error 2.05
  against 1.56 %; the deck's open frequency read 639.29 MHz against 640.05 (numerical dispersion),
  so the run needed the corrected preset. At 32 steps the corrected preset read 640.19 MHz, over
  the tolerance. Runs: bench loop_whole at tt on copies of the working tree with the step changed.
- **NUM_CORES = 1 for the flow**: 6 % less CPU, about the run-to-run spread, and 30 % more wall time.

Fresh-clone runs of `bash .ci/run` on the machine of section 6 (8-core KVM guest, AMD EPYC family
25, 23 GiB), GNU time, nothing else running:

| run | wall | CPU | verdicts |
|---|---|---|---|
| commit 17a18c7, 8 cores (pll on six beside the rest on two) | 1380 s | 128.4 min | SIGNOFF FAIL on pll: the loop bench at ff (doc/failures.md) |
| commit 405de15, 8 cores (pll on five) | 1388 s | 136.9 min | SIGNOFF PASS on pll, cp, crossings and vco with the release bars, OPEN on temperature |
| commit 405de15, `taskset -c 0,1` | 4609 s | 146.6 min | the same verdicts and the same figures |

**Neither CPU bound is met.** The 25 minutes on 8 cores are met (23.1 minutes). The 120
CPU-minutes on 8 cores are missed by 16.9, and the 75 minutes under two CPUs by 1.8. On two cores
every configuration runs in turn with both cores, so the wall time is about half the CPU time, and
the CPU time is no lower than on eight cores.

Where the 8-core run's time goes (ngspice wall seconds as the command benches print them): the
loop bench 1244 s at tt, 1399 s at ss and 582 s at ff, 53.8 minutes in all, of which the two whole
settling runs take 33.9, the six acquisitions 9.7 and the block measurements 5.5; the model bench
1026 s over its seven runs in pll and crossings, and about 300 s more in the pump-reference fault;
the hold bench 931 s over its four corners. The rest, about 45 minutes, is the vco, shaper, pfdcp,
divider, vmon, startup, logic, flow and ring benches, the drawn blocks' checks and the faults.

The next cuts to weigh, each with the same bars: the model bench without its noise runs at the two
crossings that judge only crossover and phase margin (about 30 s of each of four runs), the band
session (about two thirds of every model, loop and hold bench's block measurements), and the
acquisitions' looks every ten reference cycles where they are every twenty.
