# Run cost of the whole transistor loop (DR9)

## 0.5 µs of the whole deck at tt

`make timing` (benches/loop.py --timing, standalone at tt: the whole pll deck, 313 MOSFETs, loop
closed at Vmid in band 3, trap with at most 31.25 ps steps, 50 a 640 MHz cycle) on this machine, 8
cores with 4 to 7 other single-thread ngspice runs beside it:

| run | reltol | simulated | wall time | time points | note |
|---|---|---|---|---|---|
| make timing, first cut of every block | 1e-4 | 0.5 µs | 237.5 s | 17,708 rows written | about 475 s a simulated µs |
| the same deck, 0.1 µs, `rusage all` | 1e-4 | 0.1 µs | 101.6 s | 12,554 (3,822 rejected) | transient 77.6 s |
| the same deck, 0.1 µs, `rusage all` | 1e-3 (ngspice's default) | 0.1 µs | 57.6 s | 3,971 (420 rejected) | transient 37.6 s, of which device load 28.4 s |

At reltol 1e-3 the step is held by the 50-steps-a-cycle limit (35.5 accepted points a ns), so the
tighter tolerance only added rejected steps; the configuration now leaves reltol at ngspice's
default, and a bench that needs more sets its own. Device evaluation is three quarters of the time:
about 7 ms a time point for 313 BSIM4 devices.

## What that means for the loop run

A whole closed loop from the 5 ns step takes about 1.1 µs of presets and open run, 1.1 µs in lock
and about 4.2 µs to settle plus 20 reference cycles: about 6.5 µs, 50 to 60 minutes a corner. That is
over the 30 minutes a corner that the specification allows, so the loop bench splits the run as
the specification says (benches/loop.py, its docstring names each run): the transistor runs (band
search, preset, open run, 20 reference cycles started in lock) and a settling run whose oscillator
path is a stand-in fitted at the same corner to those transistor runs. Each figure that the bench
prints names its run. The whole run stays a make target: `make loop-whole CORNER=tt`. Its results are not recorded yet: a
first run at tt was stopped after its search and preset to leave the machine to a CI run.

## Loop bench run times (first cut of every block, `signoff sim signoff/pll.toml loop`)

With 5 to 7 other single-thread ngspice runs on the machine; wall seconds of each ngspice run.

| corner | search (band runs of 0.176 µs) | preset (2 runs) | open, 1.13 µs | inlock, 1.17 µs | settle, 4.19 µs | whole bench |
|---|---|---|---|---|---|---|
| tt | 73, 84, 100 s | 100, 110 s | 575 s | 586 s | 320 s | 1962 s |
| ss | 68, 72, 86, 99, 72 s | 89, 68 s | 508 s | 572 s | 293 s | about 1930 s |
| ff | 138, 184 s | 122, 148 s | 941 s | 978 s | 216 s | about 2730 s |

The settling run now runs 160 reference cycles (8.19 µs), after 80 left the slow tail at ss 22 ps
from settled. In the CI run of `bash .ci/run` in a fresh clone (2026-12-20, all benches side by
side on 8 cores, 3045 s in all) the loop bench took:

| corner | search | preset | open | inlock | settle (160 cycles) | whole bench |
|---|---|---|---|---|---|---|
| tt | 163, 144, 128 s | 140, 125 s | 798 s | 595 s | 437 s | 2544 s |
| ss | 129, 125, 122, 113, 123 s | 124, 156 s | 651 s | 538 s | 450 s | 2544 s |
| ff | 257, 221 s | 172, 271 s | 1032 s | 709 s | 365 s | 3038 s |

## Model bench run times

`signoff sim signoff/pll.toml model --corner X` on the schematic blocks, one ngspice run at a time,
with 4 to 6 other single-thread runs on the machine. Wall seconds of each part of the block
measurements and of the whole command; CPU seconds as `/usr/bin/time` reports them for the
command and its ngspice runs.

| corner | bands searched | bands and curve | isf | lock | ringnoise | others | whole, wall | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0-2 | 102 s | 33 s | 10 s | 8 s | 12 s | 175 s | 170 s |
| ss | 0-4 | 159 s | 21 s | 9 s | 7 s | 12 s | 218 s | 213 s |
| ff | 0-1 | 128 s | 21 s | 8 s | 6 s | 15 s | 189 s | 186 s |

The bands dominate: each band starts from its own operating point and needs a /32 period after the
ring's start-up (about 90 ns at 50 steps a cycle), and the lock band adds four control voltages.
