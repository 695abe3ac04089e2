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
| vhold | hold vctrl vmid vdd vss | leaf | Vmid divider, TG onto vctrl while hold |
| bias | en iout_cp iout_ugb vdd vss | leaf | constant-gm with start-up |
| vco_vi | vctrl vmid en ntail nleg vdd vss | leaf | linear V-to-I |
| vco_stage | inp inn outp outn ntail nleg b0 b1 b2 vdd vss | leaf | ring stage with band legs |
| shaper | inp inn out vdd vss | leaf | self-biased differential to single-ended |
| outbuf | in out vdd vss | leaf | tapered chain for 0.5 pF |
| divclk | in out vdd vss | leaf | divider's clock inverters |
| div2 | clk q qb vdd vss | leaf | TSPC divide-by-2 |
| retime | d clk q vdd vss | leaf | flop on the /32 output |
| cp | up dn vctrl iref iugb vdd vss | parent | 2 cp_drv + cp_core + cp_ugb; iref and iugb come from bias (the architecture leaves the parent's ports open) |
| vco | vctrl vmid en b0 b1 b2 outp outn vdd vss | parent | 4 vco_stage, the last crossed, + vco_vi (ports chosen here; the architecture leaves them open) |
| divider | in div vdd vss | parent | divclk + 5 div2 + retime (ports chosen here) |
| pll | ref_in clk_out div en pfd_en hold b0 b1 b2 vdd vss | parent | **changed:** vlo and vhi are left out until vmon is built, so that no port floats; they return with vmon |

## Not built yet, with the rules they carry

- **vmon** (`vctrl lo hi vdd vss`, two comparators): its thresholds come from Vmid's own res_high_po
  divider (so they scale with VDD), and the band step is chosen so that the worst landing after a
  correct search (half a step at the lowest Kv, Kv curvature, a count error of ±1, comparator offset
  and a drift allowance) lies inside them at 1.71 and 1.89 V (second review, case 1).
- **pll_ctrl** (rtl/pll_ctrl.sv, architecture section 4), with these rules added by the second
  review: on entering TRACK, vlo, vhi and D are ignored for a fixed acquisition time, counted in
  reference cycles, of at least 15 µs plus the four lock windows; if locked is still 0 at its end,
  that is loss of lock (case 3). CTRL.enable resets to 1 and force_band to 0, and SETTLE, LOCK_CFG and
  CAL_TOL reset to working values, so the PLL starts from reset with no register write; the logic's
  bench has a case that reaches lock after reset with no register write (case 4).
