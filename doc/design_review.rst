Second review of the plan: cases and where they stand
======================================================

Cases found by reading the plan and the specification (nothing was simulated for the finding).
Each is restated briefly here with what the project does about it. The first review's findings and
their tests are in doc/review.md.

1. A correct band search can land vctrl beyond the vmon trip points
---------------------------------------------------------------------
At 1.71 V the divider gives Vmid = 0.8075 V. With 30 % overlap half a step is 0.35 of a span; with
Kv 10 % under average below Vmid a die whose 640 MHz lies midway between two bands settles near
0.535 V, below a fixed 0.55 V trip point, so vlo reports loss of lock and a recalibration picks the
same band for ever. The same holds mirrored at 1.89 V.

Rule carried into the vmon description (doc/blocks.md): vmon's thresholds are taken from Vmid's own
res_high_po divider, so they move with VDD, and the band step is chosen so that the worst landing
(half a step at the lowest Kv, Kv curvature, count error of ±1, comparator offset and a drift
allowance) stays inside them at 1.71 and 1.89 V. State: not built yet (vmon and the logic); listed
in signoff/pending under ``vmon``. The model bench prints the worst landing after a correct search
(half a band step off, along the measured f(vctrl) of the band) against the trip points 0.306 and
0.639 VDD (schematic blocks): 0.599-1.060 V inside 0.551-1.150 V at tt, 0.589-1.004 V inside
0.523-1.093 V at ss (1.71 V) and 0.679-1.137 V inside 0.578-1.208 V at ff (1.89 V). The count error,
comparator offset and drift allowance are not in that figure.

2. Band rows are measured at fixed 0.5 and 1.2 V even if the pump cannot hold that window
-------------------------------------------------------------------------------------------
The band rows are defined at the ends of the control window that the pump holds, yet a deck that
always evaluates 0.5 and 1.2 V overstates band_high and the overlap when the pump's 5 % window is
narrower (for example at ss, 1.71 V).

Fixed: benches/vco.sp now measures the pump's window itself in the same deck (bias and cp with
up, then dn, held on over an output ramp, the same definition as benches/pfdcp.sp) and evaluates
every band at the window's ends clipped to 0.5..1.2 V; it prints win_low_v and win_high_v, and
prints no band figure when the window does not reach across 0.85 V, so the rows fail. Runs of
``signoff sim signoff/pll.toml vco`` at tt, ss and ff (schematic): windows 0.20-1.50, 0.23-1.35 and
0.20-1.61 V, so the ends used are 0.5 and 1.2 V at every corner; a scratch copy of the deck with an
artificial 20 %/V pump error measured a window of 0.65-1.03 V and evaluated band 0 there (444 and
551 MHz instead of 396 and 590 MHz).

3. Loss of lock is undefined before first lock
----------------------------------------------
After pfd_en rises the first PFD edge may be div's, and up to 50 ns of DN can pull vctrl below
vmon's low trip point just when clk_ref samples vlo. If vlo/vhi count throughout TRACK, healthy
acquisitions are aborted; if only after locked = 1, a loop railed before its first lock is never
declared lost, and TRACK has no time-out.

Rule carried into the logic description (doc/blocks.md): on entering TRACK, vlo, vhi and D are
ignored for a fixed acquisition time of at least 15 µs plus the four lock windows (counted in
reference cycles); if locked is still 0 at its end, that is loss of lock. State: built in
rtl/pll_ctrl.sv (448 cycles, 22.4 µs, with the reset values); the logic bench's cases
rail_before_first_lock and deep_first_dn pass.

4. The enable bit has no stated reset value
-------------------------------------------
The back end that would write CTRL.enable is clocked by this PLL, so an enable that resets to 0
never starts the chip.

Rule carried into the register description (doc/blocks.md): CTRL.enable resets to 1, force_band
to 0, and SETTLE, LOCK_CFG and CAL_TOL reset to working values; the logic's bench gets a case that
reaches lock after reset with no register write. State: built in rtl/pll_ctrl.sv (register table
in doc/blocks.md); the logic bench's cases lock_after_reset_tt, _ss and _ff pass.
