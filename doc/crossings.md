# Crossings

The crossings are the four corners below, which the specification's ranges allow beyond tt, ss and
ff: slow and cold, fast and hot at low supply, and the passives against the transistors. Each
block's shortest bench runs once at each crossing, outside CI. The cases that failed there on the
first cut are rows of signoff/crossings.toml, each held at the crossing where it failed.

| corner | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | typical |
| ff_hot_low | ff | 1.71 V | 125 °C | typical |
| ss_hot_lowrc | ss | 1.71 V | 125 °C | low |
| ff_cold_highrc | ff | 1.89 V | −40 °C | high |

## Figures at the crossings

Two later resizes were run at the crossings on the benches they move: the control path at seven
times its current (vco, startup and model benches, commit 2082d33, doc/attempts/jitter-budget.md)
and the shaper's pairs and inverters (vco and startup benches, doc/attempts/shaper-mismatch.md).
The table below is the full set on the blocks before both.

Every figure is from the schematic (ngspice with the kit's models, the blocks of commit 71f15d2),
one run a bench and corner: `signoff sim CONFIG BENCH --corner NAME`, where CONFIG holds the four
corners above and the benches of signoff/pll.toml, and shaper and pfdcp run with `--samples 0` (one
nominal sample). The jitter rows are the model bench rerun on a copy of 71f15d2 with ntail's gain
read as it is since 48bc782 (doc/failures.md, the phase-domain model); the others are the first
runs, which the reruns repeat. A limit names its row in signoff/pll.limits.toml. Those rows are judged at tt, ss
and ff, so at a crossing they are a measure of margin; the jitter row holds at tt alone.

| figure | limit (row) | ss_cold | ff_hot_low | ss_hot_lowrc | ff_cold_highrc | bench |
|---|---|---|---|---|---|---|
| band 0 at the window's low end (0.5 V), MHz | ≤ 600 (band_low) | 249.7 | 518.3 | 389.2 | 379.6 | vco |
| band 7 at the window's high end (1.2 V), MHz | ≥ 680 (band_high) | 903.0 | 1272.2 | 1061.1 | 1154.3 | vco |
| least overlap of adjacent bands, % | ≥ 25 (band_overlap) | 90.6 | 61.6 | 72.6 | 81.0 | vco |
| band 0 at 0.5 / 1.2 V, MHz | | 249.7 / 509.4 | 518.3 / 751.2 | 389.2 / 634.6 | 379.6 / 696.9 | vco |
| band 1 at 0.5 / 1.2 V, MHz | | 274.1 / 577.9 | 607.9 / 869.1 | 456.5 / 731.6 | 439.9 / 805.7 | vco |
| band 2 at 0.5 / 1.2 V, MHz | | 301.8 / 639.9 | 677.3 / 960.7 | 506.4 / 805.8 | 482.4 / 882.8 | vco |
| band 3 at 0.5 / 1.2 V, MHz | | 329.7 / 697.6 | 732.9 / 1036.3 | 546.8 / 867.8 | 516.5 / 945.1 | vco |
| band 4 at 0.5 / 1.2 V, MHz | | 356.6 / 751.9 | 779.1 / 1102.5 | 582.6 / 922.4 | 546.7 / 1000.9 | vco |
| band 5 at 0.5 / 1.2 V, MHz | | 382.5 / 803.7 | 819.4 / 1163.0 | 616.0 / 969.8 | 574.6 / 1053.4 | vco |
| band 6 at 0.5 / 1.2 V, MHz | | 407.5 / 853.6 | 856.4 / 1219.9 | 648.4 / 1014.2 | 601.0 / 1104.4 | vco |
| band 7 at 0.5 / 1.2 V, MHz | | 431.8 / 903.0 | 891.2 / 1272.2 | 680.4 / 1061.1 | 626.2 / 1154.3 | vco |
| band nearest 640 MHz at vmid | | 6 | 0 | 2 | 1 | vco |
| that band at vmid, MHz | | 625.2 | 632.8 | 655.7 | 660.2 | vco |
| that band at vlo / vhi (0.31 and 0.64 of vdd), MHz | | 430.1 / 801.4 | 530.7 / 721.9 | 522.4 / 769.9 | 492.2 / 809.9 | vco |
| Kv at vlo / vmid / vhi, MHz/V | | 744 / 660 / 526 | 408 / 340 / 286 | 527 / 440 / 355 | 596 / 511 / 432 | vco |
| ring and vco_vi power in that band at vmid, mW | | 3.95 | 1.63 | 2.76 | 2.23 | vco |
| pump reference at vlo / vmid / vhi, µA | | 4.20 / 6.70 / 9.27 | 6.09 / 8.45 / 10.88 | 6.07 / 8.74 / 11.48 | 5.19 / 7.80 / 10.50 | vco |
| pump window clipped to 0.5 to 1.2 V, V | | 0.50 / 1.20 | 0.50 / 1.20 | 0.50 / 1.20 | 0.50 / 1.20 | vco |
| latest start from the DC point (16 cases), ns | | 2.88 | 2.48 | 2.80 | 1.64 | startup |
| start after en rises, band 0 at vmid, ns | | 105.24 | 85.92 | 85.12 | 88.36 | startup |
| ring set to 640 MHz ± 5 %, MHz | | 623.36 | 638.85 | 640.46 | 639.63 | shaper |
| duty at the 0.5 pF load, one sample, % | 45 to 55, ± 3σ (duty) | 49.69 | 50.06 | 48.75 | 50.51 | shaper |
| offset of zero net charge, one sample, ps | σ ≤ 10 (spe_mismatch) | −1.18 | −4.06 | −1.58 | −3.84 | pfdcp |
| pointwise window (ramp from 0.3 to 1.4 V), V | | 0.30 / 1.40 | 0.30 / 1.40 | 0.30 / 1.40 | 0.30 / 1.40 | pfdcp |
| Icp at vlo / vmid / vhi, µA | | 41.9 / 67.0 / 92.6 | 60.9 / 84.5 / 108.8 | 60.7 / 87.3 / 114.7 | 51.8 / 78.0 / 105.0 | pfdcp |
| up and dn mismatch at vmid, % | | 0.084 | 0.080 | 0.094 | 0.073 | pfdcp |
| reset pulse, ps | | 377 | 312 | 394 | 227 | pfdcp |
| up / dn current to 90 % at vlo, ps | | 201 / 293 | 182 / 272 | 218 / 321 | 125 / 197 | pfdcp |
| reset pulse beyond the later rise, ps | | 84 | 39 | 74 | 30 | pfdcp |
| lo asserts / releases, V | | 0.522 / 0.536 | 0.524 / 0.537 | 0.522 / 0.534 | 0.577 / 0.592 | vmon |
| hi asserts / releases, V | | 1.093 / 1.079 | 1.091 / 1.076 | 1.092 / 1.078 | 1.208 / 1.194 | vmon |
| lo / hi assert point over vdd | | 0.3052 / 0.6390 | 0.3063 / 0.6382 | 0.3055 / 0.6389 | 0.3053 / 0.6392 | vmon |
| lo / hi release point over vdd | | 0.3134 / 0.6313 | 0.3141 / 0.6295 | 0.3123 / 0.6305 | 0.3130 / 0.6317 | vmon |
| hysteresis lo / hi, mV | | 14.0 / 13.2 | 13.4 / 14.9 | 11.7 / 14.4 | 14.7 / 14.1 | vmon |
| assert point less its tap, lo / hi, mV | | −0.58 / 0.22 | 1.24 / −1.15 | −0.11 / −0.02 | −0.57 / 0.51 | vmon |
| vmon / vhold power, µW | | 13.2 / 113.1 | 15.3 / 104.6 | 16.6 / 123.7 | 15.9 / 119.9 | vmon |
| leakage into vctrl, vmon / vhold, pA | | 0.0 / 0.9 | 0.0 / 36.9 | 0.0 / 34.3 | 0.0 / 0.9 | vmon |
| hold from 0 V: time constant / time to 1 mV, µs | | 2.32 / 14.36 | 2.43 / 15.15 | 1.93 / 12.03 | 2.77 / 17.47 | vmon |
| lowest / highest input divided by 32, MHz | | 200 / 4000 | 600 / 6000 | 200 / 4000 | 200 / 6000 | divider |
| band picked at vmid, vctrl at 640 MHz (V) | | 7, 0.791 | 0, 0.840 | 2, 0.779 | 1, 0.858 | model |
| Kv, MHz/V, and Icp, µA, at the lock point | | 683, 65.6 | 326, 87.4 | 440, 84.8 | 510, 75.2 | model |
| crossover at the lock point / vlo / vhi, MHz | 0.5 to 1.25 (crossover) | 0.894 / 0.658 / 0.972 | 0.646 / 0.561 / 0.690 | 0.725 / 0.624 / 0.775 | 0.862 / 0.698 / 0.998 | model |
| phase margin at the same points, ° | ≥ 45 (phase_margin) | 49.0 / 51.9 / 47.7 | 51.1 / 51.7 / 50.5 | 48.7 / 48.9 / 48.4 | 48.5 / 51.8 / 45.3 | model |
| lock time, µs | ≤ 15 (lock_time) | 3.25 | 3.25 | 2.75 | 4.65 | model |
| reference spur, dBc | ≤ −35 (ref_spur) | −77.4 | −86.6 | −78.3 | −84.6 | model |
| random jitter, estimate from device noise, ps | ≤ 15 at tt (jitter) | 35.94 | 28.59 | 28.23 | 32.84 | model |
| of it: ring / control path / pump / R, ps | | 9.74 / 34.52 / 1.34 / 1.89 | 15.69 / 23.84 / 0.79 / 1.44 | 10.37 / 26.17 / 1.36 / 1.73 | 10.33 / 31.13 / 0.67 / 1.52 | model |
| of it: control path through the pump / divider, ps | | 0.09 / 0.18 | 0.14 / 0.20 | 0.11 / 0.19 | 0.22 / 0.16 | model |
| worst landing, half a step low / high, V | | 0.783 / 0.833 | 0.659 / 0.971 | 0.737 / 0.869 | 0.805 / 0.955 | model |
| drift allowance, slower / faster, % | | 22.5 / 43.8 | 10.7 / 21.9 | 16.2 / 23.9 | 20.4 / 31.7 | model |

Nothing misses a row of signoff/pll.limits.toml at a crossing. The thinnest margins are the phase
margin at vhi at ff_cold_highrc (45.3°) and the crossover at vlo at ff_hot_low (0.561 MHz). The
jitter estimate is over 15 ps at every crossing (28.2 to 35.9 ps, of which the control path gives
23.8 to 34.5 ps), where the specification sets no bound. At ss_cold the shaper bench sets the ring to
623.4 MHz, 2.6 % low and inside the ± 5 % the bench allows. Every worst landing lies inside vmon's
assert points with at least 0.12 V to spare (ff_hot_low, high side).

Two failures are noted in doc/failures.md (crossings): the start after en at ss_cold takes 105 ns, and
at ff_hot_low the divider divides by 32 only from 460 MHz up (a rerun of its deck in 20 MHz steps),
about 11 % below band 0's low end there (518.3 MHz).

## Cases kept as rows

| row (signoff/crossings.toml) | figure | limit | crossing | first cut | now |
|---|---|---|---|---|---|
| band_overlap_fast_hot | vco.overlap_pct | ≥ 30 % | ff_hot_low | 18.8 % | 61.6 % |
| start_dc_slow_cold | startup.start_worst_ns | ≤ 100 ns | ss_cold | no /32 edge in 249 ns, band 0 at 0.5 V | 2.88 ns |
| start_en_slow_cold | startup.en_start_ns | ≤ 220 ns | ss_cold | (no bench) | 105.24 ns |

Both first-cut failures were mended in the oscillator (doc/failures.md, oscillator). Every tail leg
now mirrors vco_vi's control current, so each band's span and step scale together and the overlap
stays far above the row at every crossing; the cross-coupled loads at 0.43 of the diode keep the ring
switching fully and monotonic in current down to about 50 µA a stage at ss −40 °C; and every bench
starts the ring from its DC point with a 1 mV imbalance and judges each point alone. The en case is
judged against the bench's own bound of 220 ns, since the logic waits SETTLE (40 µs at reset) after
en before it counts.

`signoff run signoff/crossings.toml` runs the vco bench at ff_hot_low and the startup bench at
ss_cold alone. On the blocks of commit 71f15d2, with `-j 2`, it ended SIGNOFF PASS (2 passed) after 433 s,
617 CPU seconds, with the figures of the table above.

## The model bench on the current blocks

signoff/crossings.toml holds the model bench (as in signoff/pll.toml; rows jitter_cold and
jitter_hot, crossover_passives and phase_margin_passives read it), run once at each crossing on
commit 48bc782 (`signoff sim signoff/crossings.toml model --corner NAME`; schematic, the pump and
the ring's leaves extracted from their drawn layouts; four side by side with three other model
benches). The jitter figures are estimates from device noise (.noise at the ring's bias points and
its impulse sensitivity, shaped by the loop at the corner), not figures of a transient.

| figure | ss_cold | ff_hot_low | ss_hot_lowrc | ff_cold_highrc |
|---|---|---|---|---|
| band picked at Vmid, vctrl at 640 MHz (V) | 6, 0.831 | 1, 0.703 | 2, 0.868 | 2, 0.844 |
| Kv, MHz/V, and Icp, µA, at the lock point | 614, 69.2 | 364, 75.8 | 384, 93.4 | 512, 74.0 |
| crossover over vlo, the lock point and vhi, MHz | 0.635 to 0.855 | 0.575 to 0.707 | 0.596 to 0.704 | 0.694 to 1.019 |
| phase margin at the same points, ° | 53.0 to 54.5 | 53.7 to 54.4 | 52.0 to 52.5 | 48.7 to 54.6 |
| lock time, µs | 3.30 | 3.35 | 3.25 | 4.60 |
| reference spur, dBc | −79.2 | −91.2 | −106.8 | −85.8 |
| random jitter, ps | 13.18 | 15.18 | 11.91 | 13.45 |
| largest single devices, ps | vco_vi's tail diode xnt 10.46, its mirror 4.06 and 4.04 | xnt 7.78, ring tail xmt 7.04, leg xl0 4.77 | xnt 7.28, ring tail xmt 4.50, leg xl1 4.27 | xnt 10.03, ring tail xmt 4.26, leg xl1 4.09 |

The jitter at ff_hot_low, where the ring runs at its lowest current for 640 MHz, is 15.18 ps,
over row jitter_hot's 15 ps (signoff/pending): the ring 11.82 ps and the control path 9.34 ps.
vco_vi's tail diode is the largest single device at every crossing. Every crossover and phase
margin lies inside its row's limits. The jitter by source at each crossing is in doc/datasheet.md
(jitter and phase noise). A ring device's figure is the sum over
the four stages; the bench's log names the devices by their extracted instances: vco_vi's x1 (xnt)
and the ring's x10 (xmt), x1 (xl0) and x3 (xl1).

## Retime at the crossings

The divider bench's retime margins (its flops' data edges against their own buffered clocks at 600
and 680 MHz, rising and falling data) and the divider's range (now bench divider_range, then part
of the divider bench); schematic, blocks of commit b3fb49e, scratch configuration with the bench
and the two rows added to signoff/crossings.toml:

| figure | ss_cold | ff_hot_low | ss_hot_lowrc | ff_cold_highrc |
|---|---|---|---|---|
| least setup, ps (row retime_setup ≥ 150 at tt, ss, ff) | 570 | 760 | 514 | 930 |
| least hold, ps (row retime_hold ≥ 150) | 858 | 612 | 933 | 508 |
| lowest / highest input divided by 32, MHz | 200 / 4000 | 200 / 6000 | 200 / 4000 | 200 / 6000 |

The divider holds no resistor or capacitor of the kit, so the passives' crossings give the ss and
ff figures.

## Wire loads three times

`make wires3` copies the project, multiplies every estimated wire load (Cw*) of vco_stage, shaper,
divclk, div2, div2s, retime and pfd by three (tools/wires.py), and runs the vco, shaper, divider and
pfdcp benches at ss and ff on the nominal sample (commit f8be997, schematic, the pump extracted).
The pump's leaves keep their extracted capacitance. The "as drawn" column is the same bench on the
project's own loads: vco and pfdcp from `make logic-bands` on the same blocks, shaper and divider
from single runs.

| figure | ss as drawn | ss, wires × 3 | ff as drawn | ff, wires × 3 |
|---|---|---|---|---|
| band_high: band 7 at 1.2 V, MHz (≥ 680) | 921.3 | 881.3 | 1330.4 | 1274.0 |
| band_low: band 0 at 0.5 V, MHz (≤ 600) | 323.2 | 305.0 | 440.4 | 412.8 |
| least overlap of adjacent bands, % | 71.7 | 70.9 | 79.7 | 78.7 |
| duty at the 0.5 pF load, one sample, % | 49.08 | 48.68 | 49.99 | 49.76 |
| retime setup / hold, least, ps | 514 / 933 | 312 / 1142 | 930 / 508 | 802 / 635 |
| reset pulse, ps | 402 | 456 | 234 | 267 |
| reset pulse beyond the later current's rise at vlo, ps | 86 | 138 | 17 | 50 |

Three times the wires slow the ring by about 4 % at the top of band 7 and 6 % at the bottom of band
0, so the bands keep their reach; every row of these benches still holds. The reset pulse lengthens
with its own delay chain's wires, which widens its margin. That run predates the drawn oscillator.
Since then vco_stage carries no estimated loads and `make wires3` scales the wires between the
stages in spice/vco.spice instead; it has not been run since.

## The drawn oscillator against its schematic

The ring bench of signoff/vco.toml (the four stages with vco_vi, the shaper, the output buffer and
the /32 divider, the usable coverage, and at commit c93f0c5 every band at Vmid too, as bench
ring_bands now reads them) ran at each corner of that configuration on the extracted leaves and,
with `--schematic`, on their schematics, both at c93f0c5 with the parent's estimated wires in both. The table gives the extracted frequency over the
schematic's, band by band at Vmid, and for f_top (band 7, 50 mV below vhi's assert point) and
f_bottom (band 0, 50 mV above vlo's).

| corner | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 | f_top | f_bottom |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.823 | 0.829 | 0.842 | 0.847 | 0.857 | 0.858 | 0.862 | 0.861 | 0.859 | 0.821 |
| ss −40 °C 1.71 V | 0.783 | 0.818 | 0.841 | 0.849 | 0.861 | 0.861 | 0.864 | 0.864 | 0.860 | 0.773 |
| ss 125 °C 1.71 V | 0.839 | 0.843 | 0.852 | 0.856 | 0.864 | 0.864 | 0.865 | 0.864 | 0.860 | 0.839 |
| ff −40 °C 1.89 V | 0.813 | 0.817 | 0.829 | 0.835 | 0.846 | 0.848 | 0.852 | 0.853 | 0.853 | 0.808 |
| ff 125 °C 1.89 V | 0.861 | 0.858 | 0.860 | 0.861 | 0.865 | 0.866 | 0.868 | 0.868 | 0.869 | 0.860 |

The low bands lose most, because their tails run the least current into the same wiring. The first
drawing ran at 0.73 to 0.82 of its schematic at tt and gave b0 almost no step (doc/failures.md);
the tail and legs were then enlarged from 23, 9, 18 and 36 units to 28, 13, 26 and 52 so that the
drawn ring covers what the schematic covered: f_top 742.5 MHz at ss −40 °C 1.71 V (at least 691) and
f_bottom 560.2 MHz at ff 125 °C 1.89 V (at most 593).

## Temperature drift

The ring runs faster when hot at every process (doc/failures.md, oscillator: the cross-coupled
loads switch fully, and the swing falls with the load's threshold). A die calibrated at one end of
the temperature range keeps its band as it moves to the other, and the loop holds 640 MHz as long
as 640 MHz stays inside the band's span between vmon's two thresholds, where the logic would
declare loss of lock and search again.

`make drift` runs the drift bench (benches/drift.py, configuration benches/drift.toml) at tt, ss
and ff at −40 and 125 °C, 1.8 V, with R and C as in the sign-off corner of the same process
(typical at tt, high at ss, low at ff). At each corner one oscillator transient reads every band at
vmon's two thresholds (vlo 0.55 V, vhi 1.15 V) and at Vmid through the /32 output, and the logic's
rule on the counts at Vmid gives the band that a calibration there picks. tools/drift.py writes the
table below from the six logs. For the band picked at one end it gives the band's frequency at
Vmid at both ends, how far 640 MHz lies inside the band's span at the end where it was picked, and
the same at the other end: the lesser of 640 MHz / f(vlo) − 1 and 1 − 640 MHz / f(vhi), so the
share by which the ring may still slow down or speed up before vctrl reaches a threshold. A
negative figure means the loop cannot hold 640 MHz in that band.

<!-- drift -->
Generated by tools/drift.py from make drift at commit eb4e460 (bench drift, schematic, pump extracted).

| process | calibrated at | band | its f at Vmid, there → at the other end | drift | 640 MHz inside its vlo-vhi span there | its span at the other end | 640 MHz inside it | lock held |
|---|---|---|---|---|---|---|---|---|
| tt | −40 °C | 3 | 640.8 → 770.5 MHz | +20.2 % | 20.3 % | 631.1 to 887.0 MHz | 1.4 % | yes |
| tt | 125 °C | 1 | 642.2 → 545.5 MHz | −15.1 % | 13.6 % | 388.2 to 682.6 MHz | 6.2 % | yes |
| ss | −40 °C | 7 | 625.6 → 777.2 MHz | +24.2 % | 20.1 % | 606.9 to 919.5 MHz | 5.5 % | yes |
| ss | 125 °C | 3 | 623.6 → 490.5 MHz | −21.3 % | 12.9 % | 336.2 to 628.2 MHz | −1.9 % | no |
| ff | −40 °C | 0 | 623.2 → 667.2 MHz | +7.1 % | 15.9 % | 556.6 to 759.1 MHz | 15.0 % | yes |
| ff | 125 °C | 0 | 667.2 → 623.2 MHz | −6.6 % | 15.0 % | 459.8 to 761.4 MHz | 15.9 % | yes |
<!-- end drift -->

Calibrated cold and heated, the band holds at every process, by 1.4 % at tt. Calibrated hot and
cooled, the ss ring slows by more than its band's span allows, so vctrl reaches vhi and the logic
searches again; tt and ff hold. The figures are of the schematic oscillator at fixed vctrl, with
vctrl judged at vmon's thresholds as computed from vhold's taps (the comparators' offsets are left
out). The record on the blocks of commit 71f15d2 gave a band change on cooling at tt as well; the
ring has changed since (doc/failures.md, oscillator).

## Hold over temperature

The hold bench (benches/hold.py, rows in signoff/temperature.toml) runs the logic's band search at
one end of the temperature range, through its own copy of the corner's header with only the
temperature changed, and finds where vctrl settles at the other end for a die that landed half the
largest band step above or below 640 MHz at Vmid; hold_margin_mv is the distance from the nearer of
vmon's trip points. `make hold20` runs it at the 20 corners of benches/hold20.toml.

<!-- hold -->
Generated by tools/hold.py from make hold20 at commit 80a614b (bench hold, schematic, pump extracted). Run times were not recorded in every log.

| corner | band searched at the other end | largest step | drift of that band at Vmid | vmon's trip points | lock point, slow landing | lock point, fast landing | hold_margin_mv | usable_top_mhz | usable_bottom_mhz |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v71 | 1 | 18.3 % | −17.5 % | 0.522 to 1.093 V | 1.183 V | 0.930 V | −90.7 | 901.0 | 334.7 |
| tt_cold_1v89 | 1 | 18.1 % | −12.7 % | 0.578 to 1.208 V | 1.218 V | 0.957 V | −10.1 | 1018.9 | 380.0 |
| tt_hot_1v71 | 4 | 14.9 % | +23.8 % | 0.522 to 1.093 V | 0.602 V | 0.432 V | −90.1 | 1025.5 | 434.2 |
| tt_hot_1v89 | 2 | 15.3 % | +16.3 % | 0.578 to 1.208 V | 0.762 V | 0.548 V | −29.8 | 1111.6 | 466.1 |
| ss_cold_1v71 | 4 | 18.5 % | −23.0 % | 0.522 to 1.093 V | 1.288 V | 0.997 V | −195.8 | 716.4 | 252.8 |
| ss_cold_1v89 | 3 | 18.4 % | −19.4 % | 0.578 to 1.208 V | 1.312 V | 1.047 V | −104.5 | 818.5 | 291.4 |
| ss_hot_1v71 | 7 | 12.5 % | +27.0 % | 0.522 to 1.093 V | 0.594 V | 0.474 V | −48.9 | 848.6 | 338.8 |
| ss_hot_1v89 | 6 | 12.9 % | +22.1 % | 0.578 to 1.208 V | 0.705 V | 0.557 V | −20.2 | 933.9 | 369.1 |
| ff_cold_1v71 | 0 | 17.3 % | −9.1 % | 0.522 to 1.093 V | 1.056 V | 0.825 V | 36.0 | 1145.9 | 450.4 |
| ff_cold_1v89 | 0 | 17.1 % | −4.8 % | 0.578 to 1.208 V | 1.096 V | 0.853 V | 111.5 | 1278.7 | 502.7 |
| ff_hot_1v71 | 1 | 17.1 % | +10.2 % | 0.522 to 1.093 V | 0.786 V | 0.520 V | −2.4 | 1220.8 | 547.4 |
| ff_hot_1v89 | 0 | 17.3 % | +5.0 % | 0.578 to 1.208 V | 0.976 V | 0.656 V | 78.7 | 1308.8 | 580.2 |
| sf_cold_1v71 | 2 | 20.4 % | −15.1 % | 0.522 to 1.093 V | — | — | — | 882.9 | 350.8 |
| sf_cold_1v89 | 1 | 20.2 % | −7.8 % | 0.578 to 1.208 V | 1.167 V | 0.880 V | 40.1 | 1018.4 | 394.6 |
| sf_hot_1v71 | 4 | 12.4 % | +19.6 % | 0.522 to 1.093 V | 0.640 V | 0.493 V | −29.1 | 992.5 | 393.1 |
| sf_hot_1v89 | 2 | 13.5 % | +11.8 % | 0.578 to 1.208 V | 0.820 V | 0.621 V | 43.3 | 1091.3 | 424.6 |
| fs_cold_1v71 | 1 | 16.0 % | −18.3 % | 0.522 to 1.093 V | 1.183 V | 0.954 V | −90.2 | 923.0 | 354.1 |
| fs_cold_1v89 | 0 | 15.9 % | −13.0 % | 0.578 to 1.208 V | 1.207 V | 0.973 V | 0.8 | 1034.1 | 402.1 |
| fs_hot_1v71 | 3 | 15.6 % | +24.3 % | 0.522 to 1.093 V | 0.575 V | 0.386 V | −136.7 | 1070.3 | 494.0 |
| fs_hot_1v89 | 1 | 15.5 % | +15.3 % | 0.578 to 1.208 V | 0.768 V | 0.531 V | −46.9 | 1147.5 | 524.0 |

No figure is given where a bench failed before printing it:

- sf_cold_1v71: the bench failed: 706.90 MHz lies beyond the curve (244.73 to 697.85 MHz over 0.273 to 1.373 V) by more than one interval.
<!-- end hold -->

In that run (schematic, pump extracted), hold_margin_mv reaches 50 mV at ff 1.89 V alone (111.5 mV
cold, 78.7 mV hot). Everywhere else a die
at one of its worst landings leaves vmon's window after the move to the other end, and the logic
searches again: the searched band drifts by 7.8 to 27.0 % at tt, ss, sf and fs (4.8 to 10.2 % at
ff), more than the band's span between vmon's trip points leaves beyond a landing. At sf −40 °C 1.71 V the slow landing's lock point lies above 1.373 V,
beyond the bench's curve. The search at ss −40 °C 1.71 V (the other end of ss_hot_1v71) finds no
band at 640 MHz at Vmid: band 7 gives 580.5 MHz there, so the logic keeps band 7 with cal_fail set,
and the loop locks in it above Vmid. The bands reach 8 % beyond 640 MHz at every corner
(usable_top_mhz at least 716.4, usable_bottom_mhz at most 580.2).

## Beyond the four crossings

The drift runs and one more corner showed two cases that no corner or crossing of the configurations
reaches (schematic, the same blocks).

| case | run | figure |
|---|---|---|
| phase margin at ss −40 °C 1.8 V, high R and C | model bench | 44.5° at vhi (crossover 1.043 MHz), 47.6° at the lock point; row ≥ 45° |
| lowest input divided by 32 at ff 125 °C | copies of the divider deck in 20 to 40 MHz steps | 460 MHz at 1.71 V, 500 MHz at 1.8 V, 600 MHz at 1.89 V |
| band 0 at ff 125 °C 1.89 V, high R and C | vco bench | no whole /32 period at 0.5 V or at vlo (0.586 V), so band_low and overlap_pct print nothing; band 0 at vmid 637.5 MHz, band 1 at 0.5 V 590.0 MHz |

At 500 MHz in at ff 125 °C 1.89 V the first four stages divide correctly and the fifth stage's
output toggles at 44.6 and 19.2 ns where 64 ns are due (a copy of the divider deck with the stages'
outputs saved), so the last ripple stage loses its state over its 16 ns half period.

The divider case is mended: its last three stages are now div2s, a static master-slave flop
(doc/failures.md, output path). On those blocks the divider bench divides by 32 from 200 MHz (the
sweep's bottom) at tt, ss, ff, ss_cold, ff_hot_low and at ff 125 °C 1.89 V with typical and with
high R and C, and the vco bench at ff 125 °C 1.89 V with high R and C gives band_low 501.4 MHz,
band_high 1238.2 MHz and an overlap of 60.3 % (schematic, `signoff sim` with those corners added to
a scratch copy of signoff/crossings.toml).

## Twenty corners

`make corners20` runs the model bench and then the loop bench's run started in lock (ten reference
cycles closed on transistors from the model's band and preset) at the 20 corners of
benches/corners20.toml, the corners of `make hold20`. Crossover and phase margin are given as their
range over the lock point and vmon's two trip points, and a corner whose bench failed is listed
below the table with its reason.

<!-- corners20 -->
Generated by tools/corners.py from make corners20 at commit 7e290c2 (bench inlock, schematic, pump and ring extracted). The block measurements took 80 to 1605 s and the runs in lock 104 to 240 s at each corner by its own log, with 6 runs side by side. The logs of tt_cold_1v71, sf_cold_1v71 do not give both.

| corner | band | lock point | crossover_mhz at the lock point, vlo and vhi | phase_margin_deg at the same | rj_ps (model, estimate from device noise) | 32 output cycles a /32 period | inlock_correction_mv | block measurements + runs in lock |
|---|---|---|---|---|---|---|---|---|
| tt_cold_1v71 | 4 | 0.813 V | 0.649 to 0.987 | 51.2 to 54.5 | 12.99 | — | — | 159 + — s |
| tt_cold_1v89 | 3 | 0.858 V | 0.700 to 1.084 | 49.7 to 54.4 | 12.31 | held | −0.121 | 156 + 150 s |
| tt_hot_1v71 | 2 | 0.746 V | 0.596 to 0.744 | 53.4 to 54.4 | 13.96 | held | 0.099 | 117 + 109 s |
| tt_hot_1v89 | 1 | 0.909 V | 0.589 to 0.740 | 53.7 to 54.6 | 13.03 | held | −0.127 | 107 + 116 s |
| ss_cold_1v71 | 7 | 0.855 V | 0.616 to 0.848 | 52.3 to 55.5 | 14.01 | held | −0.069 | 175 + 160 s |
| ss_cold_1v89 | 6 | 0.865 V | 0.687 to 1.099 | 47.3 to 54.8 | 13.56 | held | 0.086 | 176 + 136 s |
| ss_hot_1v71 | 4 | 0.821 V | 0.611 to 0.730 | 53.2 to 55.0 | 13.87 | held | 0.057 | 111 + 105 s |
| ss_hot_1v89 | 3 | 0.898 V | 0.624 to 0.825 | 51.5 to 55.0 | 13.19 | held | 0.057 | 107 + 108 s |
| ff_cold_1v71 | 1 | 0.829 V | 0.655 to 0.939 | 51.8 to 52.3 | 12.40 | held | −0.104 | 1605 + 171 s |
| ff_cold_1v89 | 0 | 1.001 V | 0.651 to 0.916 | 52.1 to 52.4 | 12.05 | held | 0.148 | 125 + 179 s |
| ff_hot_1v71 | 0 | 0.908 V | 0.547 to 0.669 | 51.6 to 52.6 | 14.09 | held | −0.218 | 81 + 108 s |
| ff_hot_1v89 | 0 | 0.869 V | 0.584 to 0.713 | 52.0 to 52.6 | 13.97 | held | −0.184 | 80 + 119 s |
| sf_cold_1v71 | 4 | 0.825 V | 0.611 to 0.869 | 52.9 to 54.6 | 12.81 | — | — | 143 + — s |
| sf_cold_1v89 | 3 | 0.871 V | 0.732 to 0.974 | 51.6 to 54.3 | 12.21 | held | 0.074 | 158 + 240 s |
| sf_hot_1v71 | 2 | 0.840 V | 0.630 to 0.726 | 53.8 to 54.5 | 12.79 | held | 0.098 | 99 + 115 s |
| sf_hot_1v89 | 2 | 0.790 V | 0.689 to 0.838 | 52.4 to 54.2 | 12.74 | held | 0.094 | 100 + 116 s |
| fs_cold_1v71 | 3 | 0.843 V | 0.585 to 0.935 | 51.7 to 54.3 | 13.09 | held | −0.116 | 124 + 132 s |
| fs_cold_1v89 | 2 | 0.885 V | 0.637 to 0.987 | 51.1 to 54.4 | 12.63 | held | −0.060 | 117 + 133 s |
| fs_hot_1v71 | 1 | 0.801 V | 0.510 to 0.649 | 54.1 to 54.3 | 14.93 | held | 0.087 | 90 + 104 s |
| fs_hot_1v89 | 1 | 0.765 V | 0.551 to 0.705 | 53.6 to 54.3 | 14.85 | held | 0.093 | 89 + 109 s |

No figure is given where a bench failed before printing it:

- tt_cold_1v71: the bench failed: ngspice stopped in inlock during: stop when time > 1e-12; see /work/main/build/corners20/tt_cold_1v71/spec/inlock/tt_cold_1v71/inlock.log.
- sf_cold_1v71: the bench failed: ngspice stopped in inlock during: op; see /work/main/build/corners20/sf_cold_1v71/spec/inlock/sf_cold_1v71/inlock.log.
<!-- end corners20 -->

In the run above, the run in lock at tt_cold_1v71 and sf_cold_1v71 ended its first session after
1077 and 1177 s, and its second start, with longer gmin stepping, had not ended after 1046 and 500 s
when its ngspice was stopped by hand (signoff/pending, corners20-cold-1v71); the model's figures
there are from the same logs.
