# Design failures: the closed loop and its bench (schematic, ngspice)

## Behavioural first loop: stand-ins swapped for transistors one at a time
Each row is `make behavioural BEHAVIOURAL=...` (benches/loop.py --standalone, tt, whole closed run
of 100 reference cycles from the 5 ns step), with the blocks as they stood at the time of the run
(first cuts still moving). Stand-ins: benches/behavioural/.

| stand-ins | on transistors | lock_err_ps | spe_ps | fout_mhz | closed run |
|---|---|---|---|---|---|
| pfd, cp, bias, lpf, vhold, vco, shaper, outbuf, divider | none | 12.76 | 8.67 | 640.0018 | 48 s |
| pfd, cp, vco, shaper, outbuf, divider | lpf, vhold, bias | 12.97 | 10.02 | 640.0040 | 150 s |
| cp, vco, shaper, outbuf, divider | + pfd | 11.09 | 9.83 | 640.0014 | 384 s |
| vco, shaper, outbuf, divider | + cp (cp_drv, cp_core, cp_ugb) | 12.09 | 9.96 | 640.0023 | 925 s |

Each swap locked; none failed. The stand-in loop confirmed Icp = 100 µA, Kv = 157 MHz/V and the
planned filter: the 5 ns step settled to 100 ps in about 2 µs, as the linear loop of architecture
section 3 predicts (2.0 µs). The last swap, the oscillator path, goes straight into the loop bench
(all blocks on transistors) and is recorded in the README's results and docs/timing.md.

## Whole transistor loop too slow for one run a corner
- Symptom: 0.5 µs of the whole deck took 237.5 s at tt; a whole loop from the 5 ns step (about
  6.5 µs) would take 50-60 minutes a corner (docs/timing.md).
- Cause: 313 BSIM4 devices at about 7 ms a time point, 35 time points a ns (50 steps a 640 MHz cycle);
  reltol = 1e-4 doubled it with rejected steps.
- Fix: reltol left at ngspice's default (1e-3; the step is held by the 50-a-cycle limit), and the
  specification's split for runs over 30 minutes: transistor runs for band search, preset, open run
  and 20 cycles in lock; the settling run with the oscillator path fitted at the corner.

## Settling deck: two sources with one name
- Symptom: the settling run stopped at once: "rb0 b0 0 1e9 ... device already exists".
- Cause: the band bits' terminations in the settling deck reused the names of the bench's band-bit
  resistors.
- Fix: named rterm0..2.

## Run started in lock began 1 µs late
- Symptom: the run started in lock simulated 2.07 µs for 20 reference cycles.
- Cause: its reference was placed after the open run's last /32 edge, so it idled through the open run
  again.
- Fix: the reference follows the third /32 edge; 20 cycles in lock take 1.13 µs.

## Filter designed for the planned Kv, oscillator gain 1.5 times that
- Symptom: the oscillator's Kv in the lock band at tt is 216-242 MHz/V (benches/vco.sp), against the
  157 MHz/V the filter was derived from: loop gain 1.46 times nominal, past the 1.35 budget.
- Cause: the ring's f(I) is steeper than planned.
- Fix: the filter redesigned from the measured Kv (230 MHz/V) and Icp (97.8 µA) at tt: R 7.63 kΩ,
  C1 103.7 pF, C2 6.9 pF (spice/lpf.spice). Kv still spreads from 123 (ss) to 380 MHz/V (ff), which
  the crossover and phase margin rows (model, not built yet) will judge.
