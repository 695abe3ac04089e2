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
transistor loop takes 50 to 60 minutes a corner (doc/timing.md). Random jitter and the other model
rows are not built yet.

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
| crossover, phase_margin, lock_time, ref_spur, jitter, model_agreement | | | not built yet | | | model |
| logic, logic_reset, flow rows | | | not built yet | | | logic, flow |

doc/plots/lock_tt.png (from that CI run, loop bench at tt, run settle) shows vctrl and the phase
error at the PFD inputs from the 5 ns step. What is not met or not built stands in signoff/pending.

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
divider`, `make loop` (CORNER=ss or ff for the others); `make behavioural BEHAVIOURAL=pfd,cp,...`
closes the loop with stand-ins from benches/behavioural/; `make timing` times 0.5 µs of the whole
deck (doc/timing.md).

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file; parents cp, vco, divider, pll wire the leaves |
| benches/ | ngspice decks (vco, pfdcp, shaper, divider) and the loop bench (loop.py) |
| benches/behavioural/ | stand-ins for the first closed loop; never in a signed-off bench |
| model/ | waveform measurements (measure.py) |
| tests/ | pytest; tests/cases/ holds inputs the project wrote |
| signoff/ | the configuration, the locked limits, the pending list |
| doc/ | blocks, the review table (design_review.rst), failures, timing, plots |
