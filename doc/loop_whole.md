# The whole transistor loop

At tt and ss the loop bench (`signoff sim signoff/pll.toml loop --corner X`, `--whole-at tt,ss` in
signoff/pll.toml) settles the closed loop on the whole transistor deck, and CI's settling rows
(spe_loop, locked_tt, locked_tt_freq, locked, locked_freq, model_agreement) read that run. The
bench first makes the model's block measurements at the corner, which give the band and the preset
for 640 MHz. The whole deck then starts from that preset with pfd_en = 0, its own frequency is read
over div's seventh to ninth crossing, and the loop is closed with the reference 5 ns late. The run
goes on in steps of ten reference cycles from 100 until the mean of the last ten moves by at most
1 ps from the ten before, or 200 cycles; the whole deck's phase error moves by several picoseconds
from cycle to cycle, so the stand-in's 0.25 ps would leave it running to the limit
(doc/failures.md). Power is read over the last 20 reference cycles, each block through its own
supply source. Every block is its schematic except the pump's three leaves and the oscillator's two,
which are extracted from their layout with their fingers merged.

At ff the whole run took 1864 s on a host 1.4 times slower per core than this one (review T7),
over the 30 minutes a corner, so ff keeps the specification's two runs: ten reference cycles on the
whole deck started in lock, and the settling run with the oscillator path a stand-in fitted at the
corner. `make settle` runs that pair at any corner and `make loop-whole` the whole run alone.

## Runs

CI run of 405de15 (`bash .ci/run` in a fresh clone, 2026-12-23, 8-core machine of doc/timing.md).
Run times are ngspice's wall seconds for the settling run as the bench prints them, with the other
configurations running beside it.

| figure | tt | ss |
|---|---|---|
| band, preset (V) | 2, 0.8811 | 4, 0.8213 |
| deck's own frequency, pfd_en = 0 (MHz) | 640.0502 | 639.9926 |
| reference cycles after the step | 101 | 131 |
| simulated, open part and settling (µs) | 5.269 | 6.801 |
| settling run (s) | 959 | 1074 |
| lock_err_ps, last 20 cycles | 4.585 | 5.082 |
| spe_ps, mean of the last 20 | 2.102 | 3.794 |
| drift of the last ten cycles' mean (ps) | −0.034 | 0.433 |
| fout_mhz, last 20 cycles | 640.0033 | 640.0009 |
| model_error_pct, first 60 cycles | 1.563 | 2.393 |
| power_mw, last 20 cycles | 8.1313 | 7.9052 |

Both runs meet the rows with wide margins (locked: at most 100 ps; locked_freq: 639.8 to
640.2 MHz; model_agreement: at most 20 %). The phase error falls from −5 ns through an overshoot
of about 1 ns at 0.8 µs and is within 20 ps after 60 cycles at tt and 80 at ss. At ss the mean of
the last 20 cycles stays within 2.9 to 3.8 ps from cycle 130 to 200 (loop bench at ss on the
working tree before the 1 ps criterion, which ran to 200 cycles, doc/failures.md), so spe_ps at ss
carries about 1 ps of the run's own wander.

![whole loop at tt](plots/lock_tt.png)

doc/plots/lock_tt.png is the tt run's own plot from that CI run (bench loop, run whole;
"schematic" in its title is the bench's label for the deck, whose pump and ring leaves are
extracted).

## Against the stand-in and the model

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| spe_ps | whole (above) | 2.102 | 3.794 | — |
| | stand-in's settling run | −1.148 | −1.738 | −0.782 |
| lock_err_ps | whole | 4.585 | 5.082 | — |
| | stand-in | 1.276 | 1.831 | 0.929 |
| model_error_pct | whole | 1.563 | 2.393 | — |
| | stand-in | 1.503 | 1.706 | 1.620 |

The stand-in's figures at tt and ss are those of the CI run of 77c2d1a, on the same blocks; at ff
they are this run's. The model follows the whole loop within 2.4 % of the step over the first 60
cycles. In lock the whole loop sits 3.3 ps (tt) and 5.5 ps (ss) later than the stand-in, and its
phase error moves by several picoseconds from cycle to cycle, where the stand-in's settles to a
fraction of one. The stand-in's oscillator is a smooth function of vctrl with ideal edges; the
transistor ring, shaper and divider add their own supply and substrate coupling and the divider's
edge timing. With the whole loop's spe at ss, the goal static_phase_error_ps is 15.43 ps (three
times the pump's offset σ of 3.88 ps at ss added), over the 15 ps stretch and within the 30 ps
limit.

## Earlier runs

`make loop-whole` at tt, ss and ff on the blocks of commit cb5495f (before the drawn ring) settled
in 201, 121 and 141 cycles with spe 2.59, 5.30 and −1.59 ps, in 1 h 25 min to 1 h 55 min a corner
on the shared machine with five to eight other simulations beside it. At ff that first run lost the
filter's preset in the transient's operating point (doc/failures.md), and a run whose filter starts
more than 1 mV from the preset now fails at once.
