# Static phase error

The static phase error is the mean of e = t_div - t_ref in lock, each edge taken where ref and div
cross VDD/2 at the detector's pins, positive when div lags. In lock the pump's net charge over a
reference cycle is zero, so

    e = s_pump + (D_ref - D_div) + e_leak + e_settle

where s_pump is the skew of dn's leading edge against up's at which the pump's charge is zero at the
lock point's vctrl, D_ref and D_div are the detector's delays from its ref and div pins at VDD/2 to
up and dn at VDD/2, e_leak is the skew that replaces the charge vctrl leaks each cycle, and e_settle
is the part of the loop bench's figure that its settling run has not yet settled. The detector's
delay difference has two causes: the edges that reach its pins (the reference through its 200 ohm
source with 100 ps edges, div from the retimer's output) and its own paths.

The row spe_loop is the loop bench's spe_ps (run settle): the pump side on transistors and the
oscillator path a stand-in fitted at the corner, so D_div there is set by the stand-in's div edge.
The goal static_phase_error_ps adds three times the σ of the pfdcp bench's offset over mismatch.

## Parts

Every figure is from the schematic (ngspice with the kit's models) at the lock point's vctrl of the
loop bench's preset: 0.7953 V (tt), 0.7853 V (ss) and 0.8303 V (ff). "Before" is the design of
commit 5be898d, "after" that of commit 3b9a0d2. The pump did not change, so its rows hold for both.

| part | corner | before, ps | after, ps | run |
|---|---|---|---|---|
| pump alone, vctrl held by the meter, pulses from kit gates | tt | -1.51 | -1.51 | bench cp, `--at vcontrol=0.7953` |
| | ss | -1.13 | -1.13 | bench cp, `--at vcontrol=0.7853` |
| | ff | -2.36 | -2.36 | bench cp, `--at vcontrol=0.8303` |
| of which the idle buffer's offset (0.567, 0.610, 0.519 mV) | tt | -0.91 | -0.91 | bench cp with a source cancelling the offset in series with cp_ugb's output, scratch copy |
| | ss | -1.16 | -1.16 | the same |
| | ff | -0.58 | -0.58 | the same |
| detector and pump, vctrl held, ref and div driven alike (200 ohm, 100 ps, 10 fF) | tt | | -1.21 | pfdcp's charge run at the lock point with the meter integrated, skews of -10 to +10 ps, scratch copy |
| | ss | | -1.05 | the same |
| | ff | | -2.26 | the same |
| detector and pump on the free filter, meter between pump and filter, driven alike | tt | -0.78 | -0.13 | the same with vctrl on the filter from .ic, scratch copy |
| | ss | -0.69 | -0.17 | the same |
| | ff | -1.41 | -1.22 | the same |
| detector's own paths, ref and div driven and loaded alike | tt | -0.64 | 0.00 | bench edges, detector_part_ps |
| | ss | -0.66 | 0.00 | the same |
| | ff | -0.54 | 0.00 | the same |
| detector's delay difference, the settling run's drives (stand-in's div ramp) | tt | +8.03 | +0.51 | the detector between the loop bench's reference and a linear div ramp of 48 ps (before) or of the transistor run's 10-90 % rise (after), scratch copy of bench edges |
| | ss | +8.49 | -1.31 | the same |
| | ff | +6.79 | +0.48 | the same |
| detector's delay difference, div from the retimer | tt | -21.42 | +1.49 | bench edges, edge_part_ps + detector_part_ps |
| | ss | -35.15 | +0.66 | the same |
| | ff | -13.62 | +0.99 | the same |
| leakage on vctrl (0.4 pA, 121 pA out of vctrl, 0.5 pA) | tt | 0.00 | 0.00 | operating point of pfd, cp, bias, vco_vi, lpf, vhold (hold low) and vmon, scratch deck |
| | ss | +0.07 | +0.07 | the same |
| | ff | 0.00 | 0.00 | the same |
| not yet settled in the loop bench's last 20 cycles | tt | +0.89 | +0.26 | loop bench, run settle: geometric extrapolation of the last four means of ten cycles |
| | ss | +0.25 | +0.34 | the same |
| | ff | +0.01 | 0.00 | the same |

The pump's part in the loop is the free-filter row less the detector's own paths. Holding vctrl
with a source moves it by about -1 ps (-1.08, -0.88 and -1.04 ps after), so the cp bench and the
pfdcp bench, which hold vctrl as their rows ask, read about 1 ps more negative than the loop sees.
The cp bench's rows differ from the detector-driven ones by -0.30, -0.08 and -0.10 ps, which comes
with its pulses: made by kit gates, they are longer than the detector's reset (337, 448 and 256 ps
against 310, 402 and 235 ps in lock).

## Sum against the loop

| | tt | ss | ff | run |
|---|---|---|---|---|
| sum of the parts for the settling run, before | 8.78 | 8.78 | 5.93 | rows above |
| spe_ps, before | 7.60 | 8.38 | 5.30 | loop bench, run settle, CI run of 5be898d |
| not attributed, before | -1.18 | -0.40 | -0.63 | |
| sum of the parts for the settling run, after | +0.64 | -1.07 | -0.74 | rows above |
| spe_ps, after | +0.41 | -0.99 | -0.98 | loop bench, run settle, commit 3b9a0d2 |
| not attributed, after | -0.23 | +0.08 | -0.24 | |
| estimate for the whole transistor loop, before | -21.6 | -35.1 | -14.5 | free-filter pump, retimer's delay difference, leakage |
| estimate for the whole transistor loop, after | +1.36 | +0.56 | -0.23 | the same |

Before, the settling run's stand-in gave div an ideal 60 ps ramp, so the loop bench read +5 to +8 ps
where the detector driven by the retimer would lock 14 to 35 ps the other way (doc/failures.md).
The largest part left is the pump at ff (-1.22 ps on the free filter). With vctrl held, the idle
buffer's offset gives -0.91, -1.16 and -0.58 ps of the pump's -1.51, -1.13 and -2.36 ps; the rest
is not split further here.

## Mismatch and the goal

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| spe_mismatch (σ of pfdcp.offset_ps, 30 samples), before | 3.69 | 4.52 | 3.07 | pfdcp, CI run of 31d8e20 (same blocks as 5be898d) |
| spe_mismatch, after | 3.71 | 4.39 | 2.92 | pfdcp, 30 samples, commit 3b9a0d2 |
| σ of dn's lead over up at the detector's outputs, ref and div driven alike, before | 1.29 | | | scratch deck, pfd loaded by cp_drv, 30 samples |
| the same, after | 0.76 | | | the same |

static_phase_error_ps = max |spe_loop| + 3 max σ: 8.38 + 3 × 4.52 = 21.9 ps before, and
0.99 + 3 × 4.39 = 14.2 ps after, within the 15 ps stretch by 0.8 ps. With the settling run fully
settled at ss (-1.33 ps by the extrapolation above) it would be 14.5 ps. The σ is the pump's for the
most part: the detector's share fell from 1.29 to 0.76 ps at tt with the larger input NMOS.

These figures are on the pump of commit 5be898d (schematic). On the drawn pump the pump's part is
1.7 to 3.2 ps more negative and the goal about 15.9 ps (doc/attempts/static-phase-error.md); the
loop, pfdcp and cp benches give the figures again whenever the pump changes.
