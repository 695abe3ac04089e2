# Design review: findings and the tests or runs that show them closed

The plan's review found DR1-DR12 (their text: the project's design-review record, summarised in
each row). This table names, for each, the test or run in this repository that covers it now, or
says plainly that it is not built yet. A second review's cases are in doc/design_review.rst.

| # | finding (short) | test or run that shows it now | state |
|---|---|---|---|
| DR1 | divider slower than the oscillator's range; search can miscount | `make divider` (benches/divider.sp, `signoff sim ... divider --corner tt,ss,ff`, schematic): div_fmax_mhz 6000 at tt and ff (the sweep's top) and 4000 at ss (5000 fails), against the 1250 / 1700 / 900 MHz needed; benches/vco.sp reads every band through the /32 output and checks each /32 period is 32 ring periods; the loop bench's band search reads counts through the /32 output and fails on a count not above the band below (pick_band, tests/test_loop_rules.py) | divider deck built and met at three corners; logic cases divider_skips_above_search_ff and divider_skips_in_search pass (logic bench: the upward search stops before the skipping bands; a count not above the band below fails the search) |
| DR2 | Kv nonlinear; Icp·R tracks only partly | benches/vco.sp prints kv_low_mhz_per_v and kv_high_mhz_per_v (Vmid − 0.25 .. Vmid .. Vmid + 0.25); CI run (schematic): 240/215 tt, 133/123 ss, 376/326 ff MHz/V; the model bench (`signoff sim ... model`, schematic blocks) takes Icp(v) and f(band, v) as measured at the corner and prints crossover and phase margin at the lock point and at vmon's thresholds (0.306 and 0.639 VDD): 0.50-1.24 MHz, 50.6-57.0° over tt, ss and ff | rows crossover and phase_margin met at tt, ss and ff with thin margins (0.503 MHz at ss at the high threshold, 1.238 MHz at ff at the low one); the spread against the 0.75-1.35 budget is open (signoff/pending kv-spread) |
| DR3 | band coverage and overlap at ss | benches/vco.sp rows band_low, band_high, band_overlap at tt, ss, ff; CI run (schematic): band_low worst 488.2 MHz (ff), band_high worst 835.7 MHz (ss), overlap worst 30.8 % (ff) | built; rows met at every corner |
| DR4 | band rows could pass where the product can't reach | band figures read as 32 × the /32 output (a missing edge leaves the figure unprinted, which fails the row); benches/vco.sp measures the pump's window in its own deck and evaluates the bands at its ends clipped to 0.5–1.2 V (win_low_v, win_high_v); benches/pfdcp.sp prints window_low_v and window_high_v | built; rows band_low, band_high, band_overlap met at tt, ss, ff |
| DR5 | temperature drift after calibration | make target calibrating at −40 °C and running at 125 °C; vmon; logic cases recalibration_from_vhi, recalibration_from_vlo, warm_up_ss, cool_down_ss, warm_up_ff | logic cases pass (logic bench, plant with the vco bench's band tables and vmon's thresholds at 0.306 and 0.639 of VDD); the make target and vmon not built yet |
| DR6 | lock detector blind to small errors and slow slips | logic cases frequency_error_0.5_pct, _2.0_pct, _5.0_pct and single_slip; D counts both edges, so a slip moves it by 2 | pass (logic bench); the planted fault logic_slip_unseen fails single_slip |
| DR7 | handshake into a clock that can stop; dead bias | logic cases dead_oscillator, bias_start_retry, clk_div_stops_in_track, rst_n_mid_search; bias start-up on en 0→1 at 1.71 and 1.89 V | bias start-up on 1 ns and 100 µs supply ramps and on en cycling at 1.71 and 1.89 V, scratch runs at the ss and ff corners (doc/failures.md, pump section; not a committed bench, not run at tt process with those supplies); logic cases pass (logic bench) |
| DR8 | model agreement swamped by preset frequency error | the loop bench runs the deck open for 20 reference cycles to measure its own frequency (fdeck_mhz, run open) and moves the preset along the fitted f(vctrl) to 640 MHz before closing the loop; it prints model_error_pct against its settle run, the model started from the same preset with its f(vctrl) moved to the open run's frequency (tests/test_blocks.py checks the comparison on a run of known answer) | built; the loop bench has not been run whole since, so model_agreement is not measured yet |
| DR9 | whole transistor loop may exceed 30 minutes a corner | `make timing`: 0.5 µs of the whole transistor deck at tt took 237.5 s (doc/timing.md): a whole loop would take 50–60 minutes a corner, so the loop bench uses the specification's split (transistor runs open, search, preset and in lock; settling run with the oscillator path fitted at the corner), each figure naming its run; `make loop-whole` runs the whole loop on transistors | built |
| DR10 | VCO jitter budget; bias noise missing | model bench, jitter by source (estimate from device noise: impulse sensitivity from 32 kicks and .noise at 16 bias points of the cycle for the ring, vco_vi's control and leg paths as tail modulation, pump in its on state, filter R, retimer): rj_ps 9.17 (tt), 8.91 (ss), 9.85 (ff); ring 7.23 / 7.62 / 7.44 ps, control path 5.47 / 4.45 / 6.29 ps | built; row jitter met at tt and the ss stretch met; the control path is over its 4 ps budget at every corner, led by vco_vi's tail reference diode |
| DR11 | shaper bias port, divclk cell, duty on a partial load | shaper is self-biased (no bias port); leaf divclk drives div2 and retime; benches/shaper.sp runs the ring at 640 MHz and loads the shaper with outbuf + 0.5 pF and divclk + the divider | built; row duty met at tt, ss, ff over 30 samples |
| DR12 | ripple figure and reset-pulse window | benches/pfdcp.sp prints reset_ps: 236 / 304 / 176 ps at tt / ss / ff (`signoff sim ... pfdcp --samples 0`, schematic); the model bench measures the pump's current in lock (run lock: 235 / 304 / 175 ps of reset) and its ripple through the filter, 4.1 / 7.5 / 9.1 µV at 20 MHz, spur −93.0 / −92.6 / −82.0 dBc | built; ss is 4 ps over the ≈150–300 ps guide; whether both pump currents reach 90 % within the pulse is not judged by a run yet |
