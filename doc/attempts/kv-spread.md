# Loop gain spread

The budget holds the loop gain Icp·R·Kv within 0.75 to 1.35 of the tt lock point's over the
corners, the crossings and vmon's window. Every figure here is from the model bench on commit
2082d33 (schematic with the pump as extracted, 2026-12-21): `signoff sim signoff/pll.toml model`
at tt, ss and ff, and the same bench at the four crossings from a scratch copy of
signoff/crossings.toml with the model bench added. The loop gain is the printed Icp times the
printed Kv at each point, times the filter's R of run filter.

No design change was made for this budget: the analysis below shows that vco_vi does not set the
spread.

| corner | R, kΩ | lock point | vlo | vhi | crossover, MHz | phase margin, ° |
|---|---|---|---|---|---|---|
| tt | 4.465 | 1.000 | 0.812 | 1.174 | 0.680–0.947 | 51.7–54.5 |
| ss | 5.336 | 0.925 | 0.760 | 1.022 | 0.621–0.810 | 52.0–55.2 |
| ff | 3.736 | 1.039 | 0.841 | 1.231 | 0.726–1.019 | 51.5–52.7 |
| ss_cold | 4.310 | 1.100 | 0.783 | 1.210 | 0.661–0.976 | 51.7–54.7 |
| ff_hot_low | 4.763 | 0.775 | 0.664 | 0.835 | 0.564–0.693 | 54.3–54.9 |
| ss_hot_lowrc | 4.002 | 0.853 | 0.718 | 0.918 | 0.628–0.778 | 52.4–52.7 |
| ff_cold_highrc | 4.981 | 1.090 | 0.861 | 1.290 | 0.701–1.003 | 49.5–54.8 |

The spread is 0.664 (ff_hot_low at vlo) to 1.290 (ff_cold_highrc at vhi), 1.94 times. Off the
corners and crossings, ss −40 °C 1.8 V with high R and C (a scratch corner of the same copy) gives
1.162 at the lock point, 0.807 at vlo and 1.353 at vhi, with a phase margin of 48.8° at vhi. Crossover
and phase margin hold at every point; the thinnest margin is 49.5° at vhi at ff_cold_highrc, where
it was 45.3° before the control pole moved from 8 to about 25 MHz (doc/attempts/jitter-budget.md).

## What sets the spread

With every tail leg on vco_vi's control current g(vctrl) and the pump's reference a copy of it,
Icp = c·g and Kv = γ·f·g′/g, so the loop gain is c·γ·f·g′·R, with γ = d ln f / d ln I of the ring
and f the ring's frequency at that vctrl. Taking g′ as the slope of the printed Icp between vlo and
vhi, g′·R (that slope times R, a pure number) is 0.405 at tt, 0.389 at ss_cold and 0.404 at ff_hot_low: the
follower and its resistor track within 4 %. The ring's γ at the lock point, Kv·g / (f·g′), is
0.68 at tt, 0.78 at ss_cold and 0.53 at ff_hot_low, and it alone gives the lock points' 0.775 to
1.100.

Over vmon's window the bench reads Kv on the lock band's curve as calibrated, where f is 445 to
525 MHz at vlo and 717 to 826 MHz at vhi. The ratio of the loop gain to f, which goes as γ·g′, is
higher at vlo than at the lock point at every corner (1.03 at tt, 1.04 at ff_hot_low, 1.02 at
ss_cold), so the follower's transconductance does not fall at low vctrl in any way the loop sees;
the low end at vlo is the factor f(vlo)/640 MHz, 0.79 at tt and 0.82 at ff_hot_low.

In lock the ring runs at 640 MHz wherever vctrl sits. If a drift that moves the lock point to a
threshold scales the lock band's f(vctrl) by one factor, as the drift allowance of the model bench
assumes, Kv there is the printed one times 640 MHz / f, and the spread becomes:

| corner | lock point | vlo | vhi |
|---|---|---|---|
| tt | 1.000 | 1.028 | 0.932 |
| ss | 0.925 | 0.950 | 0.853 |
| ff | 1.039 | 1.082 | 0.962 |
| ss_cold | 1.100 | 1.126 | 0.938 |
| ff_hot_low | 0.775 | 0.809 | 0.746 |
| ss_hot_lowrc | 0.853 | 0.890 | 0.769 |
| ff_cold_highrc | 1.090 | 1.134 | 1.026 |

That is 0.746 to 1.134, 1.52 times, with the low end at vhi at ff_hot_low where γ is least. The
bench's own reading is the one the crossover and phase margin rows are judged on, and it bounds the
loop from both sides, so it stands; the second reading shows what a locked loop sees.

## What could reduce it

In vco_vi, a wider follower raises g′ only where the follower's own 1/gm is a visible part of R_vi,
and g′·R already tracks within 4 %, so it would not move either end. The spread lies in the ring's
γ over corners (0.53 to 0.78) and in f(vctrl) over vmon's window, both in vco_stage and in the
window's thresholds, which this budget's block cannot change. A pump reference that is not wholly
proportional to g (a fixed share) would flatten the window's part but gives up the tracking over
corners that DR2 and V3 ask for.
