# Hold over temperature and jitter at the hot crossing

One band search at either end of −40 to 125 °C must leave the lock point at least 50 mV inside
vmon's trip points after the die moves to the other end (rows hold_margin, usable_top and
usable_bottom in signoff/temperature.toml), and random jitter must stay within 15 ps at ff and at
the crossings (rows jitter_fast, jitter_cold and jitter_hot). On the blocks as committed the ring
runs 17 to 24 % faster at 125 °C than at −40 °C at fixed vctrl (the drift table in
doc/crossings.md), so the hold rows are missed at ss, and jitter at ff 125 °C 1.71 V sits at the
limit (15.00 ps on the CI record of those blocks, 14.95 ps in the CI run of e7e6461). Three designs were tried. None of them is in the blocks: each missed rows that the
committed blocks meet, and the last one needs more work than was done on it.

Figures are from ngspice on the schematic. "Scratch deck" means the ring with vco_vi alone, band 3,
vctrl from a source, each output loaded with 15 fF, the frequency read at the ring over 20 cycles
after 150 ns. In the first two attempts the scratch decks' ss and ff library files took the
resistor and capacitor corners from the kit's rescap files but the nominal resistor parameters; the
third attempt's decks use the sign-off headers. Drift is f at 125 °C over f at −40 °C, less 1, at
the vctrl named (Vmid is 0.85 V at 1.8 V).

## What the ring does today

| scratch deck, committed blocks | 0.6 V | 0.85 V | 1.05 V |
|---|---|---|---|
| tt | +37.9 % | +23.0 % | +15.6 % |
| ss (1.71 V) | no reading at −40 °C | +27.7 % | +20.2 % |
| ff (1.89 V) | +28.3 % | +15.3 % | +8.7 % |

Two causes add. The four stages alone at a fixed control current of 449 µA run 661 MHz at −40 °C
and 776 MHz at 125 °C (+17 %), because the diode loads' Vsg, which sets the swing, falls hot (the
low level is 0.97 V cold and 1.15 V hot). vco_vi's current at 0.85 V rises 7.5 % over the range,
because the native follower's intercept falls from +0.05 V to −0.11 V while res_high_po rises 9 %.
Both grow at low current, hence the larger drift at low vctrl.

## Attempt 1: narrower diode loads (the ring's swing)

The diode and cross-coupled loads were narrowed at the same ratio (0.43), so that their overdrive,
which rises hot, makes up a larger share of the swing.

| diode / cross-coupled width, µm | drift at 0.85 V, tt / ss / ff | start at ss −40 °C 1.71 V | jitter at ff 125 °C 1.71 V (model bench) |
|---|---|---|---|
| 30 / 13 (committed) | +23.0 / +27.7 / +15.3 % | met | 15.00 ps (CI record) |
| 7.5 / 3.25 | +15.7 / +19.5 / +11.1 % | 10.96 ns | 14.06 ps (ring 13.53) |
| 6 / 2.6 | +13.2 / +17.0 / +8.9 % | band 7 does not start in 45 ns | 13.31 ps (ring 12.77) |
| 3.6 / 1.56 | +4.3 / +8.9 / +2.4 % | band 7 does not start in 45 ns | not run |

Narrow loads cut the drift and the hot jitter, but at high current the output's common mode falls
to about 0.8 V at ss −40 °C 1.71 V, the tails leave saturation, and the ring's DC point stops being
unstable: below 7.5 µm band 7 does not start, and at 7.5 µm band 7 stops above 1.07 V at that
corner once vco_vi is changed as in attempt 2. At 7.5 µm the model bench gave 9.62, 10.63 and 9.96 ps
at tt, ss and ff and 8.54 ps at ss −40 °C 1.71 V, with crossover and phase margin met. The drift
alone is still 2 to 4 times the aim of ±4 %.

The 7.5 / 3.25 µm loads were tried again alone on the 23-unit tail (commit 363534d's blocks
otherwise; signoff sim at one corner each, schematic, pump extracted): band rows met at tt, ss and
ff (band_low 376.8 / 337.5 / 456.7 MHz, band_high 1285.8 / 986.6 / 1659.9 MHz, overlap at least
76.6 %), duty met (46.01 % at ss, 3σ of 30 samples), start at ss_cold 9.84 ns from DC and 43.5 ns
after en, and jitter 13.85 ps at ff 125 °C 1.71 V; but on the hold bench at ss −40 °C 1.71 V band 7
gave no reading 50 mV below vhi (1.04 V), so usable_top had no figure there.

Loads of 15 / 6.5 µm on the same blocks made the ring faster for its current: hold_margin at ss
−40 °C 1.71 V rose to −74.0 mV (−195.8 on the blocks) and usable_top there to 837.3 MHz, but
usable_bottom at ff 125 °C 1.89 V rose to 641.3 MHz (at most 593) and jitter at ff 125 °C 1.71 V
to 15.14 ps, since the ring then runs less current for 640 MHz. Duty (46.95 % at ss), the band rows
at ss, start at ss_cold and the model bench's rows at tt were met. Taking the bands back down needs
fewer tail units, which lowers the current further, so the loads stay at 30 / 13 µm.

## Attempt 2: a copy of the constant-gm current taken from the tail diode

With the loads at 7.5 µm, vco_vi's native at 4 of its 14 fingers (higher current density, so its
Vgs falls less hot) and 14 copies of the bias core's 10 µA unit sunk from ntail (the core's current
rises 62 % from −40 to 125 °C), the tail diode carries g − x and the pump's reference stays a copy of
it. The hold bench gave: ss 125 °C, band searched at −40 °C drifting +0.8 %, hold_margin
231.7 mV; ff 125 °C 1.89 V, band 1 drifting −9.2 %, 139.1 mV. It failed at ss −40 °C: band 7 gave no
/32 edge above 1.07 V, and band 7 at Vmid reached only 610 MHz there, so the search could not
reach 640 MHz. The vco bench at ss found no /32 period in bands 0 to 2 at 0.5 V within its bound.

The copy goes as 1/(µ·R²) and g as 1/R, so the compensation depends on the resistor corner: at tt
with 14 copies, R high gave +5.9 % and R low −9.4 % at 0.85 V (scratch decks on the sign-off
corners' resistor files), a spread of 15 points. The review of this change (doc/design_review.rst,
H1, H2 and H6) had shown the same hazard on paper, and the loss of current at vlo.

## Attempt 3: a threshold replica in vco_vi

A second native follower with its own res_high_po degeneration (3.5 R_vi) sits at tref = VDD / 10
from an xhigh_po divider inside vco_vi; its current, mirrored a = 1.6 times and filtered (0.5 MΩ
and 3.6 pF, 2 µs), is sourced into the PMOS mirror's diode. The tail diode then carries
(vctrl − a·tref + (a − 1)·Vgs) / R_vi: every term goes as 1/R_vi, and the effective threshold rises
hot by (a − 1) times the native's fall in Vgs. Loads 15 / 6.5 µm, tail diode 37 units, the pump's
reference two thirds of a unit.

| scratch deck, sign-off headers | 0.6 V | 0.85 V | 1.1 V |
|---|---|---|---|
| tt | +2.6 % | −0.8 % | −3.6 % |
| tt, R and C high | +4.5 % | +0.8 % | −2.0 % |
| tt, R and C low | +0.4 % | −2.7 % | −5.4 % |
| ss (1.71 V, R and C high) | +2.3 % | +1.1 % | +0.1 % |
| ff (1.89 V, R and C low) | +2.9 % | −3.8 % | −7.8 % |

This meets the aim of about ±4 % at Vmid at every process and resistor corner tried. On the benches
(a = 1.6 with tref = VDD / 7 and a = 1.71 first, then the design above):
- hold at ss 125 °C 1.71 V: the band searched at −40 °C drifts −1.6 %, hold_margin 211.3 mV,
  usable_top 896.4 MHz;
- vco bench: every band row met at tt, ss and ff (band_low 262.6 / 212.9 / 340.1 MHz,
  band_high 1252.7 / 994.9 / 1589.5 MHz, overlap at least 90.3 %);
- model bench: crossover 0.506–0.959 MHz at tt and 0.441–0.802 MHz at ss, below the row's 0.5 MHz
  at vlo, because the curve is now steeper (f at vlo 380 MHz at tt) and the loop gain goes as f;
  jitter 10.9 ps at tt, 13.0 ps at ss and 16.3 ps at ff 125 °C 1.71 V, with the control path at
  6.2 to 8.1 ps (3.7 ps before): the tail diode now carries g − x, about half of g, so the control
  path's noise is larger relative to it (the tail diode XNT alone 5.05 ps at tt);
- at ss −40 °C 1.71 V bands 4 and 5 give no /32 edge above about 1.17 V (893 MHz): the first
  divide-by-2 stage's limit there is crossed because the ring no longer slows when cold, so the
  model and hold benches fail at that corner;
- the hold bench at ff −40 and 125 °C did not finish within the bench's 30 minutes.

What it still needs: the loop gain raised about 15 % at vlo (the pump's reference share or the
filter), the control path's current raised for its noise (the tail diode's share of g − x), the
divider's first stage faster at ss −40 °C or the top bands' range lowered, and the hold bench's
reach above vhi limited to what the product visits.

## State

The blocks keep the ring as it was, with one change: the always-on tail went from 24 to 23 units
(commit 80a614b), because usable_bottom was 593.2 MHz at ff 125 °C 1.89 V against at most 593. On
the hold bench (make hold20 at 80a614b, table in doc/crossings.md) usable_bottom is 580.2 MHz there
and usable_top at least 716.4 MHz, both met at every corner of the 20. hold_margin is met at ff
1.89 V alone (111.5 and 78.7 mV); in signoff/temperature.toml it gives −195.8 mV at ss −40 °C and
−48.9 mV at ss 125 °C, so it stands in signoff/pending. The logic testbench's full-range warm-up and
cool-down cases at ss and ff use the hold bench's drift figures: both ff cases hold lock with one
search, and both ss cases are listed misses (the ring, not the logic, is short there).
