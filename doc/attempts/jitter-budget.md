# Jitter budget

The architecture splits the random jitter at tt (10 kHz to 10 MHz) into shares: the ring 9 ps, tail
and leg bias (the control path, vco_vi as tail modulation) 4 ps, pump and filter R 2 ps, retimer
1 ps, 10 ps rss. Every figure here is from the model bench (`signoff sim signoff/pll.toml model`,
schematic with the pump as extracted, one run a corner) and is an estimate from device noise. The
jitter figures come from reruns on copies of the commits named below with the model's one line
that reads ntail's gain from vctrl as it is since 48bc782 (the ratio of the two noise densities);
the figures the same commits printed before took the square root of that gain, 0.112 here, and gave
the control path a third of its value (doc/failures.md, the phase-domain model). Figures other than
jitter are the same in both.

| attempt | change | ring / control path / pump + R / divider at tt, ps | rj at tt / ss / ff, ps | runs |
|---|---|---|---|---|
| before | | 9.08 / 29.30 / 1.97 / 0.17 | 30.74 / 34.20 / 28.74 | model bench at tt, ss and ff on 4c4b6e4 |
| 1 | every part of vco_vi's control path at seven times its current, the pump's reference unit left as one | 8.40 / 10.70 / 1.89 / 0.16 | 13.74 / 15.03 / 14.91 | model bench at tt, ss and ff on 2082d33 |

Attempt 1 was taken on the figures its commit printed, which met every share. With the gain
mended it takes the total at tt within the row's 15 ps, and the control path's 4 ps share, the
10 ps total and the ss stretch row stay missed. On the blocks of 48bc782
the control path gives 10.11 ps and the total 12.23 ps at tt (signoff/pending, jitter-budget).

## What makes the control path's noise

A .noise run of vco_vi with its ring in band 2 at the tt lock point (0.795 V), the output taken at
ntail as the model bench does, with the ring nets held at the last bias point of the CI run's
ringnoise deck (scratch copy of that deck), gave the control path's jitter by device through the
model's own loop (Kv 512.7 MHz/V, Icp 76.6 µA, the filter of run filter, the control pole of
7.96 MHz). The rerun of the model bench at tt on 4c4b6e4 prints the four largest (its eight
devices that add most); XN1 and XS1 are the scratch run's figures times the factor by which the
rerun's control path exceeds the scratch run's (29.30 / 9.82 = 2.983), since the gain scales every
device of the path alike:

| device | role | jitter, ps |
|---|---|---|
| XNT | tail reference diode, 8 units of w = 3, l = 1.5 | 24.95 |
| XP1, XP2 | pmos mirror, 30 x w = 10, l = 1.5 | 10.50, 10.47 |
| XR1 | R_vi | 3.55 |
| XN1 | native follower | 1.9 (scaled) |
| XS1 | enable switch | 0.3 (scaled) |
| all | | 29.30 |

The control current at the lock point
is 62 µA. XNT's noise at ntail falls as 1/f from 1 kHz up to about 3 MHz, so its flicker noise
dominates where the loop's high pass lets the control path through (around the 0.8 MHz crossover).
The mirror sits near weak inversion (Vsg − |Vth| = 79 mV, gm/I = 12.5 /V).

The tail diode's noise relative to its current can't be cut by its own geometry, because its unit
must match the ring's tail units (vco_stage) so that the ring current is a fixed multiple of the
control current at every corner. At a fixed unit, the relative flicker and white noise of any
device of the path falls only with its current, as 1/I in power, if every part is scaled with it.

A pole on ntail filters the control signal and the noise alike, so it cuts only the noise above
itself and costs phase in the loop. The same .noise spectra with an extra pole carried into the
model's loop (one pole of equal phase at 0.8 MHz) gave the figures below, the control path's
scaled by 2.983 as above (the scratch model was not rerun):

| extra pole on ntail | phase margin at the lock point | control path, ps |
|---|---|---|
| none | 49.4° | 29.30 |
| 5 MHz | 40.7° | 31.9 |
| 3 MHz | 35.5° | 33.4 |
| 1 MHz | 17.3° | 43.2 |

The loop's peaking rises faster than the filter removes noise, so a filter is no remedy here.
Source degeneration of the tail diode would need the same degeneration in every tail unit of the
ring, outside vco_vi. The change therefore scales the whole path.

## 1. The control path at seven times its current

Every device that carries the control current was multiplied by k: the native follower XN1 (m = 2k),
R_vi as k units of the filter's resistor in parallel (XR1 m = k), the enable switch XS1 (m = k, so
its share of R_vi is unchanged), the mirror XP1 and XP2 (m = 30k) and the tail diode XNT (m = 8k).
The pump's reference XNI stays one tail unit, so I_iref = g / 8k is the same current as before.
The ring current, Kv and Icp are unchanged, and each device's noise power relative to the current
falls as 1/k. The model bench at tt gives 29.30 ps at k = 1 (4c4b6e4), 14.23 at k = 4, 11.57 at
k = 6 (copies of 2082d33 with vco_vi's multipliers set for k) and 10.70 at k = 7 (2082d33); on
the 1/√k these runs follow, the share of 4 ps would need about k = 50. The larger diode also drives the ring's tail
gates harder, so the control pole moved from 8.0 to 24.9 MHz at tt, which raised the phase margin
and lowered the ring's own share through less peaking of the loop's high pass.

The control current at the tt lock point is 62 µA before and 435 µA after, and vco_vi draws it
twice (the follower's branch and the diode's), so the supply carries 0.75 mA more (1.34 mW at
1.8 V); the loop bench's power at tt rose from 5.39 to 6.68 mW. The mirror is 2 x 210 fingers of
w = 10, l = 1.5.

### Model bench (tt, ss, ff)

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| rj, ps | 30.74 / 13.74 | 34.20 / 15.03 | 28.74 / 14.91 |
| of it: ring, ps | 9.08 / 8.40 | 12.54 / 9.31 | 11.67 / 11.32 |
| of it: control path, ps | 29.30 / 10.70 | 31.73 / 11.59 | 26.22 / 9.60 |
| of it: pump / filter R / divider, ps | 0.96 / 1.71 / 0.17 → 0.93 / 1.65 / 0.16 | 1.27 / 1.97 / 0.19 → 1.22 / 1.88 / 0.18 | 0.64 / 1.39 / 0.16 → 0.62 / 1.34 / 0.16 |
| control pole, MHz | 7.96 / 24.94 | 6.36 / 19.56 | 10.01 / 32.02 |
| crossover, lock point / vlo / vhi, MHz | 0.816 / 0.677 / 0.941 → 0.820 / 0.680 / 0.947 | 0.737 / 0.615 / 0.805 → 0.742 / 0.621 / 0.810 | 0.873 / 0.725 / 1.015 → 0.876 / 0.726 / 1.019 |
| phase margin, lock point / vlo / vhi, ° | 49.4 / 51.2 / 47.2 → 53.3 / 54.5 / 51.7 | 48.9 / 51.5 / 47.3 → 53.3 / 55.2 / 52.0 | 49.1 / 49.8 / 47.6 → 52.5 / 52.7 / 51.5 |
| lock time, µs | 3.45 / 3.45 | 4.70 / 4.70 | 2.20 / 2.20 |
| reference spur, dBc | −84.0 / −84.1 | −89.6 / −89.7 | −81.6 / −81.7 |

"Before" is 4c4b6e4 and "after" 2082d33, each rerun with the gain as above; the rows other than
jitter are those of the CI run of 4c4b6e4 and of commit 2082d33 (build/run/model_tt, model_ss and
build/logic-bands/model-ff), which the reruns repeat. Row jitter at tt, missed before at 30.74 ps,
is met after at 13.74 ps; the ss stretch row (15 ps) is missed by 0.03 ps.

### Other benches

Commit 2082d33, 2026-12-21, schematic with the pump as extracted. "Before" is the CI run of 4c4b6e4
unless named otherwise.

| bench | corner | before | after |
|---|---|---|---|
| vco | tt / ss / ff | band_low 371.3 / 333.7 / 450.5 MHz, band_high 1115.5 / 944.9 / 1366.1 MHz, overlap 78.2 / 72.3 / 80.8 % | band_low 371.2 / 333.6 / 450.5 MHz, band_high 1108.4 / 943.8 / 1359.7 MHz, overlap 78.3 / 72.3 / 80.8 % |
| loop | tt / ss / ff | lock_err 0.405 / 1.214 / 1.773 ps, fout 640.0002 / 640.0003 / 640.0000 MHz, model_agreement 1.29 / 1.64 / 1.59 %, power 5.39 / 5.51 / 5.15 mW | lock_err 0.219 / 1.402 / 1.799 ps, fout 640.0003 / 640.0003 / 640.0001 MHz, model_agreement 1.37 / 1.39 / 1.92 %, power 6.68 / 6.59 / 6.81 mW |
| pfdcp, 30 samples | tt / ss / ff | spe_mismatch 3.13 / 3.78 / 2.43 ps, reset_margin mean 37.5 / 76.9 / −56.3 ps, window 0.30–1.40 V | spe_mismatch 3.13 / 3.78 / 2.43 ps, reset_margin mean 37.9 / 76.9 / −56.3 ps, window 0.30–1.40 V |
| pfdcp, nominal sample | tt / ff | commit cb5495f (scratch copy): every figure within 0.2 % of the after column | reset 311.6 / 233.7 ps, reset_margin 43.4 / −80.8 ps, Icp at vmid 81.5 / 99.9 µA |
| cp (signoff/cp.toml) | tt / ss / ff | cp_offset −2.447 / −2.888 / −2.668 ps | the same |
| shaper, 30 samples | tt / ss / ff | duty, mean ± 3σ, from 45.81 (ss) to 52.96 % (ff) | duty, mean ± 3σ, 46.95–52.05 / 45.82–51.34 / 47.66–52.99 % |
| shaper, nominal sample | tt / ss / ff | commit cb5495f (scratch copy): duty 49.69 / 48.78 / 50.46 % | duty 49.72 / 48.78 / 50.58 % |
| logic | tt | failures 0, 25 cases | failures 0, 25 cases, on band tables regenerated from this commit's vco, pfdcp and model runs |

At the four crossings (a scratch copy of signoff/crossings.toml with the model bench added; the
jitter before is the model bench on 71f15d2, the blocks of doc/crossings.md's first table, and
after on 2082d33, both rerun with the gain as above):

| bench | figure | before (doc/crossings.md) | after |
|---|---|---|---|
| vco | overlap at ff_hot_low (row ≥ 30 %) | 61.6 % | 61.5 % |
| startup | start from the DC point at ss_cold (row ≤ 100 ns) | 2.88 ns | 2.88 ns |
| startup | start after en at ss_cold (row ≤ 220 ns) | 105.24 ns | 45.76 ns |
| model | crossover, least / greatest | 0.561 / 0.998 MHz | 0.564 / 1.003 MHz |
| model | phase margin, least | 45.3° (ff_cold_highrc, vhi) | 49.5° (ff_cold_highrc, vhi) |
| model | random jitter ss_cold / ff_hot_low / ss_hot_lowrc / ff_cold_highrc | 35.94 / 28.59 / 28.23 / 32.84 ps | 14.01 / 17.45 / 13.56 / 15.13 ps |

The case beyond the crossings, ss −40 °C 1.8 V with high R and C, gave a phase margin of 48.8° at vhi
(44.5° before) and 51.4° at the lock point.

Every row of signoff/pll.limits.toml other than jitter that was met stays met on these runs, and the reset
pulse's margin (a budget not yet met) is where it was. The static phase error of the settling run moved from 0.13 / −1.02 /
−1.58 ps to −0.08 / −1.22 / −1.64 ps, so the goal static_phase_error_ps (max |spe_loop| + 3 max
spe_mismatch) moves from 12.92 to 12.98 ps.

Decision: taken. The band tables of the logic's plant were regenerated (benches/logic/*_tt.txt,
*_ss.txt, *_ff.txt and bands.svh, with the recipe of `make logic-bands` on the runs above) and the
logic bench passes on them.
