# wharfclock

wharfclock is a 640 MHz integer-N charge-pump PLL in SKY130 (sky130A, 1.8 V devices). It multiplies
a 20 MHz crystal reference by 32 and clocks the digital back end and the LVDS serializer of an
uncooled microbolometer readout chip, from 1.8 V ± 5 % over −40 to 125 °C. The loop is built
around a current-steering charge pump whose four switches are steered by cross-coupled
single-to-differential drivers, with a unity-gain buffer holding the idle branch at the filter
voltage; a TSPC phase-frequency detector, a second-order filter, a four-stage differential ring with
eight bands, a shaper and output buffer for 0.5 pF, and a TSPC divide-by-32 with a retiming flop
complete it. Every block is a hand-written SPICE subcircuit in spice/.

```
ref_in ─► pfd ─up/dn─► cp (2 × cp_drv, cp_core, cp_ugb) ─► vctrl ─┬─► vco (vco_vi, 4 × vco_stage) ═► shaper ─► outbuf ─► clk_out (0.5 pF)
 div ───►  ▲ pfd_en                    ▲ iref, iugb           lpf │      ▲ vmid  ▲ b0..b2              │
           │                          bias                    vhold (Vmid, hold)                    └─► divider (divclk, 5 × div2, retime) ─► div
```

Blocks, ports and the rules still to build: doc/blocks.md. Requirements: the specification, whose
limits are locked in signoff/pll.limits.toml.

## Results

Every figure below is from the schematic (ngspice with the kit's models, first-cut blocks; no block
is drawn yet), from the CI run of `bash .ci/run` in a fresh clone on 2026-12-20 (`signoff run
signoff/pll.toml`, verdict SIGNOFF OPEN, 3045 s). The loop bench's figures each name the run of
benches/loop.py that made them (its docstring): search, preset, open and inlock on the whole
transistor deck; settle with the pump side (pfd, cp, bias, lpf, vhold) on transistors and the
oscillator path a stand-in fitted to the transistor runs at the same corner, because a whole
transistor loop takes 50 to 60 minutes a corner (doc/timing.md). The model rows come from later
runs of the model bench, listed below the table.

| row | figure | limit | tt | ss | ff | bench, run |
|---|---|---|---|---|---|---|
| band_low | lowest band at the window's low end | ≤ 600 MHz | 395.9 | 341.8 | 488.2 | vco |
| band_high | highest band at the window's high end | ≥ 680 MHz | 1032.0 | 835.7 | 1320.4 | vco |
| band_overlap | least adjacent overlap | ≥ 25 % | 32.9 | 30.8 | 30.8 | vco |
| (Kv) | Kv below / above Vmid in the lock band, MHz/V | ±15 % over Vmid ± 0.3 V (DR2) | 240 / 215 | 133 / 123 | 376 / 326 | vco |
| (window) | pump window (currents within 5 %), V; band rows use its ends clipped to 0.5-1.2 | contains 0.5-1.2 V | 0.20-1.50 | 0.23-1.35 | 0.20-1.61 | vco, pfdcp |
| spe_mismatch | σ of the PFD-pump offset, 30 samples | ≤ 10 ps | 4.71 | 3.41 | 5.20 | pfdcp |
| duty | duty at 0.5 pF, mean − 3σ .. mean + 3σ of 30 samples | 45-55 % | 47.1-52.5 | 45.9-51.8 | 48.1-53.3 | shaper |
| locked_tt, locked | largest phase error, last 20 of 160 cycles after the 5 ns step | ≤ 100 ps | 8.0 | 11.0 | 5.0 | loop, run settle |
| spe_loop | static phase error at the PFD inputs (mean of the same 20) | ±30 ps | 8.0 | 11.0 | 5.0 | loop, run settle |
| (goal) | static phase error \|spe_loop\| + 3 σ | ≤ 30 ps (stretch 15) | | | 26.6 (worst corners) | goals |
| locked_tt_freq, locked_freq | output frequency, 20 cycles started in lock | 639.8-640.2 MHz | 639.969 | 639.986 | 639.953 | loop, run inlock |
| (open run) | the deck's own frequency from its preset, pfd_en = 0 (DR8) | | 639.919 | 639.954 | 639.851 MHz | loop, run open |
| power | whole IP from its supply with its 0.5 pF load, in lock | ≤ 36 mW (tt) | 5.68 | 5.83 | 5.81 mW | loop, run inlock |
| crossover | open-loop crossover at the lock point / vmon's low / high threshold | 0.5-1.25 MHz | 0.764 / 0.887 / 0.697 | 0.546 / 0.590 / 0.503 | 1.047 / 1.238 / 0.893 | model |
| phase_margin | phase margin with the sampling delay, same three points | ≥ 45° | 55.0 / 53.9 / 55.4 | 56.9 / 56.6 / 57.0 | 52.5 / 50.6 / 53.4 | model |
| lock_time | end of search to within 100 ps, worst landing and initial phase | ≤ 15 µs | 3.75 | 4.70 | 2.80 | model |
| ref_spur | reference spur from the pump's current in lock | ≤ −35 dBc | −93.0 | −92.6 | −82.0 | model |
| jitter, jitter_slow | random jitter 10 kHz-10 MHz, estimate from device noise | ≤ 15 ps (tt; ss stretch) | 9.17 | 8.91 | 9.85 | model |
| (by source) | oscillator ring / control path / pump / filter R / divider, ps | | 7.23 / 5.47 / 0.98 / 0.92 / 0.15 | 7.62 / 4.45 / 0.94 / 0.78 / 0.15 | 7.44 / 6.29 / 0.98 / 1.05 / 0.17 | model |
| (landing) | worst landing, half a band step off, against vmon's trip points (V) | inside 0.306-0.639 VDD | 0.599-1.060 in 0.551-1.150 | 0.589-1.004 in 0.523-1.093 | 0.679-1.137 in 0.578-1.208 | model |
| model_agreement | | ≤ 20 % | not run yet | | | loop |
| logic_failures, logic_cases | failed checks and cases of the logic's testbench (one run, no process corner; tt, ss and ff band tables inside) | 0; ≥ 5 | 0; 25 | | | logic, own run (below) |
| logic_reset, logic_reset_checked | output bits unknown after reset; bits checked | 0; ≥ 8 | 0; 17 | | | logic_reset, own run (below) |
| flow rows | | | not built yet | | | flow |

The model rows are from `signoff sim signoff/pll.toml model --corner tt` (and ss, ff): the model
bench (benches/loop.py --model) on the schematic blocks, which measures at the corner the pump's
currents over the window, the reset pulse and the pump's current in lock, the filter's R, C1 and
C2, the lock band's f(vctrl) through the /32 output with the band picked by the logic's rule, the
ring's impulse sensitivity from 32 charge kicks, and .noise at the cycle's bias points. Its
parameters (measured in the same runs):

| parameter | tt | ss | ff |
|---|---|---|---|
| band picked at Vmid | 1 | 3 | 0 |
| vctrl at 640 MHz, V | 0.927 | 0.830 | 0.884 |
| Kv at the lock point, MHz/V | 218.0 | 126.0 | 349.3 |
| Icp at the lock point, µA | 97.9 | 100.8 | 100.3 |
| R, C1, C2 (kΩ, pF, pF) | 7.62, 103.7, 6.90 | 9.12, 116.3, 7.74 | 6.37, 91.7, 6.11 |
| reset pulse, ps | 235 | 304 | 175 |
| band step below / above at Vmid, MHz | 120.4 / 90.7 | 57.5 / 48.1 | none / 158.4 |

doc/plots/phase_noise_tt.png (`make phase-noise`, model bench at tt) shows the output phase noise
by source, an estimate from device noise. The largest single contributors at every corner are
vco_vi's tail reference diode and the ring's tail devices.

doc/plots/lock_tt.png (from that CI run, loop bench at tt, run settle) shows vctrl and the phase
error at the PFD inputs from the 5 ns step. What is not met or not built stands in signoff/pending.

### Control logic

The logic rows come from `signoff sim signoff/pll.toml logic --corner tt` and `... logic_reset
--corner tt` on this branch, not from the CI run above. The testbench runs rtl/pll_ctrl.sv in Icarus
against a plant built from the model's equations (phase domain, doc/blocks.md), whose band tables
are the first-cut ring's from the vco bench (schematic, tt, ss and ff) and whose filter and pump are
the present ones (Icp 100 µA, R 7.63 kΩ, C1 103.7 pF, C2 6.9 pF). No case uses transistors.

| case | table | result |
|---|---|---|
| registers | tt | reset values, read and write, STATUS read-only, enable off and on |
| lock_after_reset_tt, _ss, _ff (no register write) | tt, ss, ff | locked in band 1, 3, 0 at vctrl 0.925, 0.823, 0.885 V, 6.8, 7.0, 6.4 µs after the search; locked held 200 µs, phase error at most 1 ps (the time step) |
| calibration_cannot_succeed_tt, _ss (ring at half speed) | tt, ss | two searches with one en cycle, cal_fail 849 µs after reset in band 7; no search, en cycle or band change in the next 1 ms; a register write searched again |
| dead_oscillator | tt | two searches, cal_fail 849 µs after reset |
| bias_start_retry (no ring on the first en) | tt | locked in band 1 after the retry through OFF |
| clk_div_stops_in_track | tt | locked fell 5 cycles after the stop; cal_fail after the next two searches |
| recalibration_from_vhi, _vlo (ring −8 %, +18 % in 100 µs) | tt | lost at vctrl 1.148, 0.550 V with vhi, vlo; locked again in band 2, 0 |
| warm_up_ss, cool_down_ss (ring −8 %, +8 % in 600 µs) | ss | lost at vctrl 1.092, 0.523 V with vhi, vlo; locked again in band 4, 2 |
| warm_up_ff (ring −8 % in 600 µs) | ff | vctrl walked from 0.885 to 1.050 V, inside the window; no loss of lock |
| rail_before_first_lock (ring −20 % at TRACK) | tt | vhi high from the start; TRACK left after 22.40 µs (acquisition 22.4 µs); locked in band 3 |
| deep_first_dn (first edge div, 45 ns of DN; ring ×1.51 so that band 0 lands at 0.591 V, 30 mV inside vlo's release) | tt | vlo high 6 cycles in the acquisition; locked 6.4 µs into TRACK, no recalibration |
| frequency_error_0.5, 2.0, 5.0_pct (loop open) | tt | locked fell 5.20, 1.45, 0.70 µs after the error; vlo and vhi quiet |
| single_slip (loop open at 640 MHz, one cycle of div gained in 1 µs) | tt | locked held 100 µs open, fell 0.75 µs after the slip began |
| divider_skips_above_search_ff (÷64 above 1.1 GHz) | ff | band 0 and lock; the search never reached the skipping bands |
| divider_skips_in_search (÷64 above 650 MHz) | tt | band 2's count below band 1's: two searches, cal_fail, band 1 |
| rst_n_mid_search | tt | outputs at reset values 1 ns after rst_n fell; locked in band 1 after the release |
| force_band | tt | band 1 and lock with no search; band 7 forced: no search in 1 ms, 16 entries into TRACK |
| auto_recal_off | tt | lost at vhi, stayed in band 1 with no search, locked again when the drift was taken back |

The reset test found no output bit unknown of 17 checked. The planted fault
(tests/faults/logic_slip_unseen.patch), applied to a copy and run there, gave failures = 1
(single_slip). Synthesis (`make logic-synth`, yosys with read_slang) gives 170 flip-flops and no
latch.

## Sign-off

The project needs the sign-off command `signoff` (installed on the project's machines; `signoff
help`). It judges every locked row from the project's benches (signoff/pll.toml); the project writes
no check of its own for what it judges. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off: SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints on every run.

## Set-up and use

On a fresh machine two commands do all set-up:

    make lock     # the main job: the loop run at the typical corner, writes doc/plots/lock_tt.png
    make test     # the tests (pytest), then `signoff run` whole on each configuration in signoff/

`bash .ci/run` installs the Python packages (requirements.txt) and runs `make test`. One target a
bench runs it at one corner while designing: `make vco`, `make pfdcp`, `make shaper`, `make
divider`, `make model`, `make loop` (CORNER=ss or ff for the others); `make phase-noise` redraws
doc/plots/phase_noise_tt.png from a model run at tt; `make behavioural BEHAVIOURAL=pfd,cp,...`
closes the loop with stand-ins from benches/behavioural/; `make timing` times 0.5 µs of the whole
deck (doc/timing.md). `make logic` and `make logic-reset` run the logic's testbench and reset
test, `make logic-synth` synthesises rtl/pll_ctrl.sv, and `make logic-bands` reruns the vco bench
at tt, ss and ff and regenerates the testbench plant's band tables (benches/logic/bands.svh).

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file; parents cp, vco, divider, pll wire the leaves |
| benches/ | ngspice decks (vco, pfdcp, shaper, divider) and the model and loop benches (loop.py) |
| benches/behavioural/ | stand-ins for the first closed loop; never in a signed-off bench |
| benches/logic/ | the logic's testbench, plant, reset test and band-table generator |
| rtl/ | the control logic (pll_ctrl.sv) |
| model/ | the phase-domain model (phase.py), its block measurements (blocks.py, with the cells' instance lines in cells.py), the figures (figures.py), ngspice runs (spice.py) and waveform measurements (measure.py) |
| tests/ | pytest; tests/cases/ holds inputs the project wrote |
| signoff/ | the configuration, the locked limits, the pending list |
| doc/ | blocks, the review table (design_review.rst), failures, timing, plots |
