Design review
=============

The plan was reviewed before any circuit (DR1-DR12), again on paper (S1-S4), after the first closed
loop (L1-L10), after its revision (V1-V5) and after the first release (R1-R13, with W1-W4 on the
plan's answer to them). The idle buffer's new bias was reviewed on paper against the requirements
and the plan before it was built (C1-C11), and the temperature compensation of the ring's control
current likewise (H1-H7). Later reviews of the built design gave T7 (the split of the closed loop),
U1 and U4 (CI's cost on a slower host, and two crossings that ran nothing), X5 (CI's budget) and Y1
(a measurement of the model).
Each case below has the fix that was built, or the
reason for none, and the test or run that shows where it stands. Severity is high where the case
stops the PLL from locking or calibrating at some corner, medium where a row or a figure would be
wrong without it, and low for documentation and code structure. Figures stand once, in the README
(rows at every corner, with their runs) and in doc/crossings.md (the crossings); this table names
the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - case
     - finding
     - severity
     - fix
     - test or run, state
   * - DR1
     - divider slower than the ring's range, so the search can miscount
     - high
     - divider from band 0 at 0.5 V to 1.2 x band 7's top (TSPC first stages, static late stages
       that keep their state at ff, 125 C); search upward, stop at the first count above 256,
       reject a count not above the band below
     - bench divider at tt, ss, ff, the crossings and ff 125 C 1.89 V (doc/crossings.md); every band
       read through the /32 output in benches vco and model; logic cases divider_skips_in_search and
       divider_skips_above_search_ff. Met
   * - DR2
     - Kv nonlinear over the landing range, Icp·R tracking only partly
     - high
     - replaced by the remedy of L1 and V3: proportional ring control with the pump's reference
       copied from the same control current
     - model bench: crossover and phase margin at the lock point, vlo and vhi (rows crossover,
       phase_margin) at tt, ss, ff and the crossings. Met
   * - DR3
     - band coverage and overlap thin at ss
     - high
     - legs are replicas of the tail path and follow the same control current, so span and step
       scale together
     - rows band_low, band_high, band_overlap (bench vco) at tt, ss, ff; overlap at ff_hot_low in
       signoff/crossings.toml. Met
   * - DR4
     - band rows could pass where the product cannot reach the band
     - medium
     - bands read as 32 x the /32 output; the pump's window measured in the same bench (run window)
       and the bands judged at its ends clipped to 0.5-1.2 V (run bands, the ring's reference into a
       diode like the pump's reference unit)
     - benches vco (win_low_v, win_high_v) and pfdcp (window_low_v, window_high_v). Met
   * - DR5
     - temperature drift after calibration exceeds the tracking range
     - high
     - vmon on taps of vhold's string flags vctrl at a window end; the logic recalibrates
     - bench vmon with the project's rows vmon_low, vmon_high and the hysteresis rows; logic cases
       recalibration_from_vhi, _vlo, warm_up_ss, cool_down_ss, warm_up_ff; drift record in
       doc/crossings.md. Open: calibrated at 125 °C and cooled to −40 °C, the tt and ss rings leave
       the band's span, so vctrl reaches vhi and the logic searches again while clk_out runs
       (doc/crossings.md, temperature drift); one calibration that holds over −40 to 125 °C is the
       plan's aim for the oscillator (§8)
   * - DR6
     - lock detector blind to small errors and slow slips
     - high
     - D = div - ref edges since TRACK, both edges counted; lost when D moves by 2
     - logic cases frequency_error_0.5, 2.0, 5.0_pct and single_slip; fault logic_slip_unseen.
       Met
   * - DR7
     - handshake into a clock that can stop; a dead bias never restarts
     - high
     - free-running Gray counter on clk_div sampled in clk_ref; a count floor ends the search; one
       retry through OFF and BIAS, then cal_fail
     - logic cases dead_oscillator, bias_start_retry, clk_div_stops_in_track, rst_n_mid_search;
       bench startup (en 0 -> 1). Met
   * - DR8
     - model agreement swamped by the preset's frequency error
     - medium
     - the loop bench reads the deck's own frequency with pfd_en = 0 and starts the model from it
     - row model_agreement (bench loop) at tt, ss, ff. Met
   * - DR9
     - whole transistor loop over 30 minutes a corner
     - medium
     - the specification's split (ten cycles in lock on transistors, the settling run on a stand-in
       fitted at the corner), each figure naming its run; the whole run as ``make loop-whole``
     - bench loop_whole (make loop-whole) at tt, ss and ff, doc/loop_whole.md: lock_err 7.23, 7.27
       and 5.18 ps, model_error 1.75, 1.64 and 1.37 % (blocks of cb5495f; the first ff run lost its
       preset and failed, the bench now fails such a start at once). Met
   * - DR10
     - jitter budget of the ring; bias noise missing
     - high
     - jitter by source in the model, with the control path (vco_vi) as tail modulation
     - rows jitter (tt) and jitter_slow (ss, stretch), model bench at 48bc782 (schematic, pump and
       ring extracted): 12.23 ps at tt and 13.87 ps at ss, both met. The budget's control path share
       (4 ps) is missed at 10.11 ps and its total (10 ps) at 12.23 ps, with the control path at seven
       times its current
       (doc/attempts/jitter-budget.md; signoff/pending, jitter-budget). Open
   * - DR11
     - shaper bias port, divclk cell, duty judged on a partial load
     - medium
     - shaper self-biased; leaf divclk; shaper loaded by outbuf with 0.5 pF and by the divider
     - row duty, 30 samples at tt, ss, ff. Met; the block's own 1.5 % share of the spread is met at
       tt and not at ss and ff after two attempts (doc/attempts/shaper-mismatch.md, signoff/pending
       shaper-mismatch)
   * - DR12
     - ripple figure and reset-pulse window
     - low
     - reset pulse long enough for both pump currents to reach 90 %
     - bench pfdcp prints reset_ps, rise90_up_ps, rise90_dn_ps and reset_margin_ps at every
       corner and crossing. On the extracted pump, with the rise runs at 5 ps steps
       (doc/attempts/reset-margin.md), least and mean of 30 samples in the CI run of 696f106:
       +23.2 and +33.4 ps at tt, +53.4 and +75.6 at ss, +4.8 and +11.3 at ff. Met
   * - S1
     - a correct search lands vctrl beyond fixed vmon thresholds
     - high
     - vmon's thresholds are taps of vhold's own string, so they scale with VDD
     - model bench: landing_low_v and landing_high_v against the thresholds at 1.71 V (ss) and
       1.89 V (ff); bench vmon rows. Met
   * - S2
     - band rows judged at 0.5/1.2 V where the pump cannot hold that window
     - medium
     - as DR4
     - bench vco. Met
   * - S3
     - loss of lock undefined before the first lock
     - high
     - no loss of lock is counted for 448 reference cycles after TRACK begins, and no lock at its
       end is loss of lock; a move of D restarts the windows, and a high vlo or vhi holds locked low
       (R11)
     - logic cases rail_before_first_lock and deep_first_dn. Met
   * - S4
     - CTRL.enable without a reset value
     - high
     - enable and auto_recal reset to 1, force_band to 0, SETTLE, LOCK_CFG, CAL_TOL to working values
     - logic cases lock_after_reset_tt, _ss, _ff; bench logic_reset (no unknown output bit).
       Met
   * - L1
     - loop gain spreads 3.5x over corners and crossings
     - high
     - proportional ring control, the pump's reference a copy of the control current, the filter
       redesigned from the measured Icp and Kv (R 4.47 kohm in vco_vi's resistor unit)
     - model bench at tt, ss, ff (CI) and at the four crossings (doc/crossings.md). Met
   * - L2
     - band overlap 18.8 % at ff, 125 C, 1.71 V, low R
     - high
     - legs follow the control current, so the overlap no longer depends on corner or band
     - rows band_* at tt, ss, ff; row band_overlap_fast_hot at ff_hot_low in
       signoff/crossings.toml. Met
   * - L3
     - the ring gave no /32 edges at slow and cold
     - high
     - ring sized for start at the lowest tail current; benches start the ring from its DC point
       with a 1 mV imbalance and take run lengths from fixed bounds
     - bench startup at tt, ss, ff and the crossings, rows at ss_cold in signoff/crossings.toml.
       Met
   * - L4
     - pump current followed the constant-gm law
     - high
     - as L1: Icp = 10 I_iref, I_iref one tail unit's copy of the control current
     - bench pfdcp (icp_vlo_ua, icp_ua, icp_vhi_ua, window, reset margin) at tt, ss, ff and the
       crossings. Met
   * - L5
     - static phase error with little margin; stretch missed
     - medium
     - the parts found (doc/static_phase_error.md): the detector's delay followed the 200 ps edge
       of the retimer, which the settling run's stand-in did not give; input inverters that switch
       near the NMOS threshold, a buffered retimer output, the stand-in's div edges from the
       transistor run, and a reset gate that loads up and dn alike
     - row spe_loop and goal static_phase_error_ps on the drawn pump (S3 and S4 at l = 0.35 um,
       cp_ugb's XM5 at w = 20 um): 0.13, -1.02 and -1.58 ps, goal 12.92 ps against the 15 ps stretch
       (CI run of 4c4b6e4; doc/attempts/static-phase-error.md). Met
   * - L6
     - two documentation folders and two review tables
     - low
     - one folder, doc/, and this table
     - read. Done
   * - L7
     - files open with paragraphs of ports, options and figures
     - low
     - cells, decks, scripts and documents open with their title line and hazards; measured
       figures moved to doc/datasheet.md with their runs
     - read. Done
   * - L8
     - loop.py switched behaviour through module globals and matched "error" as a substring
     - medium
     - parameters passed as arguments; ngspice's own error lines matched exactly
     - tests/test_spice.py on logs in tests/cases/ngspice/. Met
   * - L9
     - the loop bench spent most of its time on the open run and the run in lock
     - medium
     - ten cycles in lock and the open run in one transistor run; the shaper's mismatch samples in
       two short runs; the vco bench's band runs without the pump; the loop bench measures only
       what its runs take; the oscillator band runs wait six time constants of the control path's
       pole. The model-moving fault named row jitter, judged at tt alone, until the drawn
       oscillator: its successor (vco_vi_reference_fourfold) names row crossover, three model runs
     - CI's wall and CPU time, measured by .ci/run in a fresh clone (doc/timing.md): 919 s and
       80.8 CPU-minutes (commit 98d959a, with the oscillator band runs' wait halved, on the machine
       named there), within 30 minutes and 150 CPU-minutes. On the drawn oscillator the pfdcp
       bench's mismatch samples read the window and the offset alone and the hold bench reads its
       curve 0.1 V apart: 1169 s and 107.7 CPU-minutes (CI run of 77c2d1a). Met
   * - L10
     - drift after calibration unmeasured
     - medium
     - f of the lock band at Vmid at -40 and 125 C at each process; the model's drift allowance to
       vmon's thresholds
     - doc/crossings.md (drift record); model bench's drift_down_pct, drift_up_pct; logic cases
       warm_up_ss, cool_down_ss, warm_up_ff. Recorded
   * - V1
     - the cp bench with equal-width pulses cannot find a skew of zero charge
     - high
     - leading edges skewed, both pulses ending together
     - cp bench (signoff/cp.toml, row cp_offset) on the extracted pump: -2.45, -2.89 and -2.67 ps
       at tt, ss and ff (CI run of 4c4b6e4). Met
   * - V2
     - a pump current scaled by band code does not follow Kv
     - high
     - that remedy was dropped
     - model at the landing-range ends. Met
   * - V3
     - proportional control with Icp·R held ties the gain to the lock point
     - high
     - Icp = k·g(vctrl), a copy of the control current
     - model: crossover and phase margin at vlo, lock point and vhi. Met
   * - V4
     - start within 100 ns of en cannot see the bands
     - high
     - start judged from the DC point with vco_vi settled and a 1 mV imbalance; en 0 -> 1 judged
       against SETTLE
     - bench startup (start_worst_ns, en_start_ns). Met
   * - V5
     - a calibration that cannot succeed recalibrates for ever
     - medium
     - cal_fail sticky; auto_recal suspended until a register write or rst_n
     - logic cases calibration_cannot_succeed_tt, _ss. Met
   * - R1
     - the detector is not a tri-state PFD: an output with no reset fell with its own clock, so the
       range wrapped at half a period and no frequency was detected
     - high
     - each TSPC flop's b has no clocked pull-up: it falls at the clock's rising edge, rises only
       with reset, and a weak keeper from the output holds it; the reset delay re-checked against
       both pump currents' rise at vlo and kept, since a longer pulse lost the static phase error's
       stretch (doc/failures.md); pfdcp and edges start with pfd_en low, since the flops' state at
       the DC point is undefined
     - row pfd_hold (pfdcp.hold_ns): 100 ns at tt, ss and ff, against 25.2 ns before; fault
       pfd_output_follows_clock puts the clocked pull-up back. Row acquire (loop.acquire_us, the
       settling run from vctrl at vlo's and vhi's trip points): 3.9, 5.4 and 2.6 µs at tt, ss and
       ff, within -15 to +19 % of the model from the same starts, no slipped cycle; 6.3, 10.9 and
       4.85 µs with up to 19 slips on the old detector. Figures in the README. Met
   * - R2
     - loop rows labelled as schematic came from the settling run, whose oscillator path is a fitted
       stand-in
     - medium
     - tools/results.py labels every figure of the settling run (spe_ps, lock_err_ps, fout_mhz,
       model_error_pct, acquire_us) "settling run: detector, pump and filter on transistors,
       oscillator path a stand-in fitted at the corner"; the README and the datasheet say so beside
       the tables and name doc/loop_whole.md as the transistor evidence
     - pytest tests/test_results.py (each settling-run figure, and power from the run in lock,
       which keeps its blocks); read. Done
   * - R3
     - the retime's sampling margin was unguarded
     - high
     - the divider bench prints retime's setup and hold margin at 600 and 680 MHz
     - rows retime_setup and retime_hold (divider.retime_setup_ps, divider.retime_hold_ps) at tt,
       ss and ff; crossings in doc/crossings.md. Met: least setup 514 ps (ss, the divclk flop) and least hold 508 ps (ff, the first flop)
       at tt, ss and ff, 570 / 858 ps at ss_cold and 760 / 612 ps at ff_hot_low (schematic);
       fault retime_chain_long caught with 29 ps of setup at ss. Measured against its own
       buffered clock, the single-edge retime had 203 ps of setup at ss and 680 MHz, so it met
       150 ps as well; with the wire loads tripled it kept 134 ps of hold, where the two steps
       keep 312 ps of setup (doc/failures.md)
   * - R4
     - the static phase error's stretch was claimed on the stand-in alone
     - medium
     - the README states both runs: the goal on the settling run, and 16.6 ps on the whole loop at
       ss (blocks of cb5495f), over the stretch and within the limit
     - read. Done; the whole loop is not rerun on the current blocks
   * - R5
     - the idle buffer's source current did not follow the pump, so idle sagged through a long up
       pulse at vhi
     - high
     - cp_core sinks a copy of its own reference (ibuf, two sink units, 2 I_iref) from cp_ugb's
       diode; the output's pull-up mirrors it to 2 Icp
     - row idle_hold (pfdcp.idle_err_mv, held 25 ns pulses, vctrl pinned at vhi and vlo): 3.3, 5.8
       and 2.5 mV at tt, ss and ff (CI run of 5862210), against 142, 102 and 267 mV before; 6.1 and 5.0 mV at ss_cold
       and ff_hot_low from a scratch configuration (not a row). Met
   * - R6
     - a die calibrated hot and cooled can leave its band, and clk_out then sweeps the bands
     - high
     - record now (`make drift`, every band at vmon's thresholds and Vmid at −40 and 125 °C); one
       calibration over the whole range is the oscillator's next change (plan §8); the datasheet
       states the outage a recalibration causes (up to 485 µs, clk_out stepping through the bands)
     - doc/crossings.md, temperature drift: calibrated at 125 °C and cooled, the ss band leaves its
       span by 1.9 %; tt and ff hold, by 6.2 and 15.9 %; heated, every process holds, tt by 1.4 %.
       Open (rows hold_margin_mv in the temperature configuration to come)
   * - R7
     - the oscillator path's parasitics are guessed
     - medium
     - a record with the high-speed path's wire loads three times (`make wires3`: vco_stage,
       shaper, divclk, div2, pfd); the drawn oscillator comes next (plan §8)
     - doc/crossings.md, wire loads three times. band_high 881.3 and 1274.0 MHz at ss and ff (921.3 and 1330.4 as
       drawn), duty 48.68 and 49.76 %, retime setup 312 ps at ss, reset margin 138 and 50 ps; every
       row of the vco, shaper, divider and pfdcp benches holds. Open until the oscillator is drawn
   * - R8
     - jitter passes 15 ps away from tt
     - high
     - record now: the model bench at the four crossings (signoff/crossings.toml, bench model, no
       row); the ring's noise at its lowest current when hot is the oscillator's next change
     - rows jitter_fast (ff), jitter_cold (ss_cold) and jitter_hot (ff_hot_low), model bench at
       48bc782 (doc/crossings.md, the model bench on the current blocks): jitter_hot missed at
       15.18 ps (signoff/pending). Open
   * - R9
     - the model bench stopped at a legal corner on its own curve-fit check
     - high
     - the lock band's f(vctrl) is a monotone cubic through the measured points (slopes of the
       not-a-knot spline clamped to keep it rising), checked only for rising points; the settling
       deck's stand-in reads the same curve as a table
     - pytest tests/test_phase.py (a flattening curve on which the old quartic misses a point by
       0.66 MHz; a line with unequal steps; falling, flat, NaN and short inputs fail) and
       tests/test_loop_rules.py (the stand-in's table in ngspice against the curve); the model bench
       at sf (1.8 V, 27 °C, scratch configuration), where the quartic stopped on a 0.668 MHz miss,
       runs: crossover 0.68-0.86 MHz, phase margin 53.1-54.7 deg. Met
   * - R10
     - small untruths in the docs
     - low
     - doc/blocks.md gives g/56; the README and datasheet name the 3.3 V native nfet_03v3_nvt in
       vco_vi
     - read. Done
   * - R11
     - a stuck window flag tore the clock down for ever, with locked pulsing
     - high
     - locked rises only with vlo and vhi low; a TRACK whose acquisition time ends without lock is
       counted, and the third in a row sets cal_fail with the logic staying in TRACK
     - logic cases vhi_stuck and vlo_stuck at tt, ss and ff: cal_fail after 4 searches and one rise
       of locked, then 1 ms with no search, rise of locked or en fall; fault
       logic_lock_ignores_window. Met
   * - R12
     - a register check that could not fail
     - medium
     - the registers case writes 0xff to STATUS and to 8-15 in lock, reads back CTRL, BAND_SET and
       5-7, and checks 100 µs for a search or an en fall
     - logic case registers (a copy whose writes to 8-15 land on 0-7 fails it on five registers).
       Met
   * - R13
     - the datasheet overstated the drawn pump, and one strap fed each row from one end
     - low
     - every supply strap of cp_core and cp_ugb widened and fed at two points either side of the
       row's centre (cp_core's sink row 92 to 4.9 Ohm estimated, port to the farthest strip); the
       datasheet's table says what each leaf has, cp_drv with no dummy or guard ring
     - signoff/cp.toml: DRC, LVS and pex clean, cp_offset −2.46, −2.86 and −3.00 ps at tt, ss
       and ff (CI run of f870ef1). Met
   * - W1
     - the band rows are judged outside vmon's window and at the ring's mild ends
     - high
     - usable coverage judged at vlo + 50 mV and vhi − 50 mV at the corners where each end is
       tightest, and the hold bench judges the worst landing
     - rows usable_top and usable_bottom in signoff/temperature.toml (bench hold, schematic, pump
       extracted): usable_top 716.4 and 848.6 MHz at ss −40 and 125 °C 1.71 V (at least 691),
       usable_bottom 502.7 and 580.2 MHz at ff −40 and 125 °C 1.89 V (at most 593), CI run of
       e7e6461; at least 716.4 and at most 580.2 MHz over the 20 corners of make hold20 at 80a614b
       (doc/crossings.md). Met there. On the drawn oscillator (CI run of cb95fab, pump and ring
       extracted) usable_top 742.5 and 857.2 MHz, usable_bottom 465.0 and 560.2 MHz; rows
       ring_top (742.5 MHz at ss −40 °C 1.71 V) and ring_bottom (560.2 MHz at ff 125 °C 1.89 V) in
       signoff/vco.toml, bench ring on the extracted leaves, same run. Met
   * - W2
     - no single divclk edge gives the retime 150 ps at 680 MHz
     - high
     - retime in two steps: a flop on the first div2's /2 output samples the ripple, and the
       divclk flop samples its output
     - rows retime_setup and retime_hold, as R3
   * - W3
     - an output that follows Icp alone leaves the first stage too slow through a held pulse
     - high
     - the first stage's tail is 2 I_iref from the same copy plus a standing 2.5 µA from the
       constant-gm bias; 5 kOhm in series with the Miller capacitor and the mirror at 8/4 for
       phase margin, since the first stage's gm now grows with Icp
     - row idle_hold as R5. Met
   * - W4
     - the plan's vco_vi budget was left from before proportional control
     - low
     - the plan's budget is g'·R_vi within ±15 % and Icp·R·Kv within 0.75-1.35 times
     - the model bench's crossover and phase margin at vlo, the lock point and vhi at every corner
       and crossing (rows crossover, phase_margin); the loop-gain spread stands in signoff/pending
       (kv-spread) with its figures. Open for the budget, met for the rows
   * - C1
     - a 1.6 Icp pull-up leaves too little source margin after mismatch, channel-length modulation
       at vhi and 1.71 V, and the NMOS floor
     - medium
     - pull-up at 2 Icp: 2.08-2.15 x Icp at vhi at tt, ss and ff, 2.00 at ss_cold (schematic)
     - row idle_hold at vhi. Met; the source current's ratio itself is not printed by a bench
   * - C2
     - "1.3 x the largest Icp" read as a fixed current asks 176 µA where Icp is 40 µA
     - low
     - read as 1.3 x the larger of Iup and Idn at the same vctrl, corner and crossing
     - read
   * - C3
     - the buffer's power passes the plan's 0.3 mW line
     - low
     - accepted: cp_ugb draws 0.30, 0.41 and 0.51 mW at vlo, Vmid and vhi at tt (schematic), the
       pump with its drivers and buffer 0.62 mW in the loop bench at tt, the PLL 7.07 mW
     - row power (loop.power_mw). Met; the plan's lines of 0.3 and 0.6 mW are passed
   * - C4
     - a large constant-gm share would stop the tail from scaling with Icp
     - low
     - standing share 2.5 µA against 2 I_iref (14-20 µA at Vmid at ss, tt and ff)
     - read. Met
   * - C5
     - the class-A stage's gm falls while it sources, just when the held pulse is judged
     - medium
     - the Miller resistor and mirror of W3
     - scratch loop-gain decks of the extracted buffer: 67-71 deg sourcing 1.3 Icp at vhi and 81-84
       deg sinking 1.3 Icp at vlo at tt, ss, ff, ss_cold and ff_hot_low (doc/failures.md). Met, no
       bench in CI
   * - C6
     - a PMOS input pair loses its tail at vhi at ss, -40 C, 1.71 V
     - medium
     - input pair pfet_01v8_lvt at 320/1 (160/2 starved the tail there)
     - pfdcp at ss_cold: idle_err_mv 6.1, though the tail gives only 7.5 of its 18.6 µA there
       (schematic), so the input range's top of 1.25 V is not held at that crossing; vhi (1.09 V)
       is. Open for the range's top
   * - C7
     - a second copy on ntail would carry idle's steps into every tail leg
     - medium
     - avoided: the copy comes from cp_core's reference (C8), so nothing new hangs on ntail
     - read
   * - C8
     - the copy is simpler and tracks better from cp_core's own reference
     - medium
     - built so; vco_vi, vco and pll are unchanged
     - signoff/cp.toml (DRC, LVS, pex clean); cp_offset -2.62, -2.99 and -3.04 ps at tt, ss and ff.
       Met
   * - C9
     - the buffer's offset becomes static phase error, worst at the lowest Icp
     - medium
     - XM5 sized on the extracted buffer
     - systematic offset within 0.19 mV at vlo, Vmid and vhi at tt, ss and ff and within 1.6 mV at
       the crossings; sigma 1.0 mV (30 seeds, scratch deck); pfdcp.offset_ps -2.13, -2.09 and
       -3.14 ps at the nominal sample, sigma 3.16, 3.83 and 2.49 ps (row spe_mismatch); the static
       phase error's goal 13.25 ps (CI run of 5862210). Met
   * - C10
     - at en 0 -> 1 the buffer follows the leg filter
     - low
     - none
     - not run: en 0 -> 1 from vctrl = 0 with hold, idle against vctrl before pfd_en rises. Open
   * - C11
     - the drawn pump gains a pin, so its checks must run again
     - medium
     - layout/cp.py redraws cp_core's two units and cp_ugb
     - signoff/cp.toml, as C8. Met

   * - H1
     - a fixed current x taken from the control current g is an offset: the tail current and the
       pump's reference reach zero inside vmon's window, or the ring stalls
     - high
     - the bias-derived sink was tried (doc/attempts/temperature-hold.md, attempt 2) and dropped; the
       threshold replica of attempt 3 tracks g's own resistor and native
     - vco bench at 0.5 V in every band at tt, ss, ff on each attempt (attempt 2: no /32 period in
       bands 0-2 at ss); startup bench at ss_cold. Open with the ring
   * - H2
     - the pump's current range widens with x
     - medium
     - none built; attempt 3 keeps Icp·Kv and takes Icp down to 17 uA at vlo at ss
     - vco bench iref_vlo_ua on attempt 3 (1.71 uA at ss, so Icp 17 uA); pfdcp not run on it. Open
   * - H3
     - jitter at ff 125 C 1.71 V is at its limit, and x raises the control path's share
     - high
     - x filtered by 2 us in attempts 2 and 3; the control path still rose to 6.5 ps on attempt 3
     - model bench at ff_hot_low at 48bc782: 15.18 ps (row jitter_hot, missed; signoff/pending).
       The attempts' figures (16.3 ps on attempt 3, 14.06 and 13.31 ps with narrower loads) were
       printed with the control path at √gain of its value (doc/failures.md). Open
   * - H4
     - the hold bench's worst landing took half the largest step geometrically, where the search
       keeps the nearer of two linear counts and rounds by one count
     - medium
     - landing at 640 MHz (1 +- (s - 1)/(s + 1)) +- one count (benches/hold.py)
     - tests/test_hold.py (both sides, a garbled step). Met
   * - H5
     - the search runs only at the ends, but a die calibrated at 27 C meets about half the drift
       each way and the drift can bow
     - medium
     - none yet
     - not run. Open
   * - H6
     - a bias-derived x goes as 1/R squared and g as 1/R, so the resistor corner flips the worst case;
       the ff rows run only at 1.89 V
     - high
     - attempt 3's replica goes as 1/R like g; make hold20 runs ff and ss at 1.71 and 1.89 V
     - scratch decks at tt with R high and low: attempt 2 +5.9 and -9.4 %, attempt 3 +0.8 and
       -2.7 % at Vmid; doc/crossings.md, hold over temperature. Open with the ring
   * - H7
     - an unsigned margin passes a lock point outside the window, and a target beyond the curve has
       no lock point
     - medium
     - signed margin min(v - vlo, vhi - v); a target beyond the measured curve by more than one
       interval fails the bench
     - tests/test_hold.py. Met

   * - T7
     - the split of the closed loop into a settling run with the oscillator path as a stand-in and ten
       cycles on transistors is allowed only where the whole run passes 30 minutes a corner; on a
       host 1.4 times slower per core than this one the whole settling run took 1166 s at tt, 1255 s
       at ss and 1864 s at ff
     - high
     - the loop bench's settling run is on the whole transistor deck at tt and ss (--whole-at in
       signoff/pll.toml), from the model's preset with pfd_en = 0 until the deck's frequency is read,
       then closed with the reference 5 ns late until settled; ff keeps the two runs; the stand-in
       keeps the acquisitions, and its own settling run is make settle
     - rows spe_loop, locked, locked_freq, locked_tt, locked_tt_freq and model_agreement on the whole
       run at tt and ss (CI run of 405de15: lock_err 4.585 and 5.082 ps, spe 2.102 and 3.794 ps, model_error 1.563 and 2.393 %, settling runs of 959 and 1074 s); doc/loop_whole.md, doc/timing.md. Met
   * - U1
     - CI's cost depends on the host: the same commit took 2945 s and 310.7 CPU-minutes on an older
       8-core host, and under two CPUs there the hold bench passed its 30 minutes with five
       configurations side by side, so signoff/temperature.toml failed
     - high
     - make test schedules the configurations by cores (pll on all but three cores beside the others
       in turn on two, below six cores each in turn with every core), so that no more simulations run
       at once than there are cores; the costliest runs cut (doc/attempts/ci-cost.md, section 8)
     - .ci/run of 405de15 on 8 cores: 1388 s and 136.9 CPU-minutes; under taskset -c 0,1: 4609 s and 146.6 CPU-minutes, green in both (doc/timing.md). Open: the CPU-minutes on 8 cores and the two-CPU run's 75 minutes are missed (signoff/pending, ci-cost)
   * - U4
     - two corners of signoff/crossings.toml (ss_hot_lowrc, ff_cold_highrc) ran nothing; the phase
       margin at ff_cold_highrc, 48.7 degrees at vhi, is the thinnest of any corner run
     - medium
     - rows crossover_passives and phase_margin_passives there, locked in
       signoff/crossings.limits.toml; the model bench runs at both
     - CI run of 405de15: crossover 0.596 and 0.694 MHz, phase margin 51.95 and 48.72 degrees at the lowest. Met
   * - X5
     - CI's budget did not close on the two-core host: 2.5 to 2.9 times between hosts, and the whole
       loop adds about 50 CPU-minutes there
     - high
     - the budget from the landing rule: at most 120 CPU-minutes and 25 minutes on this 8-core host,
       and 75 minutes under two CPUs, so that the older host's two cores finish within CI's 120
       minutes; ff keeps the split, since its whole run passed 30 minutes there; cuts first
     - the two-CPU run of 405de15, 4609 s against 75 minutes (doc/timing.md). Open (signoff/pending, ci-cost)
   * - Y1
     - the ringnoise deck took the square root of ntail's gain, so the control path's jitter read
       √gain (0.33) of its value
     - medium
     - the gain as the ratio of the two noise densities; a divider test
     - tests/test_blocks.py; model bench at 48bc782. Met
