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

Blocks, ports and the rules still to build: docs/blocks.md. Requirements: the specification, whose
limits are locked in signoff/pll.limits.toml.

## Results

Every figure below is from the schematic (ngspice with the kit's models, first-cut blocks), from
`signoff sim signoff/pll.toml BENCH --corner ...` runs of the benches named; the loop bench's figures
each name the run of benches/loop.py that made them (its docstring: search, preset, open, inlock on
the whole transistor deck; settle with the pump side on transistors and the oscillator path fitted
at the corner, since a whole transistor loop takes 50-60 minutes a corner, docs/timing.md). The
model rows are not built yet. The last CI run's figures replace these where it gives them (see the
section's last line).

| row | figure | limit | tt | ss | ff | bench, run |
|---|---|---|---|---|---|---|
| band_low | lowest band at the window's low end | ≤ 600 MHz | 395.9 | 341.8 | 488.2 | vco |
| band_high | highest band at the window's high end | ≥ 680 MHz | 1032.0 | 835.7 | 1320.4 | vco |
| band_overlap | least adjacent overlap | ≥ 25 % | 32.9 | 30.8 | 30.8 | vco |
| (Kv) | Kv below / above Vmid in the lock band | ±15 % over Vmid ± 0.3 V (DR2) | 240 / 215 | 133 / 123 | 376 / 326 MHz/V | vco |
| (window) | pump window where the currents differ ≤ 5 % | contains 0.5-1.2 V | 0.20-1.50 | 0.23-1.35 | 0.20-1.61 V | pfdcp |
| spe_mismatch | σ of the PFD-pump offset, 30 samples | ≤ 10 ps | 4.71 | 3.41 | 5.20 | pfdcp |
| duty | duty at 0.5 pF, mean ± 3σ of 30 samples | 45-55 % | 47.1-52.5 | 45.9-51.8 | 48.3-53.1 (by hand) | shaper |
| locked_tt, locked | largest phase error, last 20 cycles | ≤ 100 ps | 18.6 | 11.0 | 6.4 | loop, run settle |
| locked_tt_freq, locked_freq | output frequency over 20 cycles in lock | 639.8-640.2 MHz | 639.969 | 639.986 | 639.953 | loop, run inlock |
| spe_loop | static phase error at the PFD inputs | ±30 ps | 12.7 | 11.0 | 5.6 | loop, run settle |
| power | whole IP with its 0.5 pF load, in lock | ≤ 36 mW | 5.68 | 5.83 | 5.81 mW | loop, run inlock |
| crossover, phase_margin, lock_time, ref_spur, jitter, model_agreement | | | not built yet | | | model |

The ss settling figures come from a settling run of 160 reference cycles (tt and ff: 80, the
bench's first length; at ss 80 cycles left the tail 22 ps from settled, so the bench now runs 160).
The duty at ff is from 30 samples run by hand with the same deck and seeds 1-30.

## Sign-off

The project needs the sign-off command `signoff` (installed on the project's machines; `signoff
help`). It judges every locked row from the project's benches (signoff/pll.toml); the project writes
no check of its own for what it judges. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off: SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints on every run.

## Set-up and use

On a fresh machine two commands do all set-up:

    make lock     # the main job: the loop run at the typical corner, writes docs/plots/lock_tt.png
    make test     # the tests (pytest), then `signoff run` whole on each configuration in signoff/

`bash .ci/run` installs the Python packages (requirements.txt) and runs `make test`. One target a
bench runs it at one corner while designing: `make vco`, `make pfdcp`, `make shaper`, `make
divider`, `make loop` (CORNER=ss or ff for the others); `make behavioural BEHAVIOURAL=pfd,cp,...`
closes the loop with stand-ins from benches/behavioural/; `make timing` times 0.5 µs of the whole
deck (docs/timing.md).

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file; parents cp, vco, divider, pll wire the leaves |
| benches/ | ngspice decks (vco, pfdcp, shaper, divider) and the loop bench (loop.py) |
| benches/behavioural/ | stand-ins for the first closed loop; never in a signed-off bench |
| model/ | waveform measurements (measure.py) |
| tests/ | pytest; tests/cases/ holds inputs the project wrote |
| signoff/ | the configuration, the locked limits, the pending list |
| docs/ | blocks, review table, failures, timing, plots; doc/design_review.rst: second review |
