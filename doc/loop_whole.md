# The whole transistor loop

`make loop-whole CORNER=X` runs bench loop_whole (`signoff sim signoff/pll.toml loop_whole --corner
X`): the loop bench's own block measurements, band and preset, its run in lock (inlock), and then
the settling run from the reference 5 ns late on the whole transistor deck, where the loop bench's
settling run has the oscillator path as a fitted stand-in. Every block is its schematic except the
pump's three leaves, which are extracted from their layout with their fingers merged. The run goes
on in steps of ten reference cycles from 100 until the mean of the last ten moves by at most
0.25 ps from the ten before, or 200 cycles. No row reads it, so CI does not run it.

## Runs

The three corners ran side by side on 2026-12-21 at commit cb5495f (blocks of the CI run of
4c4b6e4), each in its own clone, on the 8-core machine shared with five to eight other
single-thread simulations (load average 10 to 16 for most of the runs). Times are those of
`/usr/bin/time` around `make loop-whole`.

| figure | tt | ss | ff |
|---|---|---|---|
| band, preset (V) | 2, 0.7953 | 4, 0.7854 | 0, 0.8301 |
| deck's own frequency, pfd_en = 0 (MHz) | 639.967 | 640.052 | 640.068 |
| simulated in the settling run (µs) | 10.27 | 6.27 | 7.32 (second run) |
| reference cycles after the step | 201 (the limit) | 121 | 141 |
| lock_err_ps, last 20 cycles | 7.23 | 7.27 | 5.18 |
| spe_ps, mean of the last 20 | 2.59 | 5.30 | −1.59 |
| drift of the last ten cycles' mean (ps) | 1.82 | −0.14 | −0.09 |
| fout_mhz, last 20 cycles | 640.0016 | 640.0016 | 639.9976 |
| model_error_pct, first 60 cycles | 1.75 | 1.64 | 1.37 |
| settling run (s) | 6307 | 4700 | 4427 |
| whole bench, wall | 1 h 55 min | 1 h 28 min | 1 h 43 min (failed), 1 h 25 min |
| whole bench, CPU (user + system) | 72.6 min | 46.0 min | 61.0 min (failed), 78.2 min |

The three runs meet the rows that the loop bench's settling run is judged by (locked: at most 100 ps;
locked_freq: 639.8 to 640.2 MHz). The phase error falls from −5 ns through an overshoot of about
1 ns at 0.8 µs and is within 20 ps after 60 cycles at tt and 80 at ss. At tt it then wanders
between −2.3 and +7.7 ps from cycle 100 to 200 without settling to the 0.25 ps criterion, so the run
stops at its limit of 200 cycles; at ss the criterion is met at 121 cycles while the mean is still
falling (11.4 ps over cycles 80 to 99, 5.4 ps over 100 to 119), so its spe_ps is an upper bound.

![whole loop at tt](plots/lock_whole_tt.png)

doc/plots/lock_whole_tt.png is the tt run's own plot (bench loop_whole, run whole; the title's
"schematic" is the bench's label for the deck, whose pump is extracted).

## Against the settling run and the model

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| spe_ps | whole (above) | 2.59 | 5.30 | −1.59 |
| | settle (CI run of 4c4b6e4) | 0.13 | −1.02 | −1.58 |
| lock_err_ps | whole | 7.23 | 7.27 | 5.18 |
| | settle | 0.41 | 1.21 | 1.77 |
| model_error_pct | whole | 1.75 | 1.64 | 1.37 |
| | settle | 1.29 | 1.64 | 1.59 |
| settling to 0.25 ps (cycles) | whole | not within 200 | 121 | 141 |
| | settle | 121 | 151 | 101 |

The model follows the whole transistor loop as closely as it follows the settling run: within
1.75 % of the step over the first 60 cycles. In lock the whole loop sits 2.5 ps (tt) and 6.3 ps
(ss, still falling) later than the settling run and the same at ff, and its phase error moves by several picoseconds
from cycle to cycle, where the stand-in's settles to a fraction of one. The stand-in's oscillator
is a smooth function of vctrl with ideal edges; the transistor ring, shaper and divider add their
own supply and substrate coupling and the divider's edge timing, which the settling run leaves out.
With the whole loop's spe at ss, |spe| + 3 σ of the pump's offset (3.78 ps) would be 16.6 ps,
over the 15 ps stretch of the static phase error and well inside its 30 ps limit.

## The failed run at ff

At ff the settling run stopped with "whole: 81 reference cycles paired with /32 edges, 100 needed"
after 5.37 µs. Its filter started at 0.526 V instead of the preset 0.830 V: the transient's
operating point, with the preset's resistor opened and the filter held by .ic, failed dynamic and
true gmin stepping and source stepping (a singular matrix at a node inside vmon), and ngspice's
fallback, a pseudo-transient operating point, drops every .ic. The loop then ran at 466 to 560 MHz
and did not lock. The same deck's run in lock, from a preset 0.13 mV apart, had converged.
The bench now puts a 1 TΩ shunt on every node of the whole deck (rshunt), with which the same
operating point converges and holds the preset (a copy of the deck), and a run whose filter does
not start within 1 mV of the preset fails at once with that message (commit 6f5aacd). The ff run
was started again on that commit (the blocks unchanged) and locked: the figures in the ff column
above, within 20 ps after 40 cycles and settled at 141. Its run in lock also metered each block's
supply: pfd 0.047, cp 0.553, bias 0.041, vhold 0.158, vmon 0.022, vco 2.004, shaper 0.346, outbuf
1.785 and divider 0.192 mW of 5.149 mW in all at ff. On the final blocks the shunt made the loop
bench's first operating point at ff fail instead, so it was taken out again and the start guard
kept (doc/failures.md).
