# CI's CPU time

The bound is 150 CPU-minutes for a fresh-clone `bash .ci/run` (user and system time of .ci/run and
its children) and 30 minutes of wall time on the 8-core machine.

| attempt | change | wall | CPU | run |
|---|---|---|---|---|
| 1 | the shaper's mismatch samples in two runs of 23 ns where they took three (581 to 337 CPU seconds at tt, 30 samples); the configurations signed off side by side | 2033 s | 175.7 min | fresh clone of commit 0dbf662, 2026-12-21 |
| 2 | the model-moving fault aimed at the jitter row, judged at tt alone, where the filter-resistor fault reran the model bench at three corners (faults check 709 to 245 s) | 1588 s | 166.2 min | fresh clone of commit 687fc38, 2026-12-21 |
| | the same code with the logic's register addresses in one package | 1557 s | 162.8 min | fresh clone of commit 31d8e20, 2026-12-21 |
| 3 | the shaper's time step at 40 ps where it is 20 ps (scratch runs at tt, ss and ff, one sample): 5 to 15 % less CPU and a duty 0.04 to 0.12 % apart | not taken | | scratch runs, 2026-12-21 |

Where the time goes: in the second run the loop bench's runs in lock took 385, 322 and 559 s and
its settling runs 169, 195 and 137 s of wall time (tt, ss, ff), and before them each corner repeats
the model bench's block measurements (about 215 to 260 CPU seconds a corner in single runs). Single
runs of the other benches (doc/timing.md): vco 363 CPU seconds at tt, shaper 337 to 388 and pfdcp
about 215 a corner for 30 samples, model 214 to 258 a corner, 617 for the crossings configuration.
Measured CI CPU time is about a third above the sum of single-run figures, since every core is busy.

Left to try: the loop bench's block measurements limited to what its runs use (filter, pump, bands,
lock and the control path's pole, without the impulse sensitivity, the noise runs and the model's
own figures), which saves about 45 CPU seconds a corner; fewer points or shorter reads in the vco
bench, whose 0.5 V points each simulate over 400 ns.
