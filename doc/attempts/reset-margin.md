# Reset margin

The reset pulse must last until both pump currents reach 90 % of their DC value at vlo, at every
corner. The pfdcp bench prints reset_ps (the pulse in lock at vmid), rise90_up_ps and rise90_dn_ps
(each current alone for 500 ps with vctrl held at vlo, the last rising crossing of 90 % after its
edge) and reset_margin_ps. Every figure here is from the schematic detector with the extracted pump
(merged fingers, `make extracted`), run on 2026-12-21 on the design of commit cb5495f, whose pfd and
pump are those of commit 4c4b6e4. Each change was run as `signoff sim signoff/pll.toml pfdcp` (and
`loop` where named) at the corner on a scratch copy of the project with the change applied.
"No mismatch" is `--samples 0`; "30 samples" is `--samples 30`.

| attempt | change | reset_margin_ps tt / ss / ff | offset_ps tt / ss / ff | spe_loop at ff, ps | decision |
|---|---|---|---|---|---|
| before | | +43.4 / +76.2 / -80.8 (no mismatch); means of 30 samples +37.5 / +76.9 / -56.3 (CI run of 4c4b6e4) | -1.52 / -1.28 / -2.56 (no mismatch) | -1.58 (CI run of 4c4b6e4) | |
| 1 | the detector's output inverters at 3/6 um (were 6/12 um) | ff +19.1 (no mismatch); ff mean of 30 samples -10.0, 13 of 30 negative, least -52.8 | ff -2.44 (no mismatch); ff mean -3.27, sigma 2.74 | not run | not taken |
| 2 | first reset delay stage with a pfet_01v8_hvt pull-up (w 5.04) and a 10.08 um pull-down, the two L = 0.18 stages at L = 0.15 | +63.5 / +105.3 / -20.1 (no mismatch) | -2.19 / -2.44 / -5.06 (no mismatch) | -4.30 | not taken |
| 3 | as 2 with the L = 0.18 stages kept and the reset NAND's ndd pull-up (XRE1) a pfet_01v8_hvt | +97.3 / +144.8 / +13.8 (no mismatch); means of 30 samples +90.5 / +143.7 / +41.6, least +75.6 / +118.1 / +12.5 | -3.98 / -4.21 / -6.05 (no mismatch); sigma of 30 samples 4.34 / 5.05 / 3.86 | -5.99 | not taken |

None of the three changes is in spice/pfd.spice, whose sizes stay those of commit 4c4b6e4.

## Why dn's rise is late at ff

At ff (1.89 V, -40 °C) dn's current alone crosses 90 % about 222 ps after dn's edge, 12 ps inside
the reset pulse, when the simulator's step is held to 5 ps or less. The bench's 314.5 ps is an
undershoot of the meter's current at the bench's largest step of 50 ps. With the step limited to 10,
5 and 2 ps and nothing else changed, rise90_dn_ps at ff is 229.5, 222.4 and 221.7 ps and the margin
+4.2, +11.3 and +12.0 ps. At tt and ss the 5 ps run gives 278.3 and 327.7 ps (margins +33.3 and
+74.7 ps), so the coarse step shifts those corners by 10 ps or less. These runs are copies of the
pfdcp deck that signoff wrote for each corner, with its start-up file, and the largest step of the
two rise runs changed.

The undershoot rides on a real shortfall of the sink. From 300 to 400 ps after dn's edge the current
into the pump averages 0.934 of its DC value at ff, and it reaches the DC value only about 3 ns after
the edge (scratch deck of the pfdcp bench at ff and vlo, dn alone, step 5 ps at most). At the 50 ps
step the meter's current alternates between 0.83 and 1.00 of the DC value about that level, and the
bench's last crossing of 90 % lands wherever the last low sample falls. In the CI run of 4c4b6e4,
24 of the 30 samples at ff gave 283-318 ps, one 236.5 ps and five 221-227 ps.

The shortfall is in the sink's cascode. At the switch-over S3 turns on about 10 ps before S4 turns
off (dnp passes 1.05 V at 128 ps, dnn at 138 ps), and dnn's fast fall kicks snk down by 61 mV. The
kick reaches ncas, the cascodes' gate, through XMNOC's gate capacitance, and ncas is held only
through RN: it falls by 7.7 mV and is still 3.4 mV low at 330 ps and at 2 ns, while nb moves by
less than 0.2 mV. ns, under the cascodes, follows ncas down for about 2 ns (0.2166 V before the
edge, 0.2136 V at 2 ns), and while it falls the cascodes' current is short: 0.955 of its DC value at
330 ps, 0.981 at 1 ns and 1.00 at 2 ns (zero-volt sources in a copy of the extracted cp_core, ff, vlo, dn alone, step 2 ps
at most). Two probes in scratch copies, not designs, confirm the node. With 1 pF from ncas to vss,
dn's current averages 0.973 from 300 to 400 ps and the bench gives +47.7, +98.2 and +0.9 ps at tt, ss
and ff. With dnn's fall slowed by 2 kohm and 10 fF, the average is 0.980 and the true 90 % crossing
comes at 163 ps. The first probe also moves the offset from -1.52, -1.28 and -2.56 ps to +7.9, +9.8
and +5.0 ps (no mismatch): the pump's balance at zero skew, set by cp_drv's pass gate, counts on
the sink's shortfall.

The same shortfall moves the offset with the pulse. While both currents flow, dn's is a few
per cent short, so a longer overlap adds negative charge. Over the variants run for attempts 2 and 3
and XDL3 and XDL4 at L = 0.35 um, wherever the pulse grew by 20 ps or more, pfdcp's offset (no
mismatch) moved by -0.033 to -0.046 ps a ps of pulse at tt, -0.040 to -0.069 at ss and -0.034 to
-0.050 at ff, and the loop bench's spe_ps at ff by -0.049 and
-0.050 ps a ps (attempts 2 and 3, against the pulse of 239.4 ps in the CI run's run lock). The
offset's sigma grows with the pulse as well (attempt 3). The stretch goal of the static phase error
has 2.08 ps to spare, with spe_loop at ff (-1.58 ps) the largest, so the pulse at ff can grow by
about 40 ps at most before the stretch is missed, while the bench's figure needs about 90 ps.

## 1. The detector's output drive

The detector's output inverters drive cp_drv's first stage and pass gate, whose delays respond
differently to the input edge, so the edge could move dnp against dnn. With the inverters at 3/6 um
(and, as a check, at 12/24 um) the 300-400 ps average of dn's current stays at 0.934 and 0.935 and
the true 90 % crossing at 231 and 221 ps (5 ps step). The bench's figure at ff moved only because
the late undershoot moved: 13 of 30 samples stayed negative (mean -10.0 ps). The pulse at ff grew from 233.7 to
251.8 ps. Not taken: the row stays unmet and the change does not touch the cause.

## 2. A reset delay that grows at ff

A gate delay spreads about 1.7 times from ff to ss, so a delay of the chain's kind cannot lengthen
ff without lengthening tt and ss alike. Two other elements were measured in scratch decks. A
res_high_po resistor reads 0.84 and 1.19 times its tt value at ff and ss (res low and high go with
the process corners), and an inverter driving 20 um of it into a 2/2 um gate rose in 266, 343 and
447 ps at ff, tt and ss, a spread like a gate's. A pfet_01v8_hvt pull-up behind a slowly
falling input, however, slows most at ff: with XDL1's pull-up an hvt device the pulse grew by 11 ps
at tt and 48 ps at ff, and a 10.08 um pull-down, which lowers the stage's threshold, took it to
+39 ps at tt and +81 ps at ff. Attempt 2 puts the two L = 0.18 stages back at L = 0.15 to return
some of tt's growth: the pulse is 331.7, 431.2 and 297.2 ps at tt, ss and ff (311.6, 402.4 and
233.7 before). The loop bench (run settle) at ff gives spe_ps -4.30 ps, so the stretch goal would be
at least 4.30 + 3 × 3.78 = 15.64 ps, over the 15 ps stretch, while the bench's margin at ff is still
-20.1 ps. Not taken.

## 3. The same, long enough for the bench

With the L = 0.18 stages kept and XRE1 an hvt device as well, the pulse is 365.6, 470.7 and
331.1 ps (no mismatch), and the bench's margin is positive in every sample at every corner: means
of 30 samples +90.5, +143.7 and +41.6 ps, least +75.6, +118.1 and +12.5 ps at tt, ss and ff. This
meets the row as the bench prints it. The offset moves to -3.98, -4.21 and -6.05 ps (no mismatch),
its sigma over 30 samples grows from 3.13, 3.78 and 2.43 ps (CI run of 4c4b6e4) to 4.34, 5.05 and
3.86 ps, and the loop bench's spe_ps at ff is -5.99 ps, so the stretch goal would be at least
5.99 + 3 × 5.05 = 21.1 ps against 15. The loop bench was not run at tt and ss. Not taken, because
it gives up the static phase error's stretch.

The loop bench's other rows at ff held in attempts 2 and 3 (lock_err_ps 4.43 and 6.26 ps, fout
640.0002 MHz, model_error_pct 1.54 and 1.53 %, power 5.15 mW). The model bench and the crossings
were not run for these changes, since none was taken.

## Left to try

- The sink's cascode gate held against the switch-over's kick (a capacitor on ncas, or a slower
  fall of S4's gate), in cp_core or cp_drv. The pump's balance at zero skew must then be set again
  (cp_drv's pass gate), and the leaves drawn, checked and extracted again, with cp_offset and the
  static phase error run again. With the shortfall gone, the offset should also stop following the
  pulse, and the pulse could then grow at ff.
- The bench's rise runs at a largest step of 10 ps or less. They would read the true crossing
  (about 222 ps at ff, margin +11 to +12 ps without mismatch).

## 4. The bench's rise runs at 5 ps

The pfdcp deck's two rise runs now step at most 5 ps (they stepped at most 50 ps), a correction of
the measurement, not of the design: the 10, 5 and 2 ps runs above agree within 0.7 ps. Bench pfdcp
at ff with 30 samples (`signoff sim signoff/pll.toml pfdcp --corner ff`, commit of this change, the
pump extracted): reset_margin_ps 4.76 to 20.25 ps over the samples (σ 3.11), rise90_dn_ps 213.9 to
230.2 ps against a reset pulse of 231.7 to 235.1 ps, spe_mismatch 2.43 ps as before. The margin is
positive in every sample but thin at ff, where the sink's current stays a few per cent low after
the switch-over; the fix for that stays the one under "Left to try".
