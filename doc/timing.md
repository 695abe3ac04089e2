# Run times

## CI

Each row is one run of `bash .ci/run` in a fresh clone on the 8-core machine with nothing else
running, the two configurations signed off side by side (pll: every bench at tt, ss and ff and the faults; crossings:
the vco bench at ff_hot_low and the startup bench at ss_cold). CPU is the user and system time of
.ci/run and its children, as `times` and /usr/bin/time report it.

| run | wall | CPU | spec check | faults check |
|---|---|---|---|---|
| 2026-12-21, commit 0dbf662 | 2033 s | 175.7 min | 1307 s | 709 s |
| 2026-12-21, commit 687fc38 | 1588 s | 166.2 min | 1329 s | 245 s |
| 2026-12-21, commit 31d8e20 | 1557 s | 162.8 min | 1316 s | 225 s |
| 2026-12-21, commit 5be898d | 1416 s | 127.6 min | 1166 s | 234 s |
| 2026-12-21, commit 4c4b6e4 | 1188 s | 116.7 min | 966 s | 201 s |
| 2026-12-21, commit 696f106 | 1983 s | 147.9 min | 1254 s | 704 s |
| 2026-12-21, commit b4f9124, with the release bars | 1693 s | 153.7 min | 1328 s | 339 s |
| 2026-12-21, commit 98d959a, with the release bars, machine named below | 919 s | 80.8 min | 721 s | 183 s |
| 2026-12-21, commit c96263a, with the release bars, same machine | 818 s | 80.5 min | not kept | 110 s |
| 2026-12-21, commit 5862210, with the release bars, same machine | 785 s | 77.2 min | 666 s | 107 s |
| 2026-12-22, commit 03986f1, with the release bars, same machine | stopped after 27 min | | | |
| 2026-12-22, commit 08553a9, with the release bars, same machine | 1491 s | 108.9 min | 808 s | 671 s |
| 2026-12-22, commit f870ef1, with the release bars, same machine | 775 s | 84.2 min | 644 s | 119 s |
| 2026-12-22, commit 97bf490, with the release bars, same machine | 759 s | 81.9 min | 630 s | 118 s |
| 2026-12-22, commit 7415708, with the release bars, same machine | failed after 1102 s | | | |
| 2026-12-22, commit e7e6461, with the release bars (temperature plain), same machine | 1151 s | 130.4 min | 1012 s | 127 s |
| 2026-12-22, commit cb95fab, with the release bars (temperature plain), same machine | 1626 s | 151.2 min | 1113 s | 497 s |
| 2026-12-22, commit 9b238a3, with the release bars (temperature plain), same machine | 1745 s | 169.1 min | 1246 s | 474 s |
| 2026-12-22, commit 77c2d1a, with the release bars (temperature plain), same machine | 1169 s | 107.7 min | 758 s | 396 s |
| 2026-12-22, commit c6d5db7, with the release bars (temperature plain), same machine | 1311 s | 122.8 min | 869 s | 426 s |
| 2026-12-23, commit 17a18c7, scheduled by cores, same machine | failed after 1380 s, 128.4 min | | 1216 s | 141 s |
| 2026-12-23, commit 405de15, scheduled by cores, same machine | 1388 s | 136.9 min | 1250 s | 120 s |
| 2026-12-23, commit 405de15, scheduled by cores, `taskset -c 0,1`, same machine | 4609 s | 146.6 min | 3057 s | 210 s |
| 2026-12-23, commit b4d2427, scheduled by cores (crossings and temperature plain), another machine | 1178 s | 114.4 min | 1059 s | 104 s |
| 2026-12-23, commit 257d582, scheduled by cores (crossings and temperature plain), the same other machine | 1159 s | 112.5 min | not kept | not kept |

From commit 17a18c7 on, make test schedules the configurations by cores (the Makefile's signoff
target) where they ran side by side, the spec and faults checks are pll's, and the settling rows read
the whole transistor deck at tt and ss. The run of 17a18c7 failed at ff's loop bench
(doc/failures.md). The runs of 405de15 (user 135 min 12 s and system 1 min 44 s on 8 cores; user
144 min 49 s and system 1 min 47 s under two CPUs) met 25 minutes on 8 cores but neither 120
CPU-minutes nor 75 minutes under two CPUs (doc/attempts/ci-cost.md, section 8). Under two CPUs pll
took 54.5 minutes, cp 1.0, crossings 11.5, temperature 8.1 and vco 2.8, one after another.
The run of b4d2427 ran on another 8-core machine (Intel Xeon at 2.60 GHz, 24 GiB; user 113 min
33 s, system 53 s), so it is not compared with the rows above, and it was not run under two CPUs.
Its clone stood where ../shared was missing, so signoff's lock check had nothing to compare (N/A);
the run of 257d582 (user 111 min 39 s, system 53 s) stood beside the project and passed the lock
check in every configuration, with the same verdicts.

The first run's faults check reran the model bench at tt, ss and ff for the filter-resistor fault,
two runs at a time, so that check alone took 709 s; the fault on vco_vi's reference diode fails the
jitter row, which is judged at tt alone, and reruns one model bench. The shaper's mismatch samples
take two runs of 23 ns where they took three (doc/failures.md): 337 CPU seconds at tt where
they took 581.

The fourth run's vco bench leaves the pump out of its band runs and reads the band ends alone, and
the loop bench makes only the block measurements that its runs take (doc/attempts/ci-cost.md);
other work started on the machine during that run's second half. The fifth run adds the drawn pump
(`make layout` and `make extracted`, then signoff/cp.toml: 20 s of DRC, LVS and extraction, 106 s
of its bench at three corners, 8 s for its fault) and simulates the pump's leaves as extracted with
their fingers merged, with nothing else on the machine. The sixth adds the logic's flow (about
15 CPU-minutes on two threads, with the stock global route and its own pin access), the control
path at seven times its current and the larger shaper; its fault on vco_vi named row crossover,
judged at three corners, so the faults check ran the model bench three times (704 s). The seventh
names row jitter instead, judged at tt alone (339 s), but its CPU time is 3.7 minutes over the
150 that CI may take (doc/attempts/ci-cost.md). The flow bench starts about 12 minutes into the
spec check, whatever its place in signoff/pll.toml.

The eighth run halves the oscillator band runs' wait after each change of band or vctrl (model
and loop benches, below), which takes about 55 CPU seconds from each of the seven band sessions
that CI runs. It ran on an 8-core KVM guest whose processor reports itself as AMD EPYC (family 25,
model 1), with 23 GiB of memory and nothing else running: 919 s of wall time and 80.8
CPU-minutes (user 79 min 24 s, system 1 min 24 s), SIGNOFF PASS on pll, cp and crossings with the
release bars. The earlier rows name no processor. The single-run figures recorded with them are
1.0 (model) to 1.6 (vco) times those of the same benches on this machine, and a fresh-clone run of
4be5bbb, which differs from b4f9124 only in documents and a bench that CI does not run, took
1156 s and 99.6 CPU-minutes during the third design review. The 153.7 CPU-minutes of b4f9124
therefore say more about the machine it ran on than about the project.

The ninth and tenth runs add the tri-state detector, the idle buffer on the pump's reference and
two acquisition runs in the loop bench at each corner, side by side on the settling deck (60 to 92
ngspice seconds each in the acquire bench), and the detector's fault, which reruns the pfdcp bench at three corners. The
loop bench took 444 and 471 CPU seconds at tt and ss on c96263a, three corners side by side with
`make logic-bands`, against 374 and 379 s on 98d959a. The whole run nevertheless cost 3.6
CPU-minutes less than the eighth; where the difference comes from was not traced. The tenth run's
77.2 CPU-minutes are user 76 min 5 s and system 1 min 9 s.

The eleventh run was stopped: one shaper mismatch sample at ff ran for over 16 minutes in
ngspice's transient op after its operating point failed (doc/failures.md, shaper bench). The twelfth
passed but took 1491 s and 108.9 CPU-minutes. Its divider bench then held the range sweep (16
input frequencies) beside retime's margins, 3.5 minutes a corner, and the new fault retime_chain_long
reran it at tt, ss and ff one after the other, so the faults check took 671 s. The sweep is now
bench divider_range, which no row reads and CI does not run, and the divider bench takes 36 s at
ss. The thirteenth run (f870ef1) took 775 s and 84.2 CPU-minutes (user 82 min 59 s, system 1 min
11 s); against the tenth it adds the divider bench at three corners, two faults, six logic cases
and the model at the crossings' configuration, which no row reads there and CI does not run. The
fourteenth (97bf490) differs from it in the logic testbench's shared first-lock task, the drift
bench and documents; it took 759 s and 81.9 CPU-minutes (user 80 min 48 s, system 1 min 8 s).

The fifteenth run (7415708) failed: the locked limits had gained five rows that signoff/pll.toml
still held, and the temperature configuration had no pending row. The sixteenth (e7e6461) adds the
hold bench at the four corners of signoff/temperature.toml (827 s of spec check, side by side with
pll's 1012 s), the model bench at ss_cold and ff_hot_low in signoff/crossings.toml (rows jitter_cold
and jitter_hot) and four logic cases; it took 1151 s and 130.4 CPU-minutes (user 128 min 47 s,
system 1 min 34 s), SIGNOFF PASS on pll, cp and crossings with the release bars and SIGNOFF OPEN on
temperature.

The seventeenth (cb95fab) simulates the oscillator's two leaves extracted in every configuration and adds
signoff/vco.toml (DRC, LVS and the ring bench at five corners); the pump-reference fault now reruns the
model bench at tt, ss and ff for row crossover. It took 1626 s and 151.2 CPU-minutes (user 149 min 19 s,
system 1 min 51 s), over the 150 CPU-minutes that CI may take. The eighteenth (9b238a3) reads the ring
bench's coverage alone (23 s a corner at tt against about 90 s) and took 1745 s and 169.1 CPU-minutes
(user 166 min 56 s, system 2 min 7 s) on the same machine with nothing else running, so the two runs
differ by more than that change; which checks grew was not traced. Both ended with the same verdicts.

The nineteenth (77c2d1a) reads only the window and the offset in the pfdcp bench's mismatch samples
and the hold bench's curve 0.1 V apart (doc/attempts/ci-cost.md, section 7). It took 1169 s and
107.7 CPU-minutes (user 106 min 13 s, system 1 min 31 s) on the same machine with nothing else
running, with the same verdicts; the temperature configuration's spec check took 556 s where it
took 1055 s. The single runs before the change (commit c80777e, at most eight side by side): loop
500, hold 391 (ss -40 C 1.71 V), vco 169, model 140, startup 117 (ss -40 C 1.71 V), ring 28 CPU
seconds at tt unless named, and pfdcp 343 with its 30 samples; after it, pfdcp 70.6 and hold 266
(ff 125 C 1.89 V).

The twentieth (c6d5db7) reads the usable coverage through one function shared by the ring and hold
benches and gave every row's figure of the nineteenth in every configuration (values.csv equal). It
took 1311 s and 122.8 CPU-minutes (user 121 min 10 s, system 1 min 40 s) on the same machine with
nothing else running: 14 % more CPU time for the same simulations, so runs of one commit on this
machine differ by that much.

Single runs on that machine, 2026-12-21 (`signoff sim ... --corner X`, schematic with the pump
as extracted, CPU seconds from /usr/bin/time): the flow 532 s alone; the loop bench 374, 379 and 476 s at tt, ss and ff on commit
98d959a, three side by side; the model bench 177, 170 and 201 s on 98d959a, five runs side by
side; vco 230 s, pfdcp 189 s and shaper 253 s at tt (30 samples each for pfdcp and shaper), all
three side by side with one loop bench, the samples eight at a time. Taking the tt figures for ss and ff too, the flow, the benches at
three corners and the faults' model run add up to 75 CPU-minutes, and the rest of the eighth run
(crossings, cp, vmon, logic, layout and pytest) comes to about 6 by difference: here a whole CI
run costs about the sum of its single runs, where the earlier CI runs came to a third above theirs.

CPU seconds of single benches on the same blocks (`signoff sim ... --corner X`, schematic, with five
to eight other runs on the machine): loop 517, 705 and 969 s (tt, ss, ff, each with its own model
part), model 214 to 258 s a corner, vco 363 s (tt), shaper 337 to 388 s a corner (30 samples), pfdcp
215 s (tt, 30 samples), vmon 23 s, startup 177 s (tt), and 617 s for the crossings configuration.
The CPU time of a whole CI run is about a third above the sum of such figures, since every core is
busy and the runs slow each other.

## Loop bench

In the CI run of 405de15 (8-core machine, the configurations scheduled as make test does) the loop
bench's parts took these ngspice wall seconds, as the bench prints them. At tt and ss the settling
run is on the whole transistor deck; at ss the acquisitions ran beside it, from its open part on.

| corner | block measurements | run in lock | settling run (µs simulated, cycles) | acquisitions, vlo and vhi | sessions in all |
|---|---|---|---|---|---|
| tt | 100 s | — | 959 s, whole (5.27, 101) | 88 and 97 s, after the whole run | 1244 s |
| ss | 115 s | — | 1074 s, whole (6.80, 131) | 96 and 114 s, beside it | 1399 s |
| ff | 114 s | 213 s | 71 s, stand-in (5.21, 101) | 96 and 88 s | 582 s |

The earlier split, below, ran the run in lock and the stand-in at every corner.

The loop bench ran as `signoff sim signoff/pll.toml loop --corner X --out ...` on the schematic,
three corners side by side with three to four other single-thread ngspice runs on the 8-core
machine (load average 5 to 6). CPU seconds are as `/usr/bin/time` reports them for the command and
its ngspice runs, and the parts are the wall seconds of each run as the bench prints them.

| corner | model part | inlock (µs simulated) | settle (µs, cycles) | loop part | whole bench, CPU | wall |
|---|---|---|---|---|---|---|
| tt | 269 s | 279 s (0.766) | 147 s (6.2, 121) | 427 s | 700 s | 707 s |
| ss | 295 s | 250 s (0.766) | 187 s (8.2, 161) | 437 s | 733 s | 744 s |
| ff | 331 s | 478 s (0.816) | 149 s (5.2, 101) | 628 s | 956 s | 970 s |

The same bench with the settling run fixed at 120 cycles, under less load (load average about 4),
took 324 s (tt), 289 s (ss) and 535 s (ff) beyond its model part, and 573, 555 and 837 CPU
seconds in all. The transistor run spends about 0.2 µs on the ring's start and on ntail settling
before the deck's frequency is read (div's seventh to ninth crossing) and 0.53 µs in lock; the
settling run's steps are at most 0.5 ns, since its fastest node is the pump's.

## Model bench

The model bench ran as `signoff sim signoff/pll.toml model --corner X --out ...` (and with
`signoff/crossings.toml` for the crossings, once outside CI) on the schematic blocks. CPU seconds
are those of the command and its ngspice runs.

| corner | bands read at Vmid (lock band) | bands and curve | isf | lock | CPU, load about 4 | CPU, load 5 to 6 |
|---|---|---|---|---|---|---|
| tt | 0-3 (2) | 183-237 s | 23-32 s | 11-13 s | 245 s | 305 s |
| ss | 0-5 (4) | 154-260 s | 25-30 s | 10-11 s | 214 s | 324 s |
| ff | 0-1 (0) | 169-294 s | 25-34 s | 9-10 s | 224 s | 363 s |
| ss −40 °C 1.71 V | 0-7 (7) | 253 s | | | | 348 s |
| ff 125 °C 1.71 V | 0-1 (0) | | | | | 183 s |
| ss 125 °C 1.71 V low R, C | 0-3 (2) | | | | | 213 s |
| ff −40 °C 1.89 V high R, C | 0-2 (1) | | | | | 343 s |

The bands dominate: one transient steps through the bands at Vmid and the lock band's six control
voltages, each point waiting for ntail before one /32 period is read, at 50 steps a 640 MHz cycle.
The wait was 100 ns while the control path's pole sat at 6.4 to 10 MHz. With the control path at
seven times its current the pole is 20.0 (ss), 25.3 (tt) and 32.6 MHz (ff), so the wait is now
50 ns, six time constants at ss. The first figures at tt, ss and ff (load about 4) were taken
before the pll's wire loads and the sixth curve point entered the oscillator decks.

The wait was halved on commit 98d959a after runs of the model bench on the same blocks at both
waits (2026-12-21, schematic with the pump as extracted): the run at tt with 100 ns beside one
loop bench, the other five side by side on the 8-core machine. Every band frequency agreed within 0.025 % and every printed figure within 0.9 %
(random jitter 9.27 against 9.29 ps at tt, an estimate from device noise).

| corner | CPU, 100 ns | CPU, 50 ns | largest band difference |
|---|---|---|---|
| tt | 231 s | 177 s | 0.006 % |
| ss | 220 s | 170 s | 0.012 % |
| ff | 259 s | 201 s | 0.024 % |

## The whole transistor loop

A whole closed loop from the 5 ns step needs the ring's start and about 0.2 µs for the deck's own
frequency, then 100 to 130 reference cycles to settle (5.3 to 6.8 µs). On this machine that is 959 s
at tt and 1074 s at ss (CI run of 405de15, the settling run alone, doc/loop_whole.md), about 160 to
180 s a simulated µs with the other configurations beside it and 150 s with two to three runs
beside it (bench loop at ss on the working tree, 1015 s for 6.78 µs). On the host 1.4 times slower
per core the same run at ff took 1864 s, over the 30 minutes a corner that the specification allows
for the whole run, so the loop bench keeps the two runs there (signoff/pll.toml, bench loop): ten
reference cycles on the whole deck started in lock (213 s of ngspice at ff, CI run of 405de15) and
the settling run on the stand-in. The band search and the preset come
from the model's own oscillator runs in the same bench, so the whole deck runs no band search.

`make timing` runs 0.5 µs of the whole deck at tt (benches/loop.py --timing, standalone: the whole
pll deck, 313 MOSFETs, loop closed at Vmid in band 3, trap with at most 31.25 ps steps, 50 a
640 MHz cycle). It ran on this machine, 8 cores with 4 to 7 other single-thread ngspice runs beside
it.

| run | reltol | simulated | wall time | time points | note |
|---|---|---|---|---|---|
| make timing, first cut of every block | 1e-4 | 0.5 µs | 237.5 s | 17,708 rows written | about 475 s a simulated µs |
| the same deck, 0.1 µs, `rusage all` | 1e-4 | 0.1 µs | 101.6 s | 12,554 (3,822 rejected) | transient 77.6 s |
| the same deck, 0.1 µs, `rusage all` | 1e-3 (ngspice's default) | 0.1 µs | 57.6 s | 3,971 (420 rejected) | transient 37.6 s, of which device load 28.4 s |

At reltol 1e-3 the step is held by the 50-steps-a-cycle limit (35.5 accepted points a ns), so the
tighter tolerance only added rejected steps. The configuration leaves reltol at ngspice's default,
and a bench that needs more sets its own. Device evaluation is three quarters of the time, about
7 ms a time point for 313 BSIM4 devices.

The same deck on the present cells (proportional ring control, vco_vi feeding the pump's
reference, vmon) ran 0.766 µs in 204 to 279 s at tt and 0.816 µs in 369 to 478 s at ff (loop bench,
run inlock, with its DC point and start), about 0.27 to 0.36 s a simulated ns at tt and 0.45 to
0.59 at ff.
