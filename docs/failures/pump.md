# Design failures: PFD, charge pump, bias, loop filter (schematic, ngspice, first cut)

Each entry: symptom, cause, fix. Figures are from schematic simulations (ngspice, SKY130 models) of
the blocks in spice/ and of benches/pfdcp.sp; tt unless a corner is named.

## cp_core: cascode bias with a zero-current state
- Symptom: with an ideal 10 uA into iref, the pump delivered 2.3 uA at tt (ss and ff were right);
  the PMOS cascode gate pcas sat at 1.33 V and the reference branch's cascode was off.
- Cause: the first wide-swing bias took pcas from a diode branch fed by the NMOS mirror, whose gate
  came from a branch that needed pcas: a loop with a second (off) operating point.
- Fix: self-biased wide-swing cascodes: each reference branch carries its own res_high_po (RP, RN)
  between the unit's gate and the cascode's gate; no extra branch, no second state.

## bias: beta multiplier wired to the wrong node
- Symptom: 2.2 uA out, no current in RB, start-up transistor still on.
- Cause: MN2's drain went to a floating net instead of the PMOS diode.
- Fix: MN2 drain on the PMOS diode (pb). Then 10.3 / 10.4 / 10.8 uA at tt / ss / ff, and start-up
  on 1 ns and 100 us supply ramps and on en cycling at 1.71 and 1.89 V.

## cp_core: switch drop closes the window at ss
- Symptom: |Iup - Idn| <= 2 % only up to 1.09-1.10 V at ss (1.71 V, 125 C).
- Cause: S1 (pfet_01v8 W=3 L=0.15) dropped 0.21 V at 100 uA with out = 1.2 V, pushing the PMOS
  cascode into triode.
- Fix: wider switches; later pfet_01v8_lvt L=0.35 W=14 (lower Vth). The 2 % window at ss now
  reaches above 1.2 V (ideal 10 uA reference).

## cp_drv: net charge of 1.76 fC (17 ps) at zero skew
- Symptom: equal 250 ps up and dn pulses gave -1.76 fC a cycle (17 ps of static phase error).
- Cause: the switches break before they make, so the charge on out is set by the instants S2 turns
  off and S1 turns off (S4 and S3 for dn); the result depends on the mean delay of the
  pass-gate chain against the four-inverter chain of both drivers, which differed by ~9 ps.
- Fix: the pass gate's size balances the two chains' mean delays (net charge 0.06 fC at tt).

## pfdcp bench: DC sweep falls back to gmin stepping at every point
- Symptom: under signoff (ngbehavior=hsa), each point of the DC window sweep needed gmin stepping;
  with mismatch the sweep took 3.5 min and the window figures came out meaningless.
- Cause: cp_ugb (two-stage, unity feedback) does not converge by plain Newton in hs mode.
- Fix: the window is a quasi-static transient: out ramped 0.2 -> 1.7 V in 1.5 us (C dV/dt of the
  output node ~0.1 % of Icp). The bench went from minutes to ~30 s.

## pfdcp bench: window from two pump instances
- Symptom: under mismatch, |Iup - Idn| was 24 % at 0.85 V.
- Cause: Iup came from one pump and Idn from another, each with its own bias instance: their bias
  currents differ by mismatch.
- Fix: one pump instance, run twice (up on, then dn on).

## Offset sigma over mismatch 11-14 ps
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

## cp_ugb: idle does not settle within the reset pulse (open)
- Symptom: a 20 fC kick on idle (100 uA for 200 ps) moves it by ~11 mV and it takes ~10 ns to
  recover; the budget asks for settling within the reset pulse (~230 ps).
- Cause: 0.3 mW cannot buy a GHz buffer; idle is held mostly by its 1.8 pF capacitor.
- Status: open. In lock idle only sees the switches' charge and the pulse mismatch (idle stays
  within 0.847-0.852 V in pfdcp at zero skew), and 2 mV of idle error moves the offset by ~0.9 ps.
