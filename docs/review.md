# Design review: findings and the tests or runs that show them closed

The plan's review found DR1-DR12 (their text: the project's design-review record, summarised in
each row). This table names, for each, the test or run in this repository that covers it now, or
says plainly that it is not built yet. A second review's cases are in doc/design_review.rst.

| # | finding (short) | test or run that shows it now | state |
|---|---|---|---|
| DR1 | divider slower than the oscillator's range; search can miscount | `make divider` (benches/divider.sp) prints div_fmax_mhz at tt (CORNER=ss/ff for the others); benches/vco.sp reads every band through the /32 output; the loop bench's band search reads counts through the /32 output and rejects a count not above the band below | divider deck at tt built; logic case (divider dropping edges) not built yet |
| DR2 | Kv nonlinear; Icp·R tracks only partly | benches/vco.sp prints kv_low_mhz_per_v and kv_high_mhz_per_v (Vmid − 0.25 .. Vmid .. Vmid + 0.25); vco_vi is a degenerated V-to-I on res_high_po | vco bench built; model rows at the landing-range ends not built yet (model) |
| DR3 | band coverage and overlap at ss | benches/vco.sp rows band_low, band_high, band_overlap at tt, ss, ff | built; rows pending where unmet (signoff/pending) |
| DR4 | band rows could pass where the product can't reach | band figures read as 32 × the /32 output (a missing edge leaves the figure unprinted, which fails the row); benches/vco.sp measures the pump's window in its own deck and evaluates the bands at its ends clipped to 0.5–1.2 V (win_low_v, win_high_v); benches/pfdcp.sp prints window_low_v and window_high_v | built; rows band_low, band_high, band_overlap met at tt, ss, ff |
| DR5 | temperature drift after calibration | make target calibrating at −40 °C and running at 125 °C; vmon; logic case vlo/vhi | not built yet (vmon, logic) |
| DR6 | lock detector blind to small errors and slow slips | logic cases of 0.5, 2, 5 % and a slip | not built yet (logic) |
| DR7 | handshake into a clock that can stop; dead bias | logic cases; bias start-up on en 0→1 at 1.71 and 1.89 V | bias start-up runs by hand at ss and ff supplies (docs/failures.md); logic not built yet |
| DR8 | model agreement swamped by preset frequency error | the loop bench runs the deck open for 20 reference cycles to measure its own frequency (fdeck_mhz, run open) and moves the preset along the fitted f(vctrl) to 640 MHz before closing the loop | open run built; model comparison not built yet (model) |
| DR9 | whole transistor loop may exceed 30 minutes a corner | `make timing`: 0.5 µs of the whole transistor deck at tt took 237.5 s (docs/timing.md): a whole loop would take 50–60 minutes a corner, so the loop bench uses the specification's split (transistor runs open, search, preset and in lock; settling run with the oscillator path fitted at the corner), each figure naming its run; `make loop-whole` runs the whole loop on transistors | built |
| DR10 | VCO jitter budget; bias noise missing | model jitter by source at tt and ss | not built yet (model) |
| DR11 | shaper bias port, divclk cell, duty on a partial load | shaper is self-biased (no bias port); leaf divclk drives div2 and retime; benches/shaper.sp runs the ring at 640 MHz and loads the shaper with outbuf + 0.5 pF and divclk + the divider | built; row duty met at tt, ss, ff over 30 samples |
| DR12 | ripple figure and reset-pulse window | benches/pfdcp.sp prints reset_ps | built |
