# Design failures

Each note: symptom, cause, fix. Figures come from schematic simulations (ngspice, the kit's models) of
the blocks in spice/ and of the benches named; tt unless a corner is named. One section a block group.

## Design failures: the closed loop and its bench (schematic, ngspice)

### Behavioural first loop: stand-ins swapped for transistors one at a time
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
(all blocks on transistors) and is recorded in the README's results and doc/timing.md.

### Whole transistor loop too slow for one run a corner
- Symptom: 0.5 µs of the whole deck took 237.5 s at tt; a whole loop from the 5 ns step (about
  6.5 µs) would take 50-60 minutes a corner (doc/timing.md).
- Cause: 313 BSIM4 devices at about 7 ms a time point, 35 time points a ns (50 steps a 640 MHz cycle);
  reltol = 1e-4 doubled it with rejected steps.
- Fix: reltol left at ngspice's default (1e-3; the step is held by the 50-a-cycle limit), and the
  specification's split for runs over 30 minutes: transistor runs for band search, preset, open run
  and 20 cycles in lock; the settling run with the oscillator path fitted at the corner.

### Settling deck: two sources with one name
- Symptom: the settling run stopped at once: "rb0 b0 0 1e9 ... device already exists".
- Cause: the band bits' terminations in the settling deck reused the names of the bench's band-bit
  resistors.
- Fix: named rterm0..2.

### Run started in lock began 1 µs late
- Symptom: the run started in lock simulated 2.07 µs for 20 reference cycles.
- Cause: its reference was placed after the open run's last /32 edge, so it idled through the open run
  again.
- Fix: the reference follows the third /32 edge; 20 cycles in lock take 1.13 µs.

### Filter designed for the planned Kv, oscillator gain 1.5 times that
- Symptom: the oscillator's Kv in the lock band at tt is 216-242 MHz/V (benches/vco.sp), against the
  157 MHz/V the filter was derived from: loop gain 1.46 times nominal, past the 1.35 budget.
- Cause: the ring's f(I) is steeper than planned.
- Fix: the filter redesigned from the measured Kv (230 MHz/V) and Icp (97.8 µA) at tt: R 7.63 kΩ,
  C1 103.7 pF, C2 6.9 pF (spice/lpf.spice). Kv still spreads from 123 (ss) to 380 MHz/V (ff), which
  the crossover and phase margin rows (model, not built yet) will judge.

### Run in lock pulled the wrong way at ss
- Symptom: at ss the run started in lock gave a first phase error of −47 ps and a correction of
  +0.015 mV on C1, where the first error alone asks for about −0.16 mV.
- Cause: the frequency that chose the reference's side was read over div's fifth to seventh
  crossing, while ntail still settled from the ring's start at its DC point (640.89 MHz over the
  third to fifth, 640.07 over the fifth to seventh), so the deck that ran fast by that reading was
  slow, and its drift over ten cycles cancelled the 50 ps step.
- Fix: the frequency is read over the seventh to ninth crossing (within 0.007 % of the fifth to
  seventh at tt, ss and ff), and the reference's side is the one that the frequency error also pulls.

### Settling run's error moved with its time step
- Symptom: the settling run's phase errors at tt moved by up to 141 ps with 1 ns steps and 26 ps with
  0.5 ns steps against 0.25 ns steps; the mean of the last 20 cycles moved by under 0.1 ps.
- Cause: the stand-in oscillator integrates its phase once a time step at the step's end frequency.
- Fix: steps of at most 0.5 ns (0.5 % of the 5 ns step).

### Loop gain centred on 0.8 MHz would cost phase margin
- Symptom: the model's crossovers over tt, ss, ff and the four crossings, at the lock point and at
  vmon's trip points, span 0.561 MHz (ff 125 °C 1.71 V at vlo) to 1.013 MHz (ff at vhi), a geometric
  centre of 0.754 MHz; the budget is 0.62 to 1.05 MHz.
- Cause: the ring's γ and the pump's current still move with the corner (Kv 326 MHz/V at the lock
  point at ff 125 °C 1.71 V against 683 at ss −40 °C), and the control path's pole and the sampling
  delay cost phase at the high end: the least phase margin is 45.3° at ff −40 °C 1.89 V high R and C
  at vhi (crossover 0.997 MHz).
- Not applied: scaling R by 1.061 and C1, C2 by 1/1.061 centres the spread on 0.8 MHz but takes that
  margin to 44.0°, below the 45° row, and the spread (1.81 times) is wider than the budget's 1.69
  times at any scale. The filter stays at 4.47 kΩ, C1 98 and C2 6 units.

## Design failures: PFD, charge pump, bias, loop filter (schematic, ngspice, first cut)

Each entry: symptom, cause, fix. Figures are from schematic simulations (ngspice, SKY130 models) of
the blocks in spice/ and of benches/pfdcp.sp; tt unless a corner is named.

### cp_core: cascode bias with a zero-current state
- Symptom: with an ideal 10 uA into iref, the pump delivered 2.3 uA at tt (ss and ff were right);
  the PMOS cascode gate pcas sat at 1.33 V and the reference branch's cascode was off.
- Cause: the first wide-swing bias took pcas from a diode branch fed by the NMOS mirror, whose gate
  came from a branch that needed pcas: a loop with a second (off) operating point.
- Fix: self-biased wide-swing cascodes: each reference branch carries its own res_high_po (RP, RN)
  between the unit's gate and the cascode's gate; no extra branch, no second state.

### bias: beta multiplier wired to the wrong node
- Symptom: 2.2 uA out, no current in RB, start-up transistor still on.
- Cause: MN2's drain went to a floating net instead of the PMOS diode.
- Fix: MN2 drain on the PMOS diode (pb). Then 10.3 / 10.4 / 10.8 uA at tt / ss / ff, and start-up
  on 1 ns and 100 us supply ramps and on en cycling at 1.71 and 1.89 V.

### cp_core: switch drop closes the window at ss
- Symptom: |Iup - Idn| <= 2 % only up to 1.09-1.10 V at ss (1.71 V, 125 C).
- Cause: S1 (pfet_01v8 W=3 L=0.15) dropped 0.21 V at 100 uA with out = 1.2 V, pushing the PMOS
  cascode into triode.
- Fix: wider switches; later pfet_01v8_lvt L=0.35 W=14 (lower Vth). The 2 % window at ss now
  reaches above 1.2 V (ideal 10 uA reference).

### cp_drv: net charge of 1.76 fC (17 ps) at zero skew
- Symptom: equal 250 ps up and dn pulses gave -1.76 fC a cycle (17 ps of static phase error).
- Cause: the switches break before they make, so the charge on out is set by the instants S2 turns
  off and S1 turns off (S4 and S3 for dn); the result depends on the mean delay of the
  pass-gate chain against the four-inverter chain of both drivers, which differed by ~9 ps.
- Fix: the pass gate's size balances the two chains' mean delays (net charge 0.06 fC at tt).

### pfdcp bench: DC sweep falls back to gmin stepping at every point
- Symptom: under signoff (ngbehavior=hsa), each point of the DC window sweep needed gmin stepping;
  with mismatch the sweep took 3.5 min and the window figures came out meaningless.
- Cause: cp_ugb (two-stage, unity feedback) does not converge by plain Newton in hs mode.
- Fix: the window is a quasi-static transient: out ramped 0.2 -> 1.7 V in 1.5 us (C dV/dt of the
  output node ~0.1 % of Icp). The bench went from minutes to ~30 s.

### pfdcp bench: window from two pump instances
- Symptom: under mismatch, |Iup - Idn| was 24 % at 0.85 V.
- Cause: Iup came from one pump and Idn from another, each with its own bias instance: their bias
  currents differ by mismatch.
- Fix: one pump instance, run twice (up on, then dn on).

### Offset sigma over mismatch 11-14 ps
- Symptom: pfdcp.offset_ps over 10 mismatch samples at tt: sigma 11.1 ps (first cut), 13.7 ps
  after the pump's own fixes.
- Cause, by elimination (10 samples each): pump current mismatch (1.2 % x ~300 ps, 3.6 ps with
  L = 4 units), threshold mismatch of minimum-length steering switches (pump alone 6.2 ps with
  L = 0.15 switches, 3.7 ps with L = 0.35/0.5), and above all the PFD's minimum-size logic (13.7 ps
  at 1 x, 5.0 ps at 3 x, 3.0 ps at 6 x). The idle buffer's offset matters little (2 mV -> 0.9 ps).
- Fix: PFD and cp_drv at 6 x, current units L = 8, switches L = 0.35 (PMOS lvt) / 0.5 (NMOS).
- Result (pfdcp, own runs of the deck with the kit's mismatch on, seeds 1-30 at tt, 1-10 at ss
  and ff): sigma 3.32 ps at tt (mean -1.32 ps), 3.61 ps at ss, 2.69 ps at ff; limit 10 ps. The
  signoff run of the 30 samples at each corner has not been made yet.

### cp_ugb: idle does not settle within the reset pulse (open)
- Symptom: a 20 fC kick on idle (100 uA for 200 ps) moves it by ~11 mV and it takes ~10 ns to
  recover; the budget asks for settling within the reset pulse (~230 ps).
- Cause: 0.3 mW cannot buy a GHz buffer; idle is held mostly by its 1.8 pF capacitor.
- Status: open. In lock idle only sees the switches' charge and the pulse mismatch (idle stays
  within 0.847-0.852 V in pfdcp at zero skew), and 2 mV of idle error moves the offset by ~0.9 ps.

## Design failures: the pump on the oscillator's reference (schematic, ngspice)

The pump's reference became vco_vi's g/8, so it follows vctrl. Figures are from scratch DC sweeps
with vco_vi as the reference and the idle node tied to out, and from benches/pfdcp.sp through
`signoff sim`, tt unless a corner is named.

### cp_core: units in triode over a 4-14 uA reference
- Symptom: with the first cut's sizes the NMOS units sat below Vdsat at every corner (Vds 34-81 mV
  against 92-178 mV at vctrl = 0.5 V), |Iup - Idn| reached 1.5 % (3.6 % with a fixed 4 uA
  reference), and at vctrl = 1.2 V the PMOS output cascode was 79 mV into triode at ff 125 C 1.71 V.
- Cause: the self-biased cascode sets a unit's Vds to Vgs(unit) - Vgs(cascode) + I_ref R, and the
  NMOS cascode (standard Vt, L = 0.5) had the larger Vgs, so the unit's Vds was about I_ref RN alone;
  RP's drop, which grows with the current, squeezed the PMOS output cascode at the window's top,
  where the current is highest.
- Fix: lvt NMOS cascodes with RN = 68 um of w = 0.69; standard-Vt PMOS units (W 120, L 6) and
  cascodes (W 20), whose larger Vsg leaves room for both the unit and the reference cascode, with
  RP = 28 um. Every unit and cascode is at least 42 mV above Vdsat over 0.5-1.2 V at tt, ss, ff and
  the four crossings, and |Iup - Idn| stays within 0.09 % with the idle node ideal.

### pfdcp bench: window ramp faster than the reference
- Symptom: with the 1.5 us ramp the pointwise window was meaningless (|Iup - Idn| of 20-46 % on a
  10 us ramp).
- Cause: the reference lags vctrl (63 % after 0.26-0.42 us for the source, 0.11-0.17 us more for
  the sink's copy, a step of vctrl at tt, ss and ff), and the filter on vctrl draws C dV/dt from the
  holding source in both runs, which reads as a difference of the two currents.
- Fix: a 10 ms ramp from 0.3 to 1.4 V (the filter draws about 20 nA); the run keeps its step count,
  so its cost did not change.

### pfd: a held pulse that would not hold
- Symptom: the first window run on the new deck ran for over 12 minutes, as up toggled every 25 ns
  over the 10 ms ramp. With ref clocked and div silent, up stayed high 25.2 ns (pfdcp hold_ns at tt),
  and a div edge 30 ns late gave a 20.3 ns dn pulse where a tri-state detector gives up for 30 ns.
- Cause: each TSPC flop's b was a static NAND of a and clk, so an output with no reset fell with its
  own clock. The detector's range was half a period each way, and it detected no frequency.
- Fix: b has no clocked pull-up. It falls at the clock's rising edge, rises only when reset takes a
  low, and a weak keeper from the output holds it in between. hold_ns is 100 (held over the whole
  two periods) at tt, ss and ff, and the window run holds each output after one cycle of its input.
  Figures are from pfdcp through `signoff sim` (pfd schematic, pump extracted).
- With pfd_en high the flops' state at the DC point is undefined: a scratch deck at tt landed midway
  (up and dn at 0.9 V), and bench edges at ss started with up high. pfdcp and edges now start with
  pfd_en low, as the loop bench does.

### pfd: a longer reset pulse lost the static phase error's stretch
- Symptom: with the reset's middle delay stages at L = 0.24 (for 40 ps of reset margin at ff, where
  0.18 had given 9 ps on the old buffer), the fresh-clone CI run of c96263a gave a static phase error
  of 16.35 ps (spe_loop −3.87 ps and spe_mismatch sigma 4.16 ps at ss) against the 15 ps stretch.
- Cause: both the loop's systematic error and the offset's sigma grow with the reset pulse, since
  the pump's two currents flow together for its whole length. At ss the pulse (445 ps) was far
  longer than the sink's rise at vlo (317 ps), because the inverter chain slows more with the
  process than the pump does.
- Fix: the stages back at L = 0.18 (reset pulse 312, 402 and 234 ps at tt, ss and ff). The new
  buffer turns the sink on faster, so the margin at ff is 17 ps, and 12 ps in the worst of 30
  mismatch samples (pfdcp). The loop bench gives spe_loop −0.43, −1.74 and −1.52 ps and pfdcp's
  sigma is 3.16, 3.83 and 2.49 ps at tt, ss and ff, so the stretch's figure is 13.2 ps (single runs of
  L = 0.18, 0.21 and 0.24 at ss and ff: sigma at ss 3.83, 3.90 and 4.16 ps).

### pfdcp bench: held output lost on a long step
- Symptom: in 3 of 30 mismatch samples at tt the window printed Icp of 0 and the offset came out at
  -12 ns.
- Cause: with steps of up to 100 us on the 10 ms ramp, a rejected step was retried from a point where
  the held flop (a latch of node a and the static NAND b) converged to its other state, and up fell.
- Fix: steps of at most 50 us, and the bench prints nothing if a held output falls during its ramp.

### pfdcp bench: net charge depending on the time step
- Symptom: the zero-skew charge moved by up to 0.2 fC (about 2.5 ps) with the maximum step (2-50 ps)
  and the way it was integrated.
- Cause: the holding source's current rang from step to step under the trapezoidal rule (about
  200 uA between points), so sampling it on a linear grid gave wrong charges; with reltol 1e-3 the
  switching edges were also too coarse.
- Fix: the charge is integ() over the simulator's own points, with reltol 1e-4 and xmu = 0.45 against
  the ringing; the offset is the zero-skew charge over the plateau current of the side that must lead.

### Offset sigma 5.3 ps on the new reference
- Symptom: pfdcp.offset_ps over 30 samples at tt: sigma 5.27 ps (the first cut at 100 uA: 3.3 ps),
  with Icp 82 uA at vmid.
- Cause: the idle buffer's offset (2.2 mV sigma, 30 seeds of cp_ugb alone) is charge shared onto out
  at each switching through src and snk: 2.4 ps a mV with the wide (W 40) PMOS cascodes first
  chosen. With an ideal buffer in its place the sigma is 1.5 ps (20 seeds).
- Fix: PMOS cascodes W 20; cp_ugb input pair 160/2 and mirror 8/8 with a 1 pF Miller capacitor
  (offset sigma 1.0 mV; a 10 mV step settles to 1 mV in 25-32 ns with 15-18 % overshoot at tt, ss and
  ff 125 C 1.71 V). Sigma over 30 samples: 3.69 ps at tt, 4.52 ps at ss, 3.07 ps at ff.

### Reset pulse shorter than the sink's rise at vlo
- Symptom: with vctrl at vlo, where Icp is lowest, dn's current reached 90 % 197-322 ps after dn's
  edge, 4-31 ps after the reset pulse had ended, at every corner and crossing.
- Cause: the sink settles slowly after S3's charge kick at its smallest current, and the pulse was
  two inverters long.
- Fix: two more delay inverters at L = 0.18: the reset pulse is 227-394 ps and outlasts both rises
  by 28-84 ps at tt, ss, ff and the four crossings.

### cp_ugb on the pump's reference: 37° of phase margin while sourcing at vhi
- Symptom: with the tail at 2 I_iref and the pull-up at 2 Icp, both from cp_core's copy, and the
  rest of the buffer unchanged, the loop gain had 37-38° of phase margin at vhi while the buffer
  sourced 1.3 Icp, at tt, ss and ff (scratch loop-gain decks of cp_ugb, cp_core, vco_vi and bias,
  schematic).
- Cause: the tail now follows Icp, so the first stage's gm rose about 2.5 times. gm1/gm5 put the
  Miller capacitor's right-half-plane zero near crossover, and the 8/8 mirror's gates put a pole near
  20 MHz. A larger Miller capacitor alone reached 60° only at 40 × 40 µm, with crossover down to
  4-10 MHz, too slow to settle within a 25 ns pulse.
- Fix: 5 kΩ of res_high_po in series with the Miller capacitor, and the mirror at 8/4. On the
  extracted buffer the margin is 67-71° sourcing 1.3 Icp at vhi and 81-84° sinking 1.3 Icp at vlo, at
  tt, ss, ff, ss_cold and ff_hot_low, with crossover at 11-45 MHz. The offset's sigma stays 1.0 mV
  (30 seeds at tt, scratch deck with the mirror and XM5 as drawn).

### cp_ugb: first stage starved at vhi at ss, −40 °C, 1.71 V
- Symptom: at ss_cold idle was 31.5 mV below vctrl at the end of the held up pulse at vhi, with
  crossover at 4 MHz (scratch deck, schematic).
- Cause: the 160/2 input pair needs a Vsg of 0.69 V there, against vdd − vhi = 0.62 V, so the tail's
  Vsd fell to 10 mV and its current to 2.7 µA.
- Fix: the pair at 320/1, the same area. idle_err_mv is 6.1 mV at ss_cold (pfdcp, pump extracted),
  though the tail still gives only 7.5 of its 18.6 µA there (schematic). A 640/0.5 pair fed the tail fully, but
  at ff, 125 °C, 1.71 V it left saturation at vlo and the systematic offset reached −21 mV.

### cp_ugb: systematic offset set by XM5's drawn fingers
- Symptom: XM5 at 28/1 left idle 1.6 mV above vctrl and moved pfdcp's offset_ps by −3.4 ps at tt.
  XM5 at 56/1, zero on the schematic, left the extracted buffer 0.35, 0.50 and 0.24 mV below vctrl at
  tt, ss and ff.
- Cause: the offset follows XM5's current density against the mirror's, and the layout draws XM3
  and XM4 as 2 µm fingers, which the models bin apart from the schematic's single 8 µm devices.
- Fix: XM5 at 48/1, drawn as eight 6 µm fingers and sized on the extracted netlist: idle within
  0.2 mV of vctrl at vlo, Vmid and vhi at tt, ss and ff. cp.offset_ps is −2.62, −2.99 and −3.04 ps
  (signoff/cp.toml, −2.45, −2.89 and −2.67 ps before). The 56/1 buffer gave −2.06, −2.28 and −2.51 ps,
  a trim by offset that was not kept.

## Oscillator (vco_stage, vco_vi, vhold, vco, bench vco): design failures

Each entry: symptom, cause, fix. Figures are from the schematic (ngspice, SKY130 models).

### V-to-I dead at vctrl = 0.5 V with 1.8 V devices
- Symptom: a source-degenerated nfet_01v8_lvt, or a degenerated lvt pair (vctrl against vmid), gives
  no current, or a current far from linear, below about 0.65 V.
- Cause: nfet_01v8_lvt needs Vgs ~0.57-0.59 V at 20 uA (w/l = 10/1) at tt, ss and ff alike, so the
  source (and any tail below it) sits at ~0 V when vctrl = 0.5 V. A PMOS pair has the opposite
  problem: its tail needs ~1.8 V at vctrl = 1.2 V, above the 1.71 V supply at ss.
- Fix: native nfet_03v3_nvt (Vgs 0.11-0.14 V at 20 uA over tt/ss/ff, L between 0.5 and 0.9 um, the
  range its models cover) as a follower degenerated by res_high_po. With its body effect (body = vss)
  dI/dvctrl falls by ~7 % from 0.5 to 1.2 V.

### Ring saturating in frequency at high tail current
- Symptom: first cut (pfet_01v8 loads) reached only 720 MHz in band 7; frequency rose 1.8x for
  2.2x the current; the tail node sat at 0.06 V.
- Cause: pfet_01v8's |Vth| ~1 V puts the load's low level, and so the crossing point of the
  outputs, at ~0.7 V; the pair's common source then leaves the tail devices no headroom, and the
  legs do not deliver their current.
- Fix: pfet_01v8_lvt loads (w 30 diode, 20 cross, l 0.35), nfet_01v8_lvt pair w 15 l 0.3: the
  crossing point is ~1.1-1.3 V and the ring spans 0.4-1.05 GHz at tt.

### Band 7 short of 1.03 GHz, then band 0 above 420 MHz
- Symptom: leg unit 9 gave band 7 at 1.2 V = 1001 MHz at tt (read through /32); leg unit 10 with a
  base of 6 units put band 0 at 0.5 V at 431 MHz (ring nodes).
- Cause: the ring's frequency grows less than linearly with current, so the top band needs a
  larger current ratio than a linear law suggests; the base leg and the tail share band 0's floor.
- Fix: leg unit 10 (10/20/40), base 4, tail 20 units: band 0 ~408 MHz, band 7 ~1053 MHz at the
  ring nodes at tt, with the least overlap (band 0/1) at ~33 %.

### Bench: a present /32 edge counted as missing
- Symptom: one point (band 2, 1.2 V) printed no frequency although three div edges followed the
  start-up.
- Cause: the edge count was mean(x)*length(x) = 2.9999999, tested with `ge 3`.
- Fix: test the count with `gt 2.5`.

### Benches: the /32 output loaded by a smaller inverter than the detector's
- Symptom: the vco, shaper, startup and divider benches and the model's decks loaded div with an
  inverter of 0.5/1 µm (2.52/5.04 µm in the model) that they named the detector's input inverter.
- Cause: the detector's div input inverter is 10.08/1.26 µm, sized for its delay's insensitivity to
  the input edge, and the loads were not updated with it.
- Fix: every bench loads div with the detector's own input inverter. The vco bench's band ends moved
  by at most 0.2 MHz at tt, ss and ff (`make logic-bands`, with the pump's new buffer in the same
  run), and the shaper's duty at tt is 49.66 % (shaper bench, nominal sample).

### Bench: power figure never measured
- Symptom: `&pv: no such variable` at every point.
- Cause: `meas ... to=<tstop>` with tstop printed to 6 digits fell just past the end of the run; and
  the `op` at the start read v(vmid), which `.save` had left out.
- Fix: measure the average from 20 ns to the end without `to`; save v(vmid).

### DC operating point of the ring fragile at ff and at -40 C
- Symptom: a plain `op` of vco (ring + vco_vi), with or without vhold, shaper and divider, fails
  dynamic gmin, true gmin and source stepping at ff (-40 C), also at tt with -40 C, and falls back
  to ngspice's transient op (fast for the oscillator alone, minutes with the divider). With the
  ring's initial condition on outp/outn, the transient's own operating point converges at tt, ss
  and ff (at ff after true gmin stepping). The ring alone with ideal gate voltages converges at once.
- Cause: not found in full; the symmetric DC point of four regenerative stages fed from mirror
  diodes that start from zero current is badly conditioned (a 1e12 ohm shunt on every node, the
  `rshunt` option, makes it converge at once). Nodesets on the ring and bias nodes did not help.
- Fix (for now): the bench does no separate `op`; it reads vmid from the first transient, which
  starts from `.ic v(outp)=0.9 vdd, v(outn)=0.55 vdd`. Decks that instantiate vco should give the
  same initial condition.
- Later: with every leg on ntail (no nleg filter) the `op` of the vco, startup and shaper decks
  converges by dynamic gmin stepping at tt, ss, ff and the four crossings, so the decks start from
  it with one stage 1 mV apart and no full-rail initial condition.

### Oscillator gain at the lock band spreads about 3x over corners
- Symptom: Kv in the band nearest 640 MHz at vmid, read through /32: tt 216-242 MHz/V (band 1),
  ss 123-134 (band 3), ff 329-380 (band 0).
- Cause: the control current's slope goes as 1/R (about +-20 % over the res corners, the wrong
  way at ss and ff for the ring), and the ring's df/dI at 640 MHz is larger when it is fast (ff
  needs less current for 640 MHz, in the steep low-current part of its curve).
- Not fixed in the first cut. A cure is a control current proportional to the band's current
  (tail and legs both scaled by vctrl), which makes Kv ~ f x const at the lock point.

### Proportional ring hysteretic at low current
- Symptom: with every tail leg on vctrl (no fixed share), the ring at tt gave about 105 MHz at
  153 µA a stage (vctrl 0.5 V) against 433 MHz at 167 µA (vctrl 0.85 V); the outputs sat at a rail
  for several nanoseconds each half cycle (scratch transients of four stages on vco_vi).
- Cause: in weak inversion the diode and cross-coupled loads of width Wd and Wc give a stage gain of
  (Wd + Wc)/(Wd - Wc), 5 at Wc = 2/3 Wd; past a small input the load cannot absorb the pair's
  current and the stage saturates, so the ring relaxes instead of ringing. The old fixed leg share
  kept the current above this region; proportional control takes band 0 at 0.5 V down to about
  100 µA.
- Fix: cross-coupled loads at 0.43 of the diode (gain 2.5 in weak inversion).

### Ring frequency flat or falling with current at ss, -40 °C, 1.71 V
- Symptom: with the cross-coupled loads at 1/3 of the diode, f stayed at 455-465 MHz from 145 to
  218 µA a stage at ss -40 °C 1.71 V, and at 1/6 it fell from 860 to 680 MHz as the current rose
  from 214 to 568 µA; tt, ss and ff were monotonic.
- Cause: the pfet loads' threshold (about 0.55 V cold at ss) makes the full-switching swing
  |Vtp| + Vov, about 0.8 V; with weak cross-coupling the ring passes from small-signal ringing to
  full switching inside the band range, and the growing swing eats the added current.
- Fix: 0.43 keeps the ring in full switching from the lowest band current, monotonic at every
  corner and crossing (f rises from 200 MHz at 51 µA to 740 MHz at 717 µA at ss -40 °C).

### Control path pole at 5.6 MHz
- Symptom: an AC run from vctrl to the ring's supply current (band 7, every leg on ntail) showed
  a pole at 5.6 MHz at ss (7.4 tt, 9.4 ff), 8.8 ° of phase at 0.8 MHz.
- Cause: ntail drives the gates of 8 + 4 x 87 tail units; at w = 4, l = 2 that is about 20 pF on
  the diode's transconductance.
- Fix: tail unit w = 3, l = 1.5 (same W/L): 9.3 MHz at ss, 12 tt, 15 ff. The pole stays in the
  loop's path (vctrl to ring current) and the model must carry it.

### Control path's jitter 9.8 ps against its 4 ps share
- Symptom: model bench at tt (CI run of 4c4b6e4): the control path, vco_vi as tail modulation,
  adds 9.82 ps of random jitter (estimate from device noise), the tail diode XNT alone 8.36 ps and
  the pmos mirror 3.5 ps a side; the ss stretch row was missed at 16.8 ps.
- Cause: the whole control current, 62 µA at the tt lock point, passed through 8 tail units and a
  mirror biased near weak inversion. The tail diode's flicker noise dominates ntail up to about
  3 MHz, and its share of the current (noise power over the current squared) is fixed by the
  units' geometry, which must match the ring's own tail units. A pole on ntail filters the control
  signal with the noise: an extra pole at 5 MHz, scaled into the model's loop, gives 10.7 ps at
  40.7° of phase margin (scratch .noise of vco_vi with the ring).
- Fix: every part of the control path at seven times its current (follower, R_vi as seven
  resistor units, enable switch, mirror, 56 tail units), the pump's reference unit left as one,
  so the ring current, Icp and the loop gain stay as they were and the path's noise power relative
  to its current falls sevenfold. The control pole rose from 8.0 to 24.9 MHz at tt: 3.59 ps of
  control path and 9.33 ps in all at tt, 10.38 ps at ss (doc/attempts/jitter-budget.md). The
  higher pole also lifts the phase margin at vhi at ss −40 °C 1.8 V with high R and C from 44.5°
  to 48.8° (model bench, scratch corner).

### Planted fault vco_vi_reference_short no longer trips the jitter row
- Symptom: tests/faults/vco_vi_reference_short.patch does not apply to vco_vi at 56 tail units
  (`git apply --check`: patch failed at spice/vco_vi.spice:18). Applied by hand to a scratch copy
  (XNT at w = 1, l = 0.5, m = 56), the model bench at tt gives 10.71 ps of random jitter, the
  control path 5.44 ps, against the row's 15 ps, so the fault would go uncaught.
- Cause: the patch was written against XNT at m = 8 and aimed at a design whose control path
  already gave 9.8 ps; at seven times the current, a ninth of the diode's area no longer pushes the
  total over 15 ps.
- Fix: the fault is replaced by vco_vi_reference_narrow: the pump's reference unit XNI drawn at the
  minimum width (w = 0.42 where the tail unit is 3 um). On a patched copy the model bench at tt gives
  24.5 ps of random jitter (row jitter, judged at tt alone, so one model bench), a crossover of 0.15
  to 0.19 MHz and a lock time of 19.95 us. A first replacement, XNI scaled by seven with the rest of
  the path, was caught by row crossover (2.28 to 2.76 MHz at tt), but that row is judged at three
  corners and the faults check took 704 s of a 1983 s CI run (commit 696f106).

### Band map from a full-rail kick 3 % off
- Symptom: scratch band maps started from v(p2) = vdd, v(n2) = 0.6 vdd read band 2 at 0.85 V at
  654 MHz where the bench started from the DC point reads 675 MHz.
- Cause: the kick couples into ntail, whose time constant (about 16 ns) is longer than the 18 ns
  measured, so the tail currents were still moving.
- Fix: every bench starts the ring from its DC point with one stage 1 mV apart; even so the
  frequency falls by about 1.4 % with the same time constant after the start (ntail settles to
  the oscillating tail nodes), so the vco bench reads its period only after the divider has
  settled, 30 or more cycles in.

### vco bench: /32 half period 14 or 17 ring periods
- Symptom: band 0 at 0.5 V at ff and band 7 at 1.2 V at ss printed no frequency: the first two
  crossings of div after 10 ns were 14 and 17 ring periods apart, against 16.
- Cause: from the DC point the TSPC stages start with floating nodes half-way, so the divider
  miscounts over its first one or two output edges; and in steady state the retimed rise and fall
  of div may land 15 and 17 ring periods apart when the ripple's two delays straddle a clock edge.
- Fix: the period is read over a whole /32 period, from div's third crossing to its fifth, which
  costs 76 cycles a point at the bound instead of 34.

### Start-up bench: fast bands reported as not starting
- Symptom: bands 5 to 7 at vmid printed "does not start" at tt, though the ring started in 1.3 ns.
- Cause: the full-swing cycles were kept in a vector of 100; above about 800 MHz a 125 ns run has
  more, and the overflow was read as no start.
- Fix: room for 400 cycles.

### Conditional netlist sections with the kit's models
- Symptom: `.if (win == 1)` around the window pump, to leave it out of the band runs, stopped
  ngspice with "Undefined parameter [rrdl]" in the kit's resistor models.
- Cause: not found; any `.if` in a deck with the kit's model files gives it, while the same
  construct without the kit works and follows alterparam and reset.
- Fix: the vco bench is a command, benches/vco.py, that runs the pump's window deck (run window)
  and then the bands deck without the pump at the window's ends (run bands), the ring's reference
  into a diode like the pump's reference unit: 186 CPU seconds at tt where the one deck with the
  pump and four more points took 580 (single runs side by side, 2026-12-21).

### DC point lost again with mismatch at ff, -40 °C
- Symptom: in the shaper bench's 30 mismatch samples at ff, three of the first seven spent over
  20 CPU minutes in their first `op`: dynamic gmin, true gmin and source stepping failed and
  ngspice crawled through its transient op.
- Cause: as before, the symmetric DC point of the ring with the shaper and the TSPC divider, whose
  dynamic nodes have no DC path, is badly conditioned; mismatch tips some samples over.
- Fix: `.options rshunt=1e12` in the vco, startup and shaper decks (about 1 pA a node); the same
  sample's `op` then converges by dynamic gmin stepping in 0.6 s, and the tt and ff figures moved
  by less than 0.03 % of duty.

### Ring frequency rises with temperature (open)
- Symptom: band 3 at vmid at tt, 1.8 V: 653 MHz at -40 °C, 798 MHz at 125 °C (+22 %); over the
  bands +15 to +22 % at tt, +24 to +29 % at ss, +9 to +13 % at ff (scratch deck of the vco bench's
  points, every band at vmid, six corners at 1.8 V). A band chosen cold and heated to 125 °C lands
  near vlo, so vmon's recalibration (DR5) is what holds lock over a full warm-up.
- Cause: the cross-coupled loads switch fully, so the swing is about |Vtp| + Vov and falls with the
  pfet's threshold as the die heats; the control current adds a little (I_iref at vmid at tt,
  1.8 V: 8.02 µA at -40 °C, 8.72 µA at 125 °C, scratch operating points of vco_vi).
- Status: open; a flat coefficient at vmid needs a control current that falls with temperature
  without leaving the filter's resistor unit, or a swing set apart from the load's threshold.

## Failures: output path and divider (shaper, outbuf, divclk, div2, retime, divider)

### Shaper duty 54 % with one self-biased amplifier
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

### pfet_01v8_lvt at L = 0.15 um
- Symptom: ngspice stopped on the subcircuit line ('Error on line ...', no model).
- Cause: the kit's pfet_01v8_lvt starts at L = 0.35 um.
- Fix: the shaper's lvt PMOS are L = 0.35 um.

### Measures in a .control loop print figures
- Symptom: every `meas` in a .control loop prints `name = value`, and the sign-off reads every such
  line as a figure; a measure that finds no crossing prints an error that reads as a failed measure.
- Cause: ngspice's meas command prints its result.
- Fix: the benches send loop measures to /dev/null, count the crossings first (linearize, compare,
  difference) and measure only crossings that exist; only the figures are echoed.

### Duty measured negative
- Symptom: duty of -40 % in the first measure.
- Cause: `meas ... rise=1 td=t0` with t0 the time of a rising crossing skips that crossing, so rise k
  and fall k were one period apart.
- Fix: td = t0 - 50 ps.

### Shaper bench's band search stuck or oscillating
- Symptom: at ff the search went band 0 (584 MHz) -> band 1 (727 MHz) -> band 0 -> ..., and the vctrl
  step was taken from band 1's frequency while band 0 was kept, so vctrl clipped at 0.5 V and the
  final run had too few clk_out periods in its window: no figure. A string test on the search's
  phase (`if $phase eq 'band'`) never held, so the search repeated the first run.
- Cause: bands at ff are about 143 MHz apart at vmid, twice the step assumed; the vctrl step used the
  last frequency, not the kept band's; ngspice's `if` compares numbers.
- Fix: the search keeps the band nearest 640 MHz and its frequency, stops when a band repeats, then
  takes two vctrl steps (200 MHz/V, then the Kv just measured) from the kept band's frequency; the
  phase is a number. ff: band 0, 1.08 V, 641.3 MHz.

### Duty spread over mismatch with the real ring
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

### Scratch runs without the sign-off's ngspice settings
- Symptom: a sample of benches/shaper.sp rerun by hand gave 50.2 % and 584 MHz where the sign-off's
  run of the same deck and seed gave 53.2 % and 627 MHz.
- Cause: the sign-off runs ngspice with its own start-up file (ngbehavior=hsa among others); the
  scratch folder had only num_threads=1.
- Fix: scratch runs use the sign-off's start-up file and its corner headers (the kit's .lib
  sections keep typical resistors at ss and ff; the corners here take high and low).

### Shaper bench hung at ff
- Symptom: two of 30 mismatch samples at ff ran for over 25 minutes (killed) in the bench's first
  `op`: dynamic gmin, true gmin and source stepping all failed, then ngspice's transient fallback
  crawled.
- Cause: the ring's symmetric DC point (and the shaper's cross-coupled pair) at -40 C with mismatch;
  the .ic on the ring's outputs applies to transients only.
- Fix: no `op`; the band search starts at vhold's nominal Vmid (17/36 of vdd) and every transient
  starts from the .ic. Both samples then ran in under a minute (51.4 and 49.4 %), and a full ff run
  of 30 samples completed.

### Duty spread: what is left
- After the two changes above, 12 tt samples rerun node by node: ring crossings sigma 0.26 %, the
  amplifiers' differential crossing 0.5 %, the ya/yb crossing 0.96 %, clk_out 1.05 %. The path
  inverters read oa and ob against their own thresholds while oa and ob move slowly. Not fixed yet:
  a second differential stage (two more Bazes amplifiers on oa/ob) before the blend gave
  51.0 +- 0.52 % at ff and 50.1 +- 0.66 % at tt in scratch runs with a sine drive (0.32 mW at ff),
  not yet run with the ring.

### Divider: TSPC late stages lose their state at ff, 125 °C
- Symptom: divider bench at ff 125 °C divided by 32 only from 460 MHz (1.71 V), 500 MHz (1.8 V) and
  600 MHz (1.89 V) up; below, div came at /8 or /16, and at 1.89 V with R and C high band 0 at 0.5 V
  gave no /32 reading (crossings runs, doc/crossings.md).
- Cause: the fifth div2 stage holds each state for 16 ns at a 500 MHz input, and the dynamic nodes
  of a TSPC stage leak away in that time at ff and 125 °C.
- Fix: the last three stages are div2s, a static master-slave flop with clocked feedback; the first
  two stay TSPC for speed. Divider bench (schematic): 200 MHz (the sweep's bottom) to 4 GHz at ss and
  to 6 GHz at ff 125 °C at 1.71 and 1.89 V. The ripple delay from divclk's rising edge to the /32
  edge grew from 1.08 to 1.36 ns at ss and from 0.67 to 0.71 ns at ff (scratch transients at
  640 MHz), which leaves retime 0.24 ns of setup at ss at 640 MHz.

### Retime on a single divclk edge
- Symptom: with d5 sampled by the divclk-clocked flop on the rising edge after the one that launched
  the ripple, d5's falling edge came 203 ps before that flop's clock (after its local buffer) at ss
  and 680 MHz, and with every wire load of divclk, div2, div2s and retime tripled it came after the
  edge, leaving 134 ps of hold (scratch transients of the divider).
- Cause: the ripple from divclk's rising edge to d5 takes 0.73 ns at ff and 1.37 ns at ss, close to
  a whole 680 MHz period (1.47 ns), and one divclk edge has to sample both ends.
- Fix: retime takes the /2 output d1 as well. A first flop samples d5 on d1's rising edge, two
  periods after the launch, and three inverters at l = 0.5 (0.3 to 0.4 ns at ff, 0.6 to 0.65 ns at
  ss) bring its output to the divclk flop near the middle of divclk's cycle. Divider bench at 600 and
  680 MHz: at least 514 ps of setup (ss, the divclk flop) and 508 ps of hold (ff, the first flop) at
  tt, ss and ff, and the same least figures at the four crossings; with the wire loads tripled,
  312 ps of setup at ss (scratch). The single-edge retime still meets the rows' 150 ps on the
  schematic, so the planted fault retime_chain_long lengthens the chain instead (29 ps of setup at ss).

### shaper bench: mismatch samples stuck in the transient operating point
- Symptom: in a CI run 13 of the 90 shaper samples gave no duty, and in later runs at ss and ff
  single samples sat for over 15 minutes in ngspice's transient fallback for the operating point.
- Cause: the .ic that pulled one ring stage 1 mV apart turned each transient's operating point into
  a constrained solve that failed gmin and source stepping with some mismatch draws, although the
  plain operating point of the same sample converged by source stepping. Three runs a sample, each
  with two operating points, gave the fallback many chances.
- Fix: the ring leaves its DC point on a 30 aC kick into outp (about 1 mV), so each transient's
  operating point is the plain one; the frequency is read from clk_out in every run, and a run within
  2.5 % of 640 MHz gives the figures, so most samples take two runs of 23 ns.

### Duty spread over mismatch led by the PMOS pairs and the small inverters
- Symptom: the CI run of commit 4c4b6e4 gave a 3 sigma duty spread of 2.57, 2.77 and 2.67 % at tt, ss
  and ff (30 samples) against the 1.5 % budget.
- Cause: the PMOS pairs run near their threshold at the ring's common mode and carry most of the
  amplifiers' gain, and the kit scales nfet_01v8's threshold mismatch up for small devices (35 mV
  sigma at 0.6/0.15 um). Each device's threshold moved by 1 sigma at tt (scratch decks): the PMOS
  pairs made 54 % of the variance, the path and blending inverters' NMOS 35 %, the NMOS pairs under 1 %.
- Fix (partial): inverters 1.2/3.6 um and PMOS pairs w = 20 um: 1.46, 1.60 and 1.84 % (shaper bench,
  30 samples). At ff the ring's own offsets (last stage's diode loads above all) are about two thirds
  of what is left (doc/attempts/shaper-mismatch.md).

### make logic-bands stopped after the model bench at ss
- Symptom: `make logic-bands` ended with Error 1 right after `signoff sim ... model --corner ss`,
  before it wrote ss's band files; the run printed the row jitter (a tt row) as missed at ss
  (16.23 ps) and no other error.
- Cause: with --corner ss every row is judged at ss, so the tt-only jitter row counts as missed
  there; the recipe's `set -e` then stops on the command's status (read from the log, not tested
  further).
- Fix (for this regeneration): ff's three runs and the recipe's file-writing and bands.py steps were
  run by hand with the recipe's own commands; the recipe itself is unchanged.

## Design failures: control logic (pll_ctrl) and its testbench

Figures come from the logic's testbench (benches/logic/pll_ctrl_tb.sv in Icarus, with the plant of
benches/logic/plant.sv). The plant's band tables come from the vco bench (schematic): the first-cut
ring's for the notes up to the deep first DN, the proportional ring's at tt, ss and ff, with the
pump's law from the pfdcp bench, for the notes after it.

### Lock detector never locked again after a loss from vmon
- Symptom: with auto_recal = 0, lock lost at vhi, the drift taken back and vhi low again, locked
  stayed 0 for good although D was steady.
- Cause: the count of steady cycles saturated at 511 and the test for 4 windows added 1 to it in 9
  bits, which wrapped to 0.
- Fix: the count is compared with the window length less 1, and cleared whenever vlo or vhi is high
  outside the acquisition time, so that 4 clean windows follow a loss.

### A single slipped cycle could keep locked
- Symptom: with D counted on rising edges only, a slip moves D by 1, inside the ±1 that the sampling
  of an edge coinciding with clk_ref needs, so one slipped cycle left locked at 1.
- Cause: a difference of rising edges cannot tell a slip from the sampling uncertainty.
- Fix: a second Gray counter on clk_div's falling edge; D counts both edges of both clocks, so a slip
  moves it by 2. The detector tracks the spread of D since the capture, so a capture taken on either
  side of the sampling uncertainty still sees the slip.

### Gray counter unknown for the whole testbench run
- Symptom: every search count was x and no case locked.
- Cause: rst_n was declared with the value 0, which gives no falling edge, so the counter on clk_div
  was never reset (the counter on the falling edge was, by clk_div's first edge from x).
- Fix: the testbenches start rst_n unknown and drive it low, which is a falling edge. The reset test
  also starts clk_div unknown.

### Plant too slow at 2 ns steps
- Symptom: 25.7 s of run time for 0.93 ms of simulated time (one case).
- Cause: the ring's phase was integrated by the trapezoid rule in steps of 2 ns throughout.
- Fix: the filter update also gives the exact mean of vctrl over each interval, so the plant steps
  from one divider edge to the next, and only while the pump drives or vctrl moves by more than
  10 mV between its nodes are the steps short (2 or 10 ns). The whole bench runs in 2 to 5 minutes.

### Drift cases read vctrl after vhold had pulled it back
- Symptom: a recalibration from vhi was reported at vctrl 1.089 V with vhi = 0.
- Cause: the bench read the flags one cycle after locked fell, when hold had already pulled vctrl
  towards Vmid (C2 moves through the switch and R with a time constant of about 40 ns).
- Fix: vctrl, vlo and vhi are recorded at the falling edge of locked.

### Lock declared, then dropped by the pull-in's last step
- Symptom: with the ring scaled so that the loop lands 30 mV inside vlo's release point (case
  deep_first_dn), locked rose 6.4 µs into TRACK and fell 0.65 µs later, in lock.
- Cause: D had stepped by 1 at the end of the pull-in, inside the 4 windows. That value stayed in the
  spread, and the sampling of the coinciding div edge then gave the other side, a spread of 2.
- Fix: the spread starts again from the present D when lock is declared.

### Deep first DN too shallow for vlo with a larger C2
- Symptom: with a filter and pump of the size expected after the redesign (C2 12.7 pF, C1 190 pF,
  R 4 kΩ, Icp 80 µA following the control current; a scratch run, not committed), case deep_first_dn
  saw vlo low throughout and failed, since it requires vlo to have been high.
- Cause: 45 ns of DN from Vmid moved vctrl by only 0.16 V there (0.85 to 0.69 V), short of vlo.
- Fix: the case scales the ring so that the picked band locks 30 mV inside vlo's release point;
  the pull-in then crosses vlo with either filter (17 cycles with the larger one).


### Band tables from a summary that leaves figures out
- Symptom: after the proportional ring, the printed output of `signoff sim signoff/pll.toml vco`
  ended with "and 2 more" (win_low_v and win_high_v missing), and it no longer held
  kv_low_mhz_per_v and kv_high_mhz_per_v, so the plant's tables could not be regenerated from it.
- Cause: the printed summary lists only the first figures of a run, and the vco bench now prints
  the lock band at vlo, vmid and vhi (f_vlo_mhz, f_vmid_mhz, f_vhi_mhz and Kv at each) in place
  of Kv at Vmid ± 0.25 V.
- Fix: `make logic-bands` keeps the name = value lines of each run's log. bands.py fits each
  corner's curvature to the lock band's three frequencies (the band's ends fixed at the window's)
  and fails if the curve misses any of them by more than 3 % (at most 0.12 % with the present
  ring).

### Drift and railing cases sized for the first-cut ring
- Symptom: on the present ring's tables, recalibration_from_vhi, recalibration_from_vlo,
  warm_up_ss, cool_down_ss and auto_recal_off saw no loss of lock (after −8 % at tt vctrl settled
  at 1.046 V, vhi trips at 1.150 V), rail_before_first_lock locked at about 1.33 V inside the
  acquisition time, and force_band locked in band 7 at tt.
- Cause: the cases set fixed ring scales (0.92, 1.18, 0.8) chosen for the first-cut ring, whose
  Kv at lock was 128 to 351 MHz/V. The proportional ring's Kv is 378 to 610 MHz/V, and at tt every
  band reaches 640 MHz within the pump's range (band 7 at 0.515 V, below vlo).
- Fix: the testbench computes these stimuli from the plant's curves: a drift ends with the lock
  point 30 mV past the trip point (30 mV short of it in warm_up_ff), and a ring that must rail or a
  forced band that must not reach 640 MHz is slowed to 10 % short of 640 MHz at the rail. The logic
  is unchanged.

### No band left after a slowdown that trips vhi at ss
- Symptom: warm_up_ss (ring slowed until band 4's lock point is 30 mV past vhi, −18.4 %) lost
  lock with vhi high, but neither search found a count above 256, so cal_fail rose with band 7.
- Cause: at ss band 7 runs at 763 MHz at vmid, so no band is above 640 MHz once the ring is below
  0.839 of its speed, and carrying band 4 from its lock point (0.777 V) past vhi (1.093 V) takes
  0.828. The logic follows its rule. With the ring's temperature coefficient at ss (+24 to +29 %
  from −40 to 125 °C, see the oscillator's failures), a band chosen hot and cooled may meet this.
- Fix: the case expects what the search rule gives for the drifted ring, as the bench's model of
  the search predicts it: cal_fail after the retry, with band 7 kept. The ring's reach above
  640 MHz at ss is open for the oscillator.

### Shaper bench: one mismatch sample's DC point fell into the transient op
- Symptom: in the CI run of 03986f1 the shaper bench's ff_sample_30 ran for over 16 minutes; its
  second operating point (band 0, vctrl 0.78 V) failed dynamic and true gmin stepping and source
  stepping, and ngspice crawled through its transient op.
- Cause: the retime's first flop and delay chain add nodes whose DC state the ripple divider's
  loops leave loosely defined, and with that sample's mismatch the shunt of 1e12 ohm on every node
  was too weak to carry gmin stepping through. The same sample converged on the single-flop retime;
  1000 Newton iterations a step instead of 100 did not help.
- Fix: the shunt is 1e11 ohm (about 10 pA a node). The same deck then converged by dynamic gmin
  stepping and ran in 8 s; 1e10 and 1e9 ohm gave the same duty within 0.001 % (scratch copies with
  the bench's ngspice settings).

### A stuck window flag tore the clock down for ever
- Symptom: with vhi forced high 30 µs after the first lock at tt (a copy of the logic bench), 3 ms
  gave 17 searches and 16 rises of locked, each held about 16 µs, and cal_fail never set.
- Cause: vlo and vhi were ignored through the acquisition time, so lock was declared with a flag
  high and lost as soon as the acquisition time ended, and every search found the same band.
- Fix: locked rises only with both flags low, and a TRACK whose acquisition time ends without lock
  is counted; the third in a row sets cal_fail and the logic stays in TRACK. Logic cases
  vhi_stuck and vlo_stuck at tt, ss and ff; the old logic fails vhi_stuck_tt with 9 searches in
  1.46 ms.

### A divider skip fixed at 650 MHz fell outside the search
- Symptom: after the band tables were regenerated on the 23-unit ring (8c1eafe), case
  divider_skips_in_search of the logic testbench (RTL in Icarus) ended with band 2 and cal_fail 0
  after one search.
- Cause: the case made the divider skip above a fixed 650 MHz, and band 2 at Vmid at tt now runs
  647.1 MHz, so no count in the search was halved.
- Fix: the skip point lies midway between 640 MHz and the slowest band above it at Vmid, from the
  plant's own curves (644 MHz on these tables): cal_fail 1 after 2 searches, band 1.

## Design failures: the phase-domain model and its bench

Each entry: symptom, cause, fix. Figures are from the model bench (`signoff sim signoff/pll.toml
model`, schematic blocks) unless a scratch run is named.

### Band frequencies read high when the band steps inside one transient
- Symptom: band 3 at Vmid read 642.1 MHz at ss when the bands were stepped 0, 1, 2, 3 in one
  transient, and 637.1 MHz in a transient that started in band 3; every later point of that run
  was about 5 MHz high.
- Cause: switching a leg on moves its devices from triode to saturation, which draws charge from
  the legs' gate line nleg; vco_vi filters nleg through 95 kΩ and 70 pF (6.6 µs), so the error lasts
  for microseconds. The logic waits SETTLE after each band change for this reason.
- Fix: each band runs from its own operating point, and only vctrl steps within a run (a step
  and its return moved band 3 by 0.05 MHz).

### Impulse sensitivity from kicks bunched on part of the cycle
- Symptom: rj_vco_ps 29.2 at ss against 7.3 at tt; the common-mode sensitivity showed a lobe ten
  times the typical corner's.
- Cause: the kicks were placed at the nominal 640 MHz period while the kicked ring ran at 636 MHz,
  so each pair of kicks crept 0.024 of a cycle back and the 16 phases covered 0.6 of the cycle; the
  Fourier fit then filled the rest.
- Fix: each mode's phase steps by 17/32 of a cycle from kick to kick, which spreads the phases over
  the cycle for any period within a few percent, and the phases are measured, not assumed. ss then
  gave rj_vco_ps 7.6.

### Lock deck stopped with "Timestep too small" at its last point
- Symptom: at ss, ngspice aborted at exactly the stop time with a step of 2.5e-23 s.
- Cause: the stop fell on the 10 ps grid of the drives' edges and the last step shrank to nothing.
- Fix: the stop is placed off that grid.

### NaN in a .noise run at ff
- Symptom: pump_noise.raw at ff held -nan.
- Cause: the kit's flicker model gives NaN for a device at zero current (cp_drv's output NMOS at
  Vds = 0 with both switches on), in that device's flicker vector alone; its total and the output
  total stay finite.
- Fix: the reader checks the frequencies, the output total and each device's total, and the
  devices must still add up to the total.

### Landing runs leave the measured f(vctrl)
- Symptom: the lock-time runs stopped with vctrl outside the measured 0.49 to 1.21 V at tt.
- Cause: while a long up or dn pulse flows, vctrl on C2 sits up to Icp·R·C1/Ctot (0.7 V) away from
  C1's voltage, so it swings far beyond the landing point during acquisition.
- Fix: the lock band is measured from 0.22 to 0.72 VDD, and beyond that f(vctrl) continues along
  its end slopes in the event-driven run; lock_time_us prints the span of vctrl and says when the
  continuation was used.

### Band frequencies read while ntail settles
- Symptom: with every tail leg on ntail, a step of vctrl from 0.85 to 0.63 V in band 2 moved the
  ring's frequency with a time constant of about 18 ns at tt, 23 ns at ss and 17 ns at ss −40 °C
  (scratch transients of the oscillator path, cycle by cycle), so a /32 period read 12 ns after a
  step, as the bench did for the first-cut ring, was off by several MHz.
- Cause: ntail's diode drives the gates of the four stages' 87 tail units each; the control path
  from vctrl to the ring's current has a pole at 6.4 to 10 MHz (run ringnoise).
- Fix: the bands and the lock band's curve run in one transient again (the legs' 6.6 µs filter that
  made each band start from its own operating point is gone), and every point waits 100 ns after a
  change of band or vctrl; the first point is read from div's third to fifth crossing after the
  ring's start from its DC point. The pole enters the model's loop gain and its lock transient.

### Cubic through five points misses band 7 at ss −40 °C
- Symptom: at ss −40 °C 1.71 V the model bench stopped with "the fit misses a point by 0.783 MHz"
  (crossings configuration, band 7).
- Cause: the ring's f(I) bends at its top there: 785, 711, 630 and 498 MHz/V between the curve's
  points from 0.38 to 1.23 V.
- Fix: a sixth point at 0.66 VDD and a quartic fit; its worst miss is 0.34 MHz there and 0.06 MHz
  at tt, held to 0.1 % of 640 MHz (the cubic's bound was 0.05 %).

### Quartic through six points misses band 2 at sf
- Symptom: at sf, 1.8 V and 27 °C, a process corner outside the configurations, the model bench
  stopped with "f(vctrl) of band 2: the fit misses a point by 0.668 MHz" against its bound of 0.1 %
  of 640 MHz (scratch configuration with sf and fs added, schematic, the pump as extracted).
- Cause: the ring's f(vctrl) flattens at its top there, 554, 491, 435, 378 and 275 MHz/V between
  the curve's six points from 0.40 to 1.30 V. The points are smooth and rising, and the bound judged
  the quartic's shape rather than the measurement.
- Fix: the curve passes through its points as a cubic Hermite interpolant with the not-a-knot
  spline's slopes, each held between zero and three times the smaller neighbouring secant, so that it
  rises wherever the points rise (model/phase.py). The only check left is that the points rise. The
  settling deck's stand-in takes the same curve as a pwl table, its end segments on the end slopes.
  At sf the model bench then ran (crossover 0.68 to 0.86 MHz, margin 53.1° at least). At tt vlock
  moved 0.13 mV lower, Kv and the crossovers by under 0.5 % and the jitter estimate from 9.34 to
  9.40 ps (model bench, schematic, the pump as extracted); the loop bench's rows still passed there.

### The model's oscillator ran faster than the pll
- Symptom: from the model's preset for 640 MHz the whole pll deck ran at 637.68 MHz at tt (loop
  bench, open run).
- Cause: the model's oscillator decks left out the pll's wire loads between blocks (4 fF on each
  ring output, 8 fF on the shaper's output, 10 fF on div and iref).
- Fix: the decks carry them; the whole deck then ran within 0.01 % of 640 MHz from the model's
  preset at tt, ss and ff.

### The ring's frequency depends on the time step
- Symptom: band 2 at 0.85 V at tt read 666.0, 670.0 and 671.5 MHz at 25, 50 and 100 trap steps a
  640 MHz cycle (scratch runs of the oscillator path).
- Cause: the trapezoidal rule's phase error in a ring oscillator.
- Not fixed: every ring run of the model and loop benches uses 50 steps a cycle, so the model's curve
  and the transistor runs share the error (about 0.3 % low), and the loop bench's open part
  measures the deck's own frequency at that step.

### The control path's jitter read a third of its value
- Symptom: the ringnoise deck's gain read gave 0.316 on a resistive divider of 0.1 from vctrl and
  0.866 on one of 0.75 (tests/test_blocks.py at c6b858f); at tt ntail's gain from vctrl is 0.107
  (the same deck's two densities at 1 kHz, model bench at 48bc782).
- Cause: ngspice gives onoise_spectrum and inoise_spectrum both as densities in V/√Hz, so their
  ratio is already the gain; the deck took its square root. The model divides Kv by that gain, so
  the control path's phase noise came out gain times its value and its jitter √gain times (0.33 at
  tt). No test ran the deck on a network of known gain.
- Fix: the gain is the ratio of the two densities at the lowest frequency (model/blocks.py,
  tail_noise), with a test on resistive dividers of 0.1 and 0.75 (tests/test_blocks.py). Random
  jitter before (the datasheet's jitter by source from the CI run and make jitter-table of cb95fab,
  whose totals the CI run of 405de15 repeats at tt, ss, ff, ss_cold and ff_hot_low) and after (model
  bench at 48bc782), estimates from device noise on the schematic with the pump and ring extracted: total 7.64 → 12.23 ps at tt, 8.99 → 13.87 at ss,
  8.77 → 12.05 at ff, 6.66 → 13.18 at ss_cold, 12.40 → 15.18 at ff_hot_low (row jitter_hot missed),
  8.55 → 11.91 at ss_hot_lowrc and 7.88 → 13.45 at ff_cold_highrc; the control path 3.30 → 10.11 ps
  at tt, over its 4 ps share (signoff/pending). doc/attempts/jitter-budget.md and doc/crossings.md
  carry reruns of the older commits they cite. Figures printed before 48bc782 and kept as records
  elsewhere (earlier entries here, doc/attempts/temperature-hold.md, shaper-mismatch.md,
  static-phase-error.md, doc/timing.md) carry the control path at √gain of its value.

## Window monitor (vhold, vmon, bench vmon): design failures

### Hold too slow onto a 250 pF filter
- Symptom: with hold = 1 from vctrl = 0 V onto a 250 pF filter (R 3.4 kohm, C1 234 pF, C2 15.6 pF,
  R C1 = 0.8 us as the zero at 0.2 MHz needs), the first-cut vhold (36 units of w = 0.69 l = 2,
  switch nfet_01v8 w = 2 and pfet_01v8 w = 4 at l = 0.5) settled with a time constant of 5.6 us at
  tt and 7.0 us at ss 125 C 1.71 V with high R, so vctrl came within 1 mV of vmid only after 36 and
  44 us. SETTLE is 40 us. These are scratch decks with ideal capacitors for the filter.
- Cause: the time constant is R C1 plus (divider Thevenin + switch) x Ctot. The divider's Thevenin
  at 17/36 is about 13 kohm and the switch near vmid is weak at 1.71 V (the NMOS has body effect,
  the standard-Vt PMOS is almost off at 0.85 V), so 250 pF gives 4 to 6 us on top of R C1.
- Fix: units of w = 1.41 l = 2 (about 0.73 kohm, half the string's resistance, twice its current)
  and an lvt switch (w = 4 and 8). Same scratch decks: 3.2 us and 20 us to 1 mV at ss 125 C. The
  bench vmon with the filter redrawn for 250 pF in the kit's devices (res_high_po w = 1.41 l = 13.55,
  C1 129 and C2 7 MIM units, a scratch copy of lpf) gives 2.0 to 3.8 us and 13 to 24 us to 1 mV
  over the three corners and four crossings, the slowest at ss. The lvt switch leaks about 34 pA
  into vctrl at 125 C (junctions; the standard-Vt switch of w = 8 and 16 leaked 35 pA). The string
  now draws about 0.12 mW at tt.

### Hysteresis three times too large
- Symptom: with a hysteresis current of a quarter of the tail, the vmon bench at tt gave 56 mV (lo)
  and 42 mV (hi).
- Cause: the pairs run in moderate inversion at 1 uA a side (the lvt PMOS pair more so), where gm/I
  is well below the weak-inversion value that the quarter was chosen from.
- Fix: pairs of w = 16 (from 8) and hysteresis currents of about 12 % (lo, w = 0.5 l = 6) and 16 %
  (hi, w = 0.7 l = 5) of the tail: 12 to 16 mV at every corner, crossing and supply.

### Bench: trip points moved by the comparators' delay
- Symptom: on a ramp of 5 mV/us the assert points read 2.1 mV below tlo and 5.2 mV above thi at tt.
  Slowing the ramp to 1 and 0.5 mV/us moved them to -0.37 / +0.93 and -0.40 / +0.55 mV.
- Cause: the first stage drove second-stage devices of l = 4 with about 0.25 pF of gate at 1 uA, so
  the comparators needed close to a microsecond of overdrive to switch. The ramp moved that far.
- Fix: second-stage devices of w = 2 l = 1 (hi) and w = 1 l = 1 (lo), still ratioed to their loads,
  and a ramp of 1 mV/us with a step of 0.25 mV.

### Bench: second dc sweep rejected
- Symptom: `Bad syntax! in .dc vleakh 0.005`, the leakage sweep of vhold aborted.
- Cause: the sweep limits were vectors of the previous plot, and the first dc sweep made a new plot.
- Fix: the limits are set as shell variables before either sweep.

## Crossings: design failures

Figures from the shortest bench of each block at the four crossings (schematic, ngspice, the kit's
models; doc/crossings.md names the runs). The first cut's failures there (band overlap at ff 125 °C
1.71 V, no /32 edges at ss −40 °C 1.71 V) were mended in the oscillator (notes above) and are now
rows of signoff/crossings.toml.

### Start from en 0 -> 1 at ss −40 °C, 1.71 V takes 105 ns
- Symptom: startup bench at ss_cold: en_start_ns = 105.24, against 85.1 to 88.4 ns at the other
  three crossings; every start from the DC point is within 2.9 ns.
- Cause: vco_vi starts from off with d1 at vdd and ntail at 0 V. In a scratch rerun of the bench's
  en case with those nodes saved, d1 fell to 1.0 V 28 ns after en, then ntail rose from 0.05 to
  0.65 V over 59 ns, charging the gates of 8 + 4 × 87 tail units from the control current; the ring
  swings fully once ntail passes about 0.65 V (0.78 V settled).
- Fix: none. The logic waits SETTLE (40 µs at reset) after en before it counts, so the start takes
  0.3 % of it, and the bench reads up to 220 ns; the row at ss_cold holds that bound. A faster start
  needs a larger control current or smaller tail gates, and those set Kv, the ring's flicker noise
  and the control path's pole.

### Divider divides by 16 below 460 MHz at ff 125 °C, 1.71 V
- Symptom: divider bench at ff_hot_low: div_fmin_mhz = 600; at 200, 300 and 400 MHz div gave 22, 11
  and 11 rising edges in 5.5 periods of /32 (division by 8 and 16). A scratch rerun of the same deck
  from 400 to 600 MHz in 20 MHz steps divided by 32 from 460 MHz up (440 MHz failed). The other
  three crossings divide from 200 MHz, the sweep's bottom.
- Cause: at 1.71 V not isolated by a run. The TSPC stages keep their state on dynamic nodes, whose
  leakage is largest at ff and 125 °C; at 1.89 V the fifth stage is the one that fails (next note).
- Fix: none. Band 0 at 0.5 V is 518 MHz there (vco bench), 12 % above 460 MHz, and the model bench
  read 462 MHz through /32 at 0.376 V in band 0. Below about 0.37 V in band 0 the divider would run
  at twice its rate and the loop would pull vctrl lower still; vlo asserts at 0.52 V there, so vmon
  flags it and, with auto_recal, the logic's loss of lock restarts the search.

### Divider's lowest frequency rises with the supply at ff, 125 °C (open)
- Symptom: copies of the divider deck at ff 125 °C divide by 32 from 460 MHz at 1.71 V, 500 MHz at
  1.8 V and 600 MHz at 1.89 V (580 MHz fails). The vco bench at ff 125 °C 1.89 V with high R and C
  finds no whole /32 period for band 0 at 0.5 V or at vlo (0.586 V), where the lock band is band 0
  at 637.5 MHz at vmid, so band_low and overlap_pct print nothing there; and the model bench at ff 125 °C 1.8 V with low R and C stopped on a /32 reading of 1635 MHz for band 0
  at 0.396 V.
- Cause: at 500 MHz in at 1.89 V the fifth div2 stage's output toggled at 44.6 and 19.2 ns where
  64 ns are due, while the first four divided correctly (a copy of the deck with each stage's output
  saved): the last ripple stage, clocked at 31 MHz, loses its dynamic state over its 16 ns half
  period. No sign-off corner or crossing combines ff, 125 °C and a supply above 1.71 V.
- Status: open; not mended here, since div2 is one cell for all five stages, sized for the first.

### Phase margin 44.5° at ss −40 °C 1.8 V with high R and C (open)
- Symptom: model bench at ss, −40 °C, 1.8 V, high R and C: phase margin 44.5° at vhi (crossover
  1.043 MHz, Kv 537 MHz/V, Icp 90.1 µA) and 47.6° at the lock point; the slow-and-cold crossing at
  1.71 V with typical R and C gives 47.7° at vhi.
- Cause: against that crossing the filter's R is 14 % higher (4.90 against 4.31 kΩ) while Icp at
  vhi is 3 % lower (90.1 against 92.6 µA, vhi at 1.150 against 1.092 V) and Kv alike, so the loop
  gain at vhi is about 12 % higher and the crossover moves to where the control path's pole
  (9.3 MHz) and the sampling delay cost more phase.
- Status: open; no corner or crossing of the configurations runs this combination.

## Drawn pump (layout/cp.py; signoff/cp.toml, DRC, LVS and extraction)

Each symptom is from `signoff run signoff/cp.toml --only drc,lvs,pex` or `signoff extract
signoff/cp.toml CELL` on the layout as it then stood.

### Latch-up: diffusion more than 15 µm from a tap
- Symptom: Magic found 78 LU.3 (P-diff to N-tap) and 21 LU.2 (N-diff to P-tap) markers in cp_core
  and 9 LU.3 markers in cp_ugb.
- Cause: the PMOS units stood in two rows of 30 µm fingers and the input pair in 20 µm fingers, with
  taps only in the guard rings, so the middle of a row was 16 µm or more from any tap.
- Fix: the PMOS units in four rows of 15 µm fingers (the p1 and p2 halves stay common-centroid as
  12/21/21/12), an N-tap strip across the well ring below every unit row and below cp_ugb's input
  pair, and a P-tap strip between the NMOS units and their cascodes.

### Dummy gates left floating
- Symptom: LVS counted 8 nfet_01v8_lvt in cp_core's layout against 2 in the schematic, with nets of
  one gate each, and KLayout and Magic flagged li.3 beside every dummy.
- Cause: the li from a dummy's poly head stopped 0.055 µm short of the li over its outer strip, so
  the dummy was a device with an open gate rather than one shorted to a single net.
- Fix: the tie runs up the strip to the middle of the row, over the strip's own li.

### cp_drv: gate pads without via 1
- Symptom: LVS: port in lacks one nfet_01v8 gate and one pfet_01v8 gate, and every stage's drains
  formed a net of their own.
- Cause: each gate pad's metal 1 reached its track's height but had no via up to the track.
- Fix: a via 1 on every gate pad at its track.

### cp_ugb: XM3 and XM4 drawn at twice their width
- Symptom: LVS: XM3 and XM4 W = 16 in the layout against W = 8 in the schematic.
- Cause: each of the two crossed rows held a pair of 4 µm fingers for each device.
- Fix: 2 µm fingers, so the two rows give 8 µm each.

### Metal 1 short of the mcons on 15 µm strips
- Symptom: KLayout m1.5 (216) and Magic met1.5 (864) on the strips of the 15 µm PMOS units.
- Cause: the strip's metal 1 ended at the diffusion's edge, and for that width the mcon column
  reached within 0.035 µm of it.
- Fix: every strip's metal 1 extends 0.06 µm past its outer mcons.

### RN and RP in segments read high after extraction
- Symptom: drawn as eight segments of 8.5 µm and four of 7 µm, RN and RP would be 36.76 and 15.45 kΩ
  against the schematic's 31.80 and 13.40 kΩ (ngspice .op at 0.1 V, tt, 27 °C, the kit's models).
- Cause: the extraction names sky130_fd_pr__res_high_po_0p69, whose every head adds 390 Ω of contact
  resistance, and whose sheet resistance is higher than the generic model's in the schematic.
- Fix: each resistor is one straight segment (RN 68 µm, RP 28 µm), which leaves 33.81 and 14.16 kΩ
  (+6.3 and +5.6 %, the models' own difference at the same w and l). The rpm layer then needed
  its 1.27 µm minimum width (rpm.1a) across a single segment.

### The extracted pump doubled the whole deck's devices
- Symptom: with the three leaves extracted, the loop bench's run inlock took 603 s at tt where it
  had taken about 350, and its settling run 818 s where it had taken about 190 (loop bench, tt,
  2026-12-21, with other runs on the machine).
- Cause: Magic writes every finger as a device: 402 transistors in the pump where the schematic
  has 64, in a pll deck of 313.
- Fix: layout/fingers.py merges the parallel fingers of each extracted leaf into one device with m
  fingers (`make extracted`, build/merged), and pll and crossings simulate those netlists with all
  of Magic's capacitors. The pfdcp bench gives the same figures within 0.07 ps at ff.

### Merged fingers drew the mismatch of one finger
- Symptom: spe_mismatch rose to 7.85 ps at tt (30 samples) on the merged pump, against 4.20 ps on
  the unmerged extraction and 3.69 ps on the schematic.
- Cause: the kit's transistor models draw a device's threshold mismatch for the area of one
  instance scaled by their parameter mult, not by ngspice's m, so an m = 80 device had the spread
  of a single 15 × 6 µm finger.
- Fix: merged devices carry mult with m (3.45 ps at tt). The schematics' own m devices keep the
  spread of one unit, which is pessimistic.

### Reset pulse shorter than the extracted pump's current rise
- Symptom: the pfdcp bench's reset_margin_ps is -5.5, +26.0 and -61.3 ps at tt, ss and ff on the
  extracted pump (samples 0), against +49, +71 and +28 ps on the schematic; rise90_dn_ps is 315,
  373 and 291 ps.
- Cause: the wiring slows both currents by about 50 ps (driver stages p3 and n3 carry 16 fF each,
  src 41 fF and snk 16.5 fF), and at ff the dn current read as settling at 94 % of its DC value within the
  pulse and dipping back under 90 % at 275 ps (the bench's 50 ps step, see below), so its last crossing of 90 % came at 291 ps although
  it passes 90 % near 200 ps (pfdcp deck at ff, vlo, its current written out).
- Fix: in part. S3 and S4 at l = 0.35 µm (drawn so) give +28.6 and +42.6 ps at tt and ss and move
  the offset towards zero (-3.1, -3.4 and -2.8 ps at tt, ss and ff), with spe_mismatch 3.63, 4.47
  and 3.08 ps (30 samples); ff stays at -60 ps (signoff/pending, reset-margin). With the detector's
  later changes the CI run of commit 4c4b6e4 gives +37.5, +76.9 and -56.3 ps (means of 30 samples). A longer reset
  (XDL3 and XDL4 at l = 0.35 µm) gave +96 ps at tt and +22 ps at ff but moved the offset from -3.9
  to -8.6 ps at tt, so it was not taken. The dip under 90 % is an undershoot of the meter's current at
  the bench's coarse step (next note).

### dn's rise at ff read from an undershoot of the meter
- Symptom: at ff the pfdcp bench gives rise90_dn_ps 314.5 ps (no mismatch), and 283-318 ps in 24
  of the 30 samples of the CI run of 4c4b6e4 against 221-237 ps in the other six. A change to the
  detector's output inverters moved samples between the two groups.
- Cause: the rise runs take steps of up to 50 ps once the edges have passed, and the meter's branch
  current then alternates between 0.83 and 1.00 of its DC value about a settled 0.93, so the last
  crossing of 90 % is a low sample. With the largest step at 10, 5 and 2 ps the same deck gives 229.5,
  222.4 and 221.7 ps, a margin of +4.2 to +12.0 ps (scratch copies of the deck signoff wrote). The
  settled 0.93 is real: dnn's fall kicks snk down by 61 mV, the kick pulls the sink cascodes' gate
  ncas down by 7.7 mV through XMNOC, ncas is held only through RN, and while ns follows it down
  (about 2 ns) the sink's current stays a few per cent low.
- Fix: the rise runs step at most 5 ps (benches/pfdcp.sp): at ff the margin is then +4.8 to +20.2 ps
  over 30 samples. The shortfall itself stays: the detector can lengthen the pulse at ff only with
  tt and ss, and the shortfall during the overlap then moves the offset by about -0.05 ps a ps of
  pulse at ff in the loop bench (doc/attempts/reset-margin.md).

### Scratch copies of a bench disagreed with the bench
- Symptom: the run.sp and cells.spice that signoff wrote for pfdcp at ff, run again by hand, gave a
  pulse of 236.0 ps and rise90_dn_ps 298.1 ps where the bench had printed 233.7 and 314.5 ps.
- Cause: signoff starts ngspice with its own start-up file (set ngbehavior=hsa among others) through
  SPICE_USERINIT_DIR, which a bare run does not read.
- Fix: scratch runs set SPICE_USERINIT_DIR to the run's spice folder (build/signoff/NAME/spice) and
  then repeat the bench's figures exactly.

## Design failures: the pump's own bench (cp)

Figures are from benches/cp.sp through `signoff sim signoff/cp.toml cp` (schematic pump, the kit's
gates from their extracted layouts), unless a scratch copy is named.

### Pulses ended by a source came out as runts
- Symptom: with both pulses ended by a source 300 ps after the leading edges (kit and2_4 gates), up
  peaked at 1.62 V at tt and was 240 ps wide at VDD/2, and the pump's current never reached its
  plateau; at ss, with the ending edge 235 ps after the leading ones, dn peaked at 0.38 V at a skew
  of +40 ps, so its edge went unmeasured and the bench printed nothing.
- Cause: the gates' rise from the leading input is slower than their fall from the ending one, more
  so at ss, and a fixed end shortens the later pulse by the skew.
- Fix: the end is made as in the detector, a NAND of the two leading inputs through four kit
  inverters, so the later pulse always lasts a reset delay (337, 448 and 256 ps at tt, ss and ff,
  against 308, 398 and 230 ps from the detector in lock).

### Offset moved with the pulse width
- Symptom: with one delay buffer (pulses of 223, 290 and 164 ps at tt, ss and ff) the offset was
  -0.06, +0.27 and -1.08 ps; with two buffers (342, 463 and 250 ps) -1.48, -1.29 and -2.26 ps.
- Cause: the pump's currents are still rising when a short pulse ends (90 % of the plateau
  170-260 ps after the edge), and up and dn rise differently.
- Fix: the reset delay chosen near the detector's own (previous note).

### Charge resolution set by the time step
- Symptom: the charge over the measured cycle, integ() of the meter's current, moved with the
  largest step: at ss with both pulses together 0.095, 0.099, 0.010 and 0.253 fC with steps of at
  most 50, 20, 10 and 5 ps (about 3 ps of offset end to end), and 0.068 against 0.010 fC between the
  first and second cycle of one run (scratch copies of the deck).
- Cause: the meter's current is a branch current, which the step control does not watch, so the
  switching transients were sampled coarsely, and integ() takes the trapezoid of the samples while
  the simulator integrates with xmu = 0.45.
- Fix: the meter's current is copied onto a 1 pF capacitor (with 1 Gohm across it, whose current is
  added back), so the step control follows the integral: 0.094, 0.095 and 0.098 fC with 50, 20 and
  10 ps steps, and the offset within 0.05 ps of the 20 ps run at tt, ss and ff. On the ideal
  stand-ins of tests/cases/cp_ideal.spice the bench gives -33.22 ps where the answer is -33.33 ps.



## Design failures: static phase error (pfd, retime, the loop bench's settling run)

Figures are schematic runs at tt, ss and ff; doc/static_phase_error.md names each run.

### Settling run's stand-in hid the divider's slow edge
- Symptom: the loop bench's spe_ps was 7.60, 8.38 and 5.30 ps, while the detector driven by the
  retimer itself (bench edges on the blocks of that time) put the product's static phase error near
  -21.6, -35.1 and -14.5 ps, past the ±30 ps limit at ss.
- Cause: the stand-in's div was an ideal 60 ps ramp (48 ps from 10 to 90 %), where the retimer's
  output inverter (1/2 um) gave 203, 238 and 180 ps into the detector's input and the route, and the
  detector's delay follows its input's edge.
- Fix: the loop bench reads div's 10-90 % rise and fall from its transistor run in lock (run inlock)
  and gives them to the stand-in's output ramps (benches/behavioural/osc_fit.spice), and the retimer
  got an output buffer (next notes).

### Detector's delay followed its input's edge
- Symptom: the delay from ref (or div) at VDD/2 to up (or dn) at VDD/2 grew by 10, 17 and 12 ps at
  tt when the input's linear edge grew from 50 to 100, 200 and 300 ps (scratch deck, input inverter
  2.52/5.04 um).
- Cause: the input inverter with Wp = 2 Wn switches late in a slow rising edge, so its delay
  carried about a fifth of the edge's length.
- Fix: input inverters of 10.08/1.26 um, which switch near the NMOS threshold: 4.6, 3.8 and 0.8 ps
  over the same steps at tt (ss 6.6, 6.7, 3.2; ff 1.3, -1.2, -3.4). Only the rising input edge is
  timed, so the weak PMOS costs nothing.

### Retimer's edge limited by the flop's own stage
- Symptom: a wider output inverter alone (up to 10/20 um) left q's rise at 84-88 ps at tt and
  110-116 ps at ss (scratch sweep), 30 % slower than the reference's 80 ps at ss.
- Cause: the TSPC third stage (1 um stacks) drives the output inverter's gate, so a larger inverter
  slows its own input.
- Fix: the 1/2 um inverter kept and followed by 2/4 and 4/8 um: q rises in 72, 86 and 60 ps (bench
  edges, tt, ss, ff).

### Reset gate loaded dn more than up
- Symptom: with ref and div driven and loaded alike, dn rose 0.64, 0.66 and 0.54 ps after up (bench
  edges, detector_part_ps, tt, ss, ff).
- Cause: up drove the top NMOS of the reset NAND's stack and dn the bottom one, so the two outputs
  carried different loads.
- Fix: two stacks of half width in opposite order: 0.00 ps at every corner.

## flow

Figures come from the logic's stock OpenROAD flow (flow/run.sh into build/flow, sky130hd, two
threads), run by hand before the bench; the runs named here used flow/config.mk and
flow/constraint.sdc as they stood before each fix.

### Router left two met1 spacing faults at a222oi_1
- Symptom: detailed routing came down from 508 violations to 2 within five iterations and then held
  at 2 (met1 spacing between nets _0126_ and _0655_, both on pins B2 and B1 of one
  sky130_fd_sc_hd__a222oi_1), while its stubborn-tile iterations took minutes each.
- Cause: the cell's B1 and B2 pins sit side by side on li1, and the router found no pair of met1
  landings on them that kept spacing.
- Fix: sky130_fd_sc_hd__a222oi_1 is added to DONT_USE_CELLS.

### Router left two met2 spacing faults at the top edge
- Symptom: with a222oi_1 left out, the next run again held at 2 violations, now met2 spacing between
  the output pin band[0] and VDD at the top edge of the core (y = 174.3 um).
- Cause: the core sat 1 um inside the die, so the pin's met2 wire from the die's edge ran beside the
  top row's supply vias.
- Fix: CORE_MARGIN = 4. The next run routed with 0 violations after five iterations.

### Pin access computed twice
- Symptom: in the first runs global routing took 265 CPU-seconds, 252 of them in pin access
  (DRT-0165), and the detailed router's pin access then took 252 to 270 CPU-seconds again.
- Cause: the stock global-route step runs the detailed router's pin access (DRT-0165), and the
  detailed router runs it again in full instead of reusing it, about four CPU-minutes each on this
  machine.
- Fix: a hook that turned the global router's pin_access call into a no-op saved about four
  CPU-minutes with the same figures, but it changed a stock step, and was not kept. The stock
  detailed router's own argument -no_pin_access (flow/config.mk, DETAILED_ROUTE_ARGS) reuses the
  pin access that global routing saved: 248 CPU-seconds and 167 s wall for the bench where the
  stock arguments took 335 and 211 (quiet machine, working tree against commit 0bf76a5), every
  figure and the final DEF, corners report and SDC equal. Antenna repair after routing would stop
  the router with DRT-0218 if it ever inserted diodes, which it does not in this design.

### Gray counters' registers unnamed after synthesis
- Symptom: an SDC that named the counters' registers (gray_rise*, gray_fall*) matched only bit 0 of
  each; bits 1 to 3 came out of yosys as _1843_ to _1848_ (their Q nets keep their names).
- Cause: synthesis renames registers at will, so a register's name is no handle for a constraint.
- Fix: the crossing is constrained from clock clk_div to clock clk_ref, which catches exactly the
  counters' paths into the first synchroniser stage.

### Inputs vlo and vhi reported unconstrained
- Symptom: check_setup listed vlo, vhi and rst_n without input delay and vlo_sync[0]/D and
  vhi_sync[0]/D as unconstrained endpoints, although set_max_delay bounded them.
- Cause: the bounds alone give those inputs no clock.
- Fix: they get an input delay of 0 on clk_ref; the max delays replace that clock's setup check and
  their hold checks are cut.

### CI over its CPU budget on the drawn oscillator
- Symptom: with both oscillator leaves extracted in every configuration, the fresh-clone CI runs of
  cb95fab and 9b238a3 took 151.2 and 169.1 CPU-minutes, against 150 (doc/timing.md).
- Cause: every mismatch sample of the pfdcp bench ran the whole deck (343 CPU seconds at tt for 30
  samples, 11 s a sample), though only the offset is judged over samples; the hold bench read its
  band's curve 0.05 V apart (391 CPU seconds at ss -40 °C 1.71 V, four corners in CI). Single runs
  at commit c80777e, pump and ring extracted.
- Fix: a mismatch sample reads the window and the offset alone (70.6 CPU seconds at tt, the same
  offset over the samples), and the hold bench reads its curve 0.1 V apart (lock points within
  4.3 mV of the 0.05 V grid's). The CI run of 77c2d1a took 107.7 CPU-minutes and 1169 s.

## Design failures: the whole transistor loop

### The transient op at ff dropped the preset
- Symptom: `make loop-whole CORNER=ff` (commit cb5495f) stopped with 81 reference cycles paired with
  /32 edges where 100 were needed; the loop ran at 466 to 560 MHz and never locked.
- Cause: its filter started at 0.526 V, not the preset 0.830 V. With the preset's resistor opened
  and the filter held by .ic, the transient's operating point failed every gmin and source stepping
  (a singular matrix at a node inside vmon), and ngspice's pseudo-transient fallback ignores .ic.
  The run in lock from a preset 0.13 mV apart had converged.
- Fix: a run whose filter starts more than 1 mV from the preset now fails with that message
  (benches/loop.py). The ff run was repeated with rshunt = 1e12 on the whole deck, with which a copy
  of the deck converged by gmin stepping (commit 6f5aacd). On the final blocks the shunt did the
  opposite: the loop bench's first op at ff (rpre = 10 kohm) failed every stepping, and its
  pseudo-transient fallback ran for over 20 minutes in a CI run (commit faadf78), while the same
  deck without the shunt converged by source stepping in 31 s. The shunt is gone; the guard stays.

### The run in lock at -40 °C 1.71 V lost the preset at tt and sf
- Symptom: make corners20 at 6e9fc87 gave no count or correction at tt and sf, -40 °C 1.71 V: the
  run started in lock began with the filter at 0.298 and 0.186 V, against the presets 0.813 and
  0.825 V (pump and ring extracted).
- Cause: as at ff above, the transient's operating point with the filter held by .ic fails its
  stepping, and the pseudo-transient fallback drops .ic.
- Fix: none yet. A second start with `.options gminsteps=200 itl1=1000` (benches/loop.py) held the
  preset in a scratch deck at tt, but in the rerun of both corners at 30eaa56 the first start again
  dropped the preset after about 9 minutes and the second start's operating point ran 19
  CPU-minutes without ending, and was stopped (signoff/pending, corners20-cold-1v71). In make
  corners20 at 7e290c2 the first start ended after 1077 s (tt) and 1177 s (sf), and the second
  start ran 1046 s and 500 s without ending and was stopped by hand.

### The whole run at ss never met the settling criterion
- Symptom: the loop bench's whole run at ss (`signoff sim signoff/pll.toml loop --corner ss`, the
  working tree on 0bf76a5 with the whole run at tt and ss, pump and ring extracted) ran to its limit of 200
  reference cycles (10.3 µs, 1834 s of ngspice), its last drift 0.886 ps.
- Cause: the criterion (the last ten cycles' mean within 0.25 ps of the ten before) was set for the
  stand-in, whose phase error settles to a fraction of a picosecond. On the whole deck the error
  moves by several picoseconds from cycle to cycle (lock_err 4.6 to 5.5 ps at tt and ss), and the
  ten-cycle means of that run kept moving by 0.4 to 1.1 ps from 130 cycles to 200 while the mean of
  the last 20 stayed within 2.9 to 3.8 ps.
- Fix: the whole deck counts as settled at a move of 1 ps (WHOLE_DRIFT in benches/loop.py); the
  stand-in keeps 0.25 ps. The same run would have stopped at 130 cycles with spe 3.79 ps against
  3.34 ps at 200; the next run at ss stopped at 131 cycles (6.78 µs, 1015 s) with spe 3.47 ps.

### The run in lock at ff missed its preset after the band session read sooner
- Symptom: in the CI run of 17a18c7 the loop bench failed at ff with "inlock_corrected: 640.1745
  MHz from the corrected preset, more than 0.02 % from 640 MHz", so every loop row at ff gave no
  value.
- Cause: the band session had been changed to read four periods of the divider's /8 stage after
  each change, which come sooner after the 50 ns wait than a whole /32 period. At ff (−40 °C,
  1.89 V) the ring was still settling then, so the lock band's curve read about 0.02 % low and the
  preset moved by 0.2 mV. From that preset the run in lock read 640.13 MHz over div's fifth to
  seventh crossing and 639.83 MHz over the seventh to ninth, and the correction from the second
  overshot.
- Fix: the band session reads one /32 period again, and the ff run in lock reads 639.92 and 639.94
  MHz from the preset 1.0009 V, as before (CI run of 405de15). From the preset of the failed run
  the open part's reading moved by 0.05 % between consecutive /32 periods, against a tolerance of
  0.02 %, where from the usual preset it moves by 0.004 %; nothing guards that margin yet.

## Design failures: the ring over temperature (schematic, ngspice)

Trials of doc/attempts/temperature-hold.md; none of these circuits is in the blocks.

### Narrow diode loads stop the ring at high current
- Symptom: with the loads at 6 µm or less, band 7 does not start within 45 ns at ss −40 °C 1.71 V
  (startup bench); at 7.5 µm band 7 stops above 1.07 V there once vco_vi gives it more current.
- Cause: the larger overdrive pulls the outputs' common mode to about 0.8 V, the tails drop to
  about 50 mV and the DC point of the ring is no longer unstable; a large kick still oscillates.
- Fix: none kept; 15 µm loads start in every band.

### A bias-derived sink compensates one resistor corner only
- Symptom: 14 copies of the constant-gm unit sunk from ntail took tt's drift at Vmid to +0.4 %,
  but +5.9 % with R high and −9.4 % with R low.
- Cause: the copy goes as 1/(µ·R²), the control current as 1/R.
- Fix: the threshold replica (attempt 3), whose every term goes as 1/R_vi.

### A ring that holds its speed cold outruns the divider at ss −40 °C
- Symptom: with attempt 3, bands 4 and 5 give no /32 edge above about 1.17 V at ss −40 °C 1.71 V,
  so the model and hold benches fail there.
- Cause: the ring no longer slows when cold, and the first divide-by-2 stage's limit there is near
  0.9 GHz.
- Fix: open: a faster first stage, or the top bands' range lowered.

### The search at ss −40 °C 1.71 V finds no band at 640 MHz
- Symptom: on the hold bench at ss 125 °C 1.71 V (make hold20 at 80a614b, schematic), the search
  run at −40 °C reads band 7 at 580.5 MHz at Vmid, so the logic keeps band 7 with cal_fail set
  and auto_recal suspended; the loop still locks in band 7 above Vmid. The logic testbench's case
  warm_up_full_range_ss (RTL in Icarus, on those figures) shows the same.
- Cause: the top leg's (XL2) comment gave band 7 at 640 MHz at that corner, but the search judges
  the band at Vmid, where it is 9 % short. The shaper's resize (about 2.5 %) and the 23-unit tail
  (about 0.8 %) explain a small part; whether the leg was ever sized at Vmid was not traced. No
  row judges the search at a crossing.
- Fix: open (signoff/pending, search-ss-cold).

### Band 0 reached above 640 / 1.08 MHz at ff 125 °C 1.89 V
- Symptom: usable_bottom 593.2 MHz at ff 125 °C 1.89 V, R and C low (row at most 593 MHz; hold
  bench, CI run of 7415708).
- Cause: the always-on tail of 24 units had been sized for 640 MHz below Vmid in band 0 at ff
  −40 °C 1.89 V, and the ring runs faster hot for the same current.
- Fix: the always-on tail at 23 units, so every band runs one unit of current lower: 580.2 MHz
  there (make hold20 at 80a614b, ff_hot_1v89), with usable_top 716.4 MHz at ss −40 °C 1.71 V
  (720.9 before).

### The drawn ring ran at 0.8 of its schematic frequency, and band 1 barely above band 0
- Symptom: on the ring bench at tt (signoff/vco.toml, first drawing, both leaves extracted) every
  band ran at 0.73 to 0.82 of the schematic's frequency at Vmid, and b0's leg raised the frequency
  by 9 % in band 1 and 2 % in band 3 (17 % and 8 % on the schematic), though its DC current was the
  schematic's within 0.3 %.
- Cause: the tail units sit near triode at tl of about 0.2 V, so capacitance on tl and on the legs'
  nodes slows the ring. The first drawing hung a dummy at every odd-numbered island's end, three of
  them with gate and diffusion on l0 and one each on tl, and Magic writes a shorted dummy's whole
  node diffusion onto it as well as onto the devices, so l0 and tl carried about twice their drawn
  junction area. The outputs carried 23 fF of wiring each (estimated 4 fF), tl 36 fF (3 fF).
  Dropping the l0 dummies alone gave band 1 602 MHz against 553, tl's wiring alone 7 %, the
  outputs' wiring alone 15 % (scratch decks on the extracted ring at tt).
- Fix: the band legs and the always-on tail drawn without dummies, the switches above their legs'
  columns, one 0.4 µm tl strap, and the load rows without vdd straps (outputs 19.6 and 18.6 fF,
  tl 28.7 fF); the tail and legs grow from 23, 9, 18 and 36 units to 28, 13, 26 and 52 for the
  remaining wiring. The pair's dummies keep their gates on tl, since LVS counts a dummy gated from
  vss as a device, so tl's junction is still counted about twice in the extracted netlist.
