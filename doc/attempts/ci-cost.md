# CI's CPU time

The bound is 150 CPU-minutes for a fresh-clone `bash .ci/run` (user and system time of .ci/run and
its children) and 30 minutes of wall time on the 8-core machine.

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
