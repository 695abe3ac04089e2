# Static phase error

The goal static_phase_error_ps is max |spe_loop| + 3 max spe_mismatch over tt, ss and ff, with a
stretch of 15 ps. The parts and the runs behind them are in doc/static_phase_error.md. Every figure
here is from the schematic, except the drawn pump's, which is its extraction.

| attempt | change | spe_loop tt / ss / ff, ps | spe_mismatch tt / ss / ff, ps | goal, ps | runs |
|---|---|---|---|---|---|
| before | | 7.60 / 8.38 / 5.30 | 3.69 / 4.52 / 3.07 | 21.9 | loop bench (run settle), CI run of 5be898d; pfdcp, CI run of 31d8e20 |
| 1a | detector's input inverters 10.08/1.26 um (were 2.52/5.04); retimer's output buffered by 2/4 and 4/8 um inverters; the settling run's div ramps take the transistor divider's 10-90 % edges from run inlock | 0.01 / -1.48 / -1.13 | | | loop bench at tt, ss, ff |
| 1b | as 1a, and the detector's reset NAND as two stacks in opposite order | 0.41 / -0.99 / -0.98 | 3.71 / 4.39 / 2.92 | 14.2 | loop bench at tt, ss, ff; pfdcp, 30 samples at tt, ss, ff |
| 2 | the idle buffer's systematic offset cancelled (analysis only; cp_ugb is not changed here) | estimate 1.32 / 0.17 / -0.40 | | | cp bench with a cancelling source, scratch copy |
| 1b on the drawn pump | 1b on a scratch copy of commit dc47931 (next section) | -0.88 / -3.16 / -2.49 | 3.53 / 4.25 / 2.72 | 15.9 | loop bench and pfdcp there |
| 3 | 1b on the drawn pump with cp_ugb's XM5 at w = 20 um (attempt 2 applied, cp_ugb redrawn) | 0.13 / -1.02 / -1.58 | 3.13 / 3.78 / 2.43 | 12.9 | CI run of commit 4c4b6e4 (loop bench run settle, pfdcp 30 samples, goals check) |

## 1. The detector's input edges

The parts showed the loop bench's +5 to +8 ps to be the detector's delay difference between the
reference's edge and the stand-in's ideal 60 ps div ramp, while the retimer's own 180-240 ps edge
would have given -14 to -35 ps on transistors. The detector's input inverters were made to switch
near the NMOS threshold, which cut the delay's dependence on the input's edge about fivefold at tt;
the retimer's output was buffered so that div rises about as fast as the reference (72, 86 and 60 ps
from 10 to 90 % against the reference's 82 ps); and the loop bench now gives its stand-in the divider's
measured edges (div_rise_ps 80.0, 95.3 and 63.6 ps at tt, ss and ff in run inlock). Run 1a left
-0.64 ps of the detector's own reset gate, which 1b removed.

Other rows of signoff/pll.toml, run again on design 1b at tt, ss and ff, are met:

| bench | figures, tt / ss / ff |
|---|---|
| vco | band_low 371.3 / 333.7 / 450.5 MHz, band_high 1115.5 / 944.9 / 1366.1 MHz, overlap 78.2 / 72.3 / 80.8 % |
| model | crossover 0.677-0.941 / 0.615-0.805 / 0.725-1.015 MHz, phase margin at least 47.2 / 47.3 / 47.6°, lock time 3.45 / 4.70 / 2.20 µs, spur -78.4 / -81.5 / -79.9 dBc, random jitter 13.53 ps at tt (estimate from device noise; the ss stretch row stays missed at 16.82 ps) |
| loop | lock_err 1.05 / 1.14 / 0.51 ps, fout 640.0000 / 640.0003 / 640.0002 MHz, model_agreement 1.47 / 1.15 / 1.68 %, power 5.38 mW at tt |
| pfdcp | window 0.30-1.40 V at every corner and sample, reset 305-310 / 394-401 / 229-233 ps over the samples |

The shaper, startup, vmon and divider benches were not run again: the retimer's clock input and the
shaper's load are unchanged, and the new buffer only drives div.

## 2. The idle buffer's offset (not applied)

cp_ugb's systematic offset is 0.567, 0.610 and 0.519 mV (idle above vctrl) at the lock points, and
cancelling it with a series source moves the pump's part by +0.91, +1.16 and +0.58 ps (cp bench at
the lock point, scratch copy). Widening cp_ugb's XM5 from w = 12 to w = 20 um (m = 2, l = 1) brings
the offset to 0.017, -0.029 and 0.055 mV, and the buffer's answer to a 10 mV step of vctrl keeps its
shape (overshoot 1.31, 1.41 and 1.35 mV against 1.47, 1.61 and 1.49 mV; within 1 mV after 25.4,
31.2 and 19.2 ns against 23.7, 29.0 and 18.1 ns) (scratch decks of cp_ugb with the bias block).
Added to run 1b, the loop would sit near +1.32, +0.17 and -0.40 ps: the largest moves from ss to tt
and does not fall, so on this pump the change is not needed for the goal; on the drawn pump it is
(next section).

## On the drawn pump

The figures above are on the pump of commit 5be898d (schematic). A scratch copy of commit dc47931,
whose pump is drawn (S3 and S4 at l = 0.35 um, simulated as extracted with merged fingers), with
this design's pfd, retime and loop bench applied, gave:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| spe_loop, ps | -0.88 | -3.16 | -2.49 | loop bench, run settle |
| spe_mismatch, ps | 3.53 | 4.25 | 2.72 | pfdcp, 30 samples |
| pump alone at the lock point, vctrl held, ps | -3.18 | -4.30 | -3.64 | bench cp, `--at vcontrol` |
| the same with the idle buffer's offset (0.448, 0.431, 0.442 mV) cancelled, ps | -2.06 | -3.17 | -3.05 | bench cp with a cancelling source, scratch copy |

The goal there is 3.16 + 3 × 4.25 = 15.9 ps, against 19.5 ps for that commit alone (its CI run:
spe_loop 5.72, 6.08 and 4.70 ps, spe_mismatch at most 4.47 ps). The drawn pump's own offset is
1.7 to 3.2 ps more negative than the schematic's. Cancelling the idle buffer's offset (attempt 2,
XM5 at w = 20 um, which the drawn pump would need redrawn) would move the loop by about +1.12,
+1.13 and +0.59 ps, to about +0.24, -2.03 and -1.90 ps, and the goal to about 14.8 ps.

## The buffer's offset on the drawn pump (attempt 3)

XM5 at w = 20 um was drawn (layout/cp.py, DRC and LVS clean) and the bench cp gives -2.45, -2.89 and
-2.67 ps at Vmid (tt, ss, ff) where the drawn pump gave -4.00, -4.43 and -3.53 ps before. In the CI
run of commit 4c4b6e4 the goal is 12.92 ps, with the stretch margin +2.08 ps.

## Left to try

- pfdcp's offset is the zero-skew charge over the plateau current of the side that must lead, but
  the charge grows 1.08-1.11 times as fast as that current near zero skew (charge at five skews with
  the meter integrated on a capacitor, scratch copy of pfdcp at Vmid), and integ() of the meter's
  branch current moved with the time step in the cp bench by up to 3 ps (doc/failures.md). A search
  with the integrated meter, as in benches/cp.sp, would read the σ about a tenth lower.
- The loop bench's settling run stops when the mean of ten cycles moves by 0.25 ps; at ss about
  0.34 ps was still to settle in run 1b.
