# Blocks and ports

One block a file in spice/. Leaves are the signoff cells (signoff/pll.toml); parents only wire
leaves and never include them. Port orders follow the architecture (section 2); where a port had
to change or was added, the reason stands here.

| cell | ports | kind | note |
|---|---|---|---|
| pfd | ref div pfd_en up dn vdd vss | leaf | TSPC tri-state PFD, delayed reset |
| cp_drv | in outp outn vdd vss | leaf | single-to-differential driver, cross-coupled |
| cp_core | upp upn dnp dnn out idle iref vdd vss | leaf | steered cascoded source and sink |
| cp_ugb | inp out ibias vdd vss | leaf | unity-gain buffer, idle held at vctrl |
| lpf | vctrl vss | leaf | R-C1 in shunt with C2 |
| vhold | hold vctrl vmid tlo thi vdd vss | leaf | **changed:** gains tlo and thi, taps of its own divider at 11/36 and 23/36 of vdd for vmon; units of w = 1.41 (half the resistance) and an lvt hold switch, so that vctrl settles onto a 250 pF filter well inside SETTLE |
| bias | en iout_cp iout_ugb vdd vss | leaf | constant-gm with start-up |
| vco_vi | vctrl vmid en ntail nleg vdd vss | leaf | linear V-to-I |
| vco_stage | inp inn outp outn ntail nleg b0 b1 b2 vdd vss | leaf | ring stage with band legs |
| shaper | inp inn out vdd vss | leaf | self-biased differential to single-ended |
| outbuf | in out vdd vss | leaf | tapered chain for 0.5 pF |
| divclk | in out vdd vss | leaf | divider's clock inverters |
| div2 | clk q qb vdd vss | leaf | TSPC divide-by-2 |
| retime | d clk q vdd vss | leaf | flop on the /32 output |
| vmon | vctrl tlo thi lo hi vdd vss | leaf | two comparators with hysteresis; own bias, so no bias port |
| cp | up dn vctrl iref iugb vdd vss | parent | 2 cp_drv + cp_core + cp_ugb; iref and iugb come from bias (the architecture leaves the parent's ports open) |
| vco | vctrl vmid en b0 b1 b2 outp outn vdd vss | parent | 4 vco_stage, the last crossed, + vco_vi (ports chosen here; the architecture leaves them open) |
| divider | in div vdd vss | parent | divclk + 5 div2 + retime (ports chosen here) |
| pll | ref_in clk_out div en pfd_en hold b0 b1 b2 vlo vhi vdd vss | parent | as the architecture; vlo and vhi are vmon's lo and hi |

## Window monitor

vhold's string has 36 equal res_high_po units. Vmid is the tap at 17/36 of vdd, tlo the tap at 11/36
and thi the tap at 23/36, so the thresholds scale with vdd and match Vmid in ratio over process and
temperature. tlo and thi feed only vmon's gates. The band step must be chosen so that the worst
landing after a correct search (half a step at the lowest Kv, Kv curvature, a count error of ±1,
comparator offset and a drift allowance) lies between vlo's and vhi's assert points at 1.71 and
1.89 V (second review, case 1).

vmon holds two continuous comparators. lo is asserted while vctrl is below tlo (PMOS lvt pair) and
hi while vctrl is above thi (NMOS pair). Each has a mirror-loaded first stage, a ratioed second
stage that trips at the balanced pair, and an inverter that drives the logic's synchroniser. The
hysteresis is one-sided, so each output asserts at its tap and releases about 14 mV inside the
window: a small current is added to the first stage's output while the output is asserted. The
bias is internal, an xhigh_po resistor from vdd into an NMOS diode (about 2 uA), so vmon needs no
bias port and starts with the supply. vmon has no enable and draws its current whenever vdd is up.

The bench benches/vmon.sp ramps vctrl at 1 mV/us from 0.25 to 0.75 of vdd and back, through
10.9 kohm onto the loop filter, with each output loaded by a flip-flop's D input. Its figures:

| figure | meaning |
|---|---|
| vlo_rise_v, vlo_fall_v | vctrl where lo rises (vctrl falling through tlo) and falls (vctrl rising) |
| vhi_rise_v, vhi_fall_v | vctrl where hi rises (vctrl rising through thi) and falls (vctrl falling) |
| *_ratio | the same trip point over vdd |
| lo_hyst_mv, hi_hyst_mv | release point minus assert point, in magnitude |
| lo_offset_mv, hi_offset_mv | assert point minus its tap, as simulated (tlo, thi) |
| vmon_power_uw, vhold_power_uw | mean supply power over the ramp |
| vmon_leak_pa, vhold_leak_pa | largest dc current into the vctrl pin over 0.25 to 0.75 of vdd (vhold with hold low) |
| hold_tau_us, hold_settle_us | vctrl from 0 V onto the loop filter after hold rises: time constant between 100 and 10 mV of error, and time to within 1 mV of the final vmid |

A trip point that does not happen, or happens more than once, is not printed. The kit's MOS models
carry no gate current (igcmod = igbmod = 0), so vmon_leak_pa is zero by construction in simulation.

## Not built yet, with the rules they carry

- **pll_ctrl** (rtl/pll_ctrl.sv, architecture section 4), with these rules added by the second
  review: on entering TRACK, vlo, vhi and D are ignored for a fixed acquisition time, counted in
  reference cycles, of at least 15 µs plus the four lock windows; if locked is still 0 at its end,
  that is loss of lock (case 3). CTRL.enable resets to 1 and force_band to 0, and SETTLE, LOCK_CFG and
  CAL_TOL reset to working values, so the PLL starts from reset with no register write; the logic's
  bench has a case that reaches lock after reset with no register write (case 4).
