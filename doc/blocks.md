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

## Control logic (pll_ctrl)

rtl/pll_ctrl.sv is synthesisable SystemVerilog clocked by clk_ref (20 MHz). It starts the bias,
calibrates the band, closes the loop and watches lock. Everything runs on clk_ref except two 4-bit
Gray counters clocked by clk_div, one on each edge, with rst_n as their only reset. clk_ref samples
both counters through two flops every cycle, and every count is a difference of two samples, so a
stopped clk_div reads as no edges and nothing waits for it. vlo and vhi pass through two flops each.
rst_n resets everything asynchronously and is released to the clk_ref flops through a two-flop
synchroniser.

| port | dir | width | use |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, the logic's clock |
| rst_n | in | 1 | asynchronous reset, asserted low |
| clk_div | in | 1 | the divider's output (div); drives only the Gray counters |
| vlo, vhi | in | 1 | vmon's flags, vctrl near the low or high end of the window |
| reg_addr | in | 4 | register address, also selects reg_rdata |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write strobe, sampled on clk_ref |
| reg_rdata | out | 8 | read data of reg_addr (combinational) |
| en | out | 1 | bias and ring enable |
| pfd_en | out | 1 | PFD enable, loop closed |
| hold | out | 1 | vhold's switch, vctrl held at Vmid |
| band | out | 3 | band code b2..b0 |
| locked | out | 1 | lock detector's verdict |
| cal_done | out | 1 | the last search picked a band |
| cal_fail | out | 1 | the search failed twice (sticky) |

reg_addr, reg_wdata and reg_we must be synchronous to clk_ref. A write in the two cycles after rst_n
rises is lost, because the registers are still held by the reset synchroniser.

### Sequence

| state | en | hold | pfd_en | band | leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 0 | 0 | 32 cycles have passed with CTRL.enable = 1 |
| BIAS | 1 | 1 | 0 | 0, or BAND_SET with force_band | SETTLE has passed: to SEARCH, or to TRACK with force_band |
| SEARCH | 1 | 1 | 0 | the band being counted | a band is picked (TRACK), or the search fails (OFF once, then TRACK with cal_fail) |
| TRACK | 1 | 0 | 1 | the picked band | loss of lock with auto_recal and no cal_fail (BIAS) |

The outputs are registered from the next state, so en, hold and pfd_en never glitch. A write to
CTRL or BAND_SET, and any write while cal_fail is set, sends the logic to OFF and clears cal_done
and cal_fail. rst_n does the same asynchronously.

The search starts at band 0 and counts the rising edges of clk_div over 256 reference cycles (256
at 640 MHz). Each later band is counted after its own SETTLE time. The search stops at the first
count above 256 and keeps the nearer to 256 of that band and the band below (the lower one on a
tie). It fails when a count is not above the previous band's count by more than the CAL_TOL
margin (the previous count being at or above the floor), or when band 7 is reached with no count
above 256, which includes every count below the floor (a dead oscillator). A first failure goes
back through OFF, so that en falls and the bias starts again. A second failure sets cal_fail and
enters TRACK with the band whose count was nearest 256.

The lock detector works on D, the edges of clk_div less the edges of clk_ref since the last
capture, with both edges of each clock counted. One slipped cycle of div therefore moves D by 2,
while the sampling of an edge that coincides with clk_ref moves it by 1 at most. The detector keeps
the lowest and highest D since the capture. A spread of 2 or more is a move, which recaptures
(D = 0). locked is set after 4 windows of 32 cycles without a move (and, once the acquisition time
is over, with vlo and vhi low), and the spread then starts
again from the present D, so that the last step of the pull-in is not later taken for a move. Once
locked, a move, vlo or vhi is loss of lock.

On entering TRACK an acquisition time starts. During it vlo and vhi are ignored and a move only
recaptures, so a deep first DN pulse or the pull-in does not count as loss. locked may rise within
it. If locked is still 0 at its end, that is loss of lock. With the reset values it lasts 448 cycles
(22.4 µs), 16 µs plus the four lock windows. Loss of lock clears locked and, with CTRL.auto_recal
and no cal_fail, restarts at BIAS. Without auto_recal, or after cal_fail, the logic stays in TRACK
in its band and the detector goes on, so locked can rise again.

### Registers

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] auto_recal, [2] force_band | 0x03 | enable 0 holds the logic in OFF; force_band skips the search and uses BAND_SET |
| 1 | BAND_SET | [2:0] band | 0x00 | band used with force_band |
| 2 | STATUS | [0] locked, [1] cal_done, [2] cal_fail, [3] searching, [6:4] band | 0x00 | read only |
| 3 | COUNT_LOW | [7:0] last count [7:0] | 0x00 | read only, updated at the end of every count |
| 4 | COUNT_HIGH | [1:0] last count [9:8], [6:4] its band | 0x00 | read only; the count saturates at 1023 |
| 5 | SETTLE | [7:0] settle time in units of 8 reference cycles | 100 (40 µs) | wait after en (BIAS) and after each band change in the search |
| 6 | LOCK_CFG | [2:0] lock windows − 1, [7:3] acquisition time less the lock windows, in units of 32 cycles | 0x53 (4 windows, 16 µs + 6.4 µs) | the lock window is 32 cycles long |
| 7 | CAL_TOL | [3:0] margin in counts, [7:4] floor in units of 16 counts | 0x44 (margin 4, floor 64) | a count must exceed the band below's by more than the margin; a count below the floor (160 MHz) is a dead band |

Addresses 8 to 15 read 0 and ignore writes. SETTLE's reset value covers the slowest analog settling
after en and after hold (vco_vi's leg filter, τ ≈ 6.6 µs, and vhold onto the filter, τ ≈ 2 µs). A
full search with the reset values takes at most 40 µs + 8 × 12.8 µs + 7 × 40 µs = 422 µs.

### Timing

The logic's clock is clk_ref (50 ns). The clk_div domain holds only the two Gray counters; the
paths from them into the clk_ref flops are asynchronous crossings (one bit changes a count), as are
rst_n into both domains and vlo and vhi. Synthesis (`make logic-synth`: read_slang, synth, check)
gives 170 flip-flops and no latch.

### Testbench

benches/logic/pll_ctrl_tb.sv closes the loop around pll_ctrl with a plant in SystemVerilog reals
(benches/logic/plant.sv). The plant holds a tri-state PFD with a 200 ps reset delay on clk_ref and
div, a pump of Icp into the series R–C1 with shunt C2, updated exactly between events, the ring's
phase integrated from f(band, vctrl) over the exact mean of vctrl in each interval, and a /32
divider whose edges fall at the computed times. The pump's current fades to zero between 0.3 and
0.2 V from either rail. vhold pulls vctrl to Vmid (17/36 of VDD) with a
2 µs time constant while hold is 1. vmon compares vctrl with 0.306 and 0.639 of VDD, with 10 mV of
hysteresis and 5 ns of delay. The ring starts 5 µs after en rises. The bench can open the loop,
set the ring's frequency, drift it, stop or slow the divider, and fail the bias's start.

f(band, vctrl) comes from benches/logic/bands.svh, which benches/logic/bands.py generates from the
vco bench's printed figures at tt, ss and ff (benches/logic/vco_*.txt) and from the loop parameters
in benches/logic/plant.toml (Icp, R, C1, C2, Kv curvature, Icp law). Each band is a quadratic
through its frequencies at the window's two ends, with the curvature of the measured Kv below and
above Vmid, and straight beyond the window. After a change to the oscillator, `make logic-bands`
reruns the vco bench at the three corners and regenerates the include. The bench prints one line
a case, then `failures = N` and `cases = N`. benches/logic/pll_ctrl_reset_tb.sv checks every output
bit for x or z while rst_n is low and over 256 cycles after its release, with clk_div unknown at
first and every register address read, and prints `unknown_outputs = N` and `checked_outputs = N`.
