# Failures: output path and divider (shaper, outbuf, divclk, div2, retime, divider)

## Shaper duty 54 % with one self-biased amplifier
- Symptom: one Bazes amplifier (NMOS and PMOS pairs on inp/inn, tails gated by its own node) and
  two inverters gave 54.4 % at clk_out at tt (53.6-54.1 % at ss and ff), from a symmetric
  differential drive with the ring's swing (0.75 V to vdd, 250 ps edges, 640 MHz) in a scratch deck.
  Widening the PMOS pair (standard Vt) made it worse (56 %); an lvt PMOS pair brought it to 52.6 %.
- Cause: the single-ended output rises through the PMOS pair and falls through the NMOS pair; at the
  ring's high common mode (about 1.25 V) these differ in strength, so the output's rising and falling
  delays differ, and the difference is the duty error. The self-bias node swings 0.4-1.0 V within a
  cycle, so the tails do not hold the two halves equal.
- Fix: two identical amplifiers with swapped inputs, one inverter each, and cross-coupled inverters
  of equal strength between the two paths: each output edge is the mean of a rising and a falling
  path. 50.3 % tt, 50.0 % ss, 50.9 % ff on the same drive; 50.65 % at tt on the ring (benches/shaper.sp
  run in a scratch copy with the tt models).

## pfet_01v8_lvt at L = 0.15 um
- Symptom: ngspice stopped on the subcircuit line ('Error on line ...', no model).
- Cause: the kit's pfet_01v8_lvt starts at L = 0.35 um.
- Fix: the shaper's lvt PMOS are L = 0.35 um.

## Measures in a .control loop print figures
- Symptom: every `meas` in a .control loop prints `name = value`, and the sign-off reads every such
  line as a figure; a measure that finds no crossing prints an error that reads as a failed measure.
- Cause: ngspice's meas command prints its result.
- Fix: the benches send loop measures to /dev/null, count the crossings first (linearize, compare,
  difference) and measure only crossings that exist; only the figures are echoed.

## Duty measured negative
- Symptom: duty of -40 % in the first measure.
- Cause: `meas ... rise=1 td=t0` with t0 the time of a rising crossing skips that crossing, so rise k
  and fall k were one period apart.
- Fix: td = t0 - 50 ps.

## Shaper bench's band search stuck or oscillating
- Symptom: at ff the search went band 0 (584 MHz) -> band 1 (727 MHz) -> band 0 -> ..., and the vctrl
  step was taken from band 1's frequency while band 0 was kept, so vctrl clipped at 0.5 V and the
  final run had too few clk_out periods in its window: no figure. A string test on the search's
  phase (`if $phase eq 'band'`) never held, so the search repeated the first run.
- Cause: bands at ff are about 143 MHz apart at vmid, twice the step assumed; the vctrl step used the
  last frequency, not the kept band's; ngspice's `if` compares numbers.
- Fix: the search keeps the band nearest 640 MHz and its frequency, stops when a band repeats, then
  takes two vctrl steps (200 MHz/V, then the Kv just measured) from the kept band's frequency; the
  phase is a number. ff: band 0, 1.08 V, 641.3 MHz.

## Duty spread over mismatch with the real ring
- Symptom: benches/shaper.sp at tt over 30 mismatch samples (first shaper with two amplifiers):
  duty 49.4-53.2 %, sigma 0.91 %, mean + 3 sigma 53.6 %; the plan's budget is 3 sigma <= 1.5 %.
  Scratch runs with a sine drive like the ring gave 52.0 +- 0.65 % at ff.
- Cause: the ring swings only 0.65-0.7 V below vdd (common mode 1.35 V at ss to 1.55 V at ff, read
  in the bench's own runs), not from 0.6-0.9 V as planned; the crossing slope is about 2.7 V/ns, so
  20 mV of input offset moves the duty by about 1 %. Per node in the scratch runs: the amplifiers'
  differential crossing carried sigma 0.45-0.65 %, the conversion of oa/ob to ya/yb about as much,
  and a systematic +1.5 % at ff came from ya's unequal rise and fall.
- Fix (partial): NMOS pairs 2 x 0.3 um (from 1 x 0.15), P/N = 3 in the blend stage: 50.7 +- 0.73 %
  at ff in the scratch runs. Wider PMOS pairs (12 x 0.5 um) made it worse (slower edges); a second
  amplifier stage or larger blend inverters helped a little at 0.32-0.44 mW (budget 0.3 mW).

## Scratch runs without the sign-off's ngspice settings
- Symptom: a sample of benches/shaper.sp rerun by hand gave 50.2 % and 584 MHz where the sign-off's
  run of the same deck and seed gave 53.2 % and 627 MHz.
- Cause: the sign-off runs ngspice with its own start-up file (ngbehavior=hsa among others); the
  scratch folder had only num_threads=1.
- Fix: scratch runs use the sign-off's start-up file and its corner headers (the kit's .lib
  sections keep typical resistors at ss and ff; the corners here take high and low).
