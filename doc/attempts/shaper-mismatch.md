# The duty cycle's spread over mismatch

The block's budget is a 3σ spread of at most 1.5 % on the duty at clk_out (the locked row duty,
45-55 % for mean ± 3σ, is met with room). Every figure here is from the schematic (the benches that
hold the pump use it as extracted); the duty is from the shaper bench (30 samples, ngspice, the
kit's threshold mismatch); "spread" is 3σ, half the distance between mean − 3σ and mean + 3σ.

| attempt | change | spread tt / ss / ff, % | mean tt / ss / ff, % | shaper power at tt, mW | runs |
|---|---|---|---|---|---|
| before | | 2.57 / 2.77 / 2.67 | 49.48 / 48.58 / 50.29 | 0.290 | CI run of commit 4c4b6e4 |
| 1 | path and blending inverters 1.2/3.6 um (were 0.6/1.8 um) | 2.12 / - / - | 49.60 / - / - | 0.388 | shaper bench at tt, 2026-12-21, on commit cb5495f with the change |
| 2 | as 1, and the PMOS pairs w = 20 um (were 6 um) | 1.46 / 1.60 / 1.84 | 49.49 / 48.98 / 49.88 | 0.419 | shaper bench at tt, ss and ff, 2026-12-21, on commit cb5495f with the change |

Attempt 1 was run at tt only and carried into attempt 2, which is taken. The budget is met at tt only; at ff about two thirds of the remaining variance
comes from the ring's own mismatch, which no size in the shaper, outbuf or divclk removes (below).

## Where the spread comes from

The kit's mismatch model moves each device's threshold only, with σ = A/√(W·L), A = 3.36, 5.86 and
10.89 mV·µm for nfet_01v8, pfet_01v8 and pfet_01v8_lvt. For nfet_01v8 the kit also scales the
whole shift by a geometry factor, 3.16 at 0.6/0.15 µm, so the small inverters' NMOS had σ = 35 mV.

The sensitivity of the duty to each device's threshold was read at tt without mismatch, one device
at a time moved by ±1σ through a source in series with its gate (scratch copies of the shaper
bench's deck, 2026-12-21, run without the sign-off's start-up file; the nominal duty agreed with the sign-off's run, 49.683 against 49.686 %). Summed in quadrature, the shaper and outbuf give σ = 0.83 %, against
0.86 % from the 30 samples of the CI run, so the rest of the deck adds little at tt.

| devices | σ, mV | duty per σ, % | share of the variance |
|---|---|---|---|
| PMOS pairs' bias-side devices (MPA1, MPB1) | 7.5 | +0.44, −0.39 | 50 % |
| path inverters' NMOS (MNA4, MNB4) | 35.3 | +0.37, −0.24 | 28 % |
| blending inverters' NMOS (MNX1, MNX2) | 35.3 | +0.18, −0.12 | 7 % |
| PMOS pairs' output-side devices (MPA2, MPB2) | 7.5 | −0.13, +0.11 | 4 % |
| path inverters' PMOS (MPA4, MPB4) | 11.3 | +0.13, −0.10 | 4 % |
| outbuf's first stage (MN1, MP1) | 20.4, 10.7 | +0.10, +0.06 | 2 % |
| NMOS pairs, tails, output inverters, the rest of outbuf | | at most 0.08 each | 5 % |

The PMOS pair runs near its threshold at the ring's common mode (about 1.26 V), so it carries most
of the amplifier's gain and its threshold acts both as the pair's offset and, through vba, on the
tails. The NMOS pairs, which the cell's notes named as the main source, contribute under 1 %.

## 1. The path and blending inverters

Doubling the inverters' widths halves their NMOS's σ (17.2 mV, the geometry factor 2.17) and loads
oa and ob about 40 % more. Sensitivities from the same scratch method: MNA4 0.17 % per σ (was
0.37), MNX1 0.09 (was 0.18), while the PMOS pair's output side rose to 0.21 (was 0.13) on the
slower oa. Estimated spread 2.2 %, measured 2.12 % at tt. The ring's load is unchanged. The shaper's
power rises by about 0.1 mW, from the blend's crowbar current. Not enough alone; it is kept in
attempt 2.

## 2. The PMOS pairs' area

With the pairs at w = 12 um the bias-side sensitivity fell from 0.44 to 0.22 % per σ (scratch
method at tt), faster than the 1/√area of σ alone, because the output side's share fell too. The
pairs were taken to w = 20 um (7 um², σ = 4.1 mV), together with attempt 1. This adds about 10 um²
of gate on each ring output (two pair devices a node), so the ring is slower: band 2 at vmid at tt
read 671 MHz at w = 12 um against 678 MHz before.

Rows run again on attempt 2 (2026-12-21, this design on commit cb5495f; vco and model with
--samples 0 in make logic-bands' runs), against the CI run of commit 4c4b6e4:

| bench | corner | figures | before |
|---|---|---|---|
| shaper | tt, ss, ff, 30 samples | duty 48.03-50.96, 47.38-50.58, 48.04-51.72 % | 46.91-52.05, 45.81-51.34, 47.63-52.96 % |
| vco | tt | band_low 362.1, band_high 1086.3 MHz, overlap 77.4 % | 371.3, 1115.5 MHz, 78.2 % |
| vco | ss | 323.3, 922.5 MHz, 71.7 % | 333.7, 944.9 MHz, 72.3 % |
| vco | ff | 440.4, 1334.7 MHz, 79.7 % | 450.5, 1366.1 MHz, 80.8 % |
| model | tt | crossover 0.663-0.921 MHz, phase margin at least 47.65°, lock 3.45 µs, spur −85.7 dBc, random jitter 13.33 ps (estimate from device noise) | 0.677-0.941 MHz, 47.15°, 3.45 µs, −84.0 dBc, 13.52 ps |
| model | ss | 0.603-0.789 MHz, at least 47.80°, 4.7 µs, −93.4 dBc, jitter_slow 16.23 ps (stretch, still missed) | 0.615-0.805 MHz, 47.25°, 4.7 µs, −89.6 dBc, 16.81 ps |
| model | ff | 0.708-0.986 MHz, at least 48.02°, 2.1 µs, −88.4 dBc | 0.725-1.015 MHz, 47.57°, 2.2 µs, −81.6 dBc |
| loop | tt | lock_err 0.432 ps, fout 640.0001 MHz, spe_loop −0.237 ps, model_agreement 1.48 %, power 5.591 mW | 0.405 ps, 640.0002 MHz, 0.133 ps, 1.29 %, 5.386 mW |
| loop | ss | 1.654 ps, 640.0002 MHz, −1.574 ps, 1.46 % | 1.214 ps, 640.0003 MHz, −1.02 ps, 1.64 % |
| loop | ff | 1.619 ps, 639.9999 MHz, −1.495 ps, 1.55 % | 1.773 ps, 640.0000 MHz, −1.583 ps, 1.59 % |
| crossings vco | ff_hot_low | overlap 60.9 % (row at least 30), band_low 497.3, band_high 1231.7 MHz | 61.6 % |
| crossings startup | ss_cold | start_worst 3 ns, en_start 105.44 ns | 2.88, 105.24 ns |

The ring is about 2.5 % slower for the same band and vctrl, and the loop's power rises by 0.21 mW
at tt, 0.13 mW of it in the shaper (0.290 to 0.419 mW, above the plan's 0.3 mW share). The band
tables of the logic's plant (benches/logic/*.txt, bands.svh) were regenerated from make
logic-bands' runs (the recipe stopped after ss's model run, doc/failures.md, and its remaining
steps were run by hand), and the logic bench still passes (failures 0, cases 25).

At ff the scratch method on attempt 2 gives σ = 0.37 % for the shaper and outbuf together, while
the 30 samples give 0.613 %. The ring's devices make the rest: an offset of the last stage is an
offset at the shaper's input. Its diode load XM3 moves the duty by 0.21 % per σ (3.4 mV), and
stage 1's pair and diode loads by 0.09-0.11 % each (stages 1 and 4, pair and diode loads only,
were run). With four such stages the ring's part is about σ = 0.4-0.5 % at ff, a spread of
1.3-1.4 % before the shaper's own.

## Left to try

- Inverters at 2.4/7.2 um (a third attempt, estimated from attempt 2's sensitivities at ff, not
  run): the inverters' share at ff is about 0.066 of the 0.376 %² variance, and halving their σ on
  a slower oa would leave a spread near 1.77 % at ff and 1.37 % at tt, for about 0.1 mW more.
- outbuf's first stage carries under 2 % of the variance (0.10 and 0.06 % per σ at tt, 0.03 and
  0.04 at ff on attempt 2), so resizing it was not tried.
- A slow duty-correction loop (clk_out's average against VDD/2, fed back as an offset at the
  shaper's input) would remove the ring's and the shaper's offsets together; it is a new block.
- Larger diode loads in the last ring stage (vco_stage is one cell, so all four stages would change).
