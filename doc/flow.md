# Stock OpenROAD flow of the control logic

The control logic pll_ctrl (rtl/pll_ctrl.sv with rtl/pll_ctrl_pkg.sv) is taken from SystemVerilog to
a routed and filled sky130hd block by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
$FLOW_HOME). One script, flow/run.sh, calls the flow's own Makefile with flow/config.mk on two
threads and keeps every work folder (logs, objects, reports, results) under the folder it is given,
build/flow by default. The bench flow (`signoff sim signoff/pll.toml flow`, or `make flow`) runs it
from scratch in its own run folder and reads its figures from the flow's logs and reports.

## Steps

| step | what runs | set in flow/ |
|---|---|---|
| synthesis | Yosys with the read_slang front end | SYNTH_HDL_FRONTEND |
| floorplan | core at 35 % utilization, 4 um inside the die | CORE_UTILIZATION, CORE_MARGIN |
| placement | density 0.55; every conb_1 padded by one site on each side before each legalisation | PLACE_DENSITY, padding.tcl |
| clock trees | one for clk_ref, one for clk_div | |
| timing repair | setup and hold at the slow and fast corners, margins 0.2 ns and 0.1 ns | CORNERS, SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN |
| global route | the stock step, with its own pin access | |
| detailed route | global routing's saved pin access (-no_pin_access), up to 64 iterations, antenna repair and check_antennas | |
| final | extraction with the platform's OpenRCX rules, timing at both corners | final_report.tcl |

| corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

Both corners are loaded in every step, so the repair holds setup and hold at each. The conb_1
padding avoids the kit's npc.2 fault that a tie cell can make beside some cells. That rule is not
judged by the flow's router, so no figure here shows it. sky130_fd_sc_hd__a222oi_1 is left out of
synthesis because the router could not land on its B1 and B2 pins with met1 spacing. doc/failures.md (section flow) has the runs behind these
settings.

## Constraints

flow/constraint.sdc holds two clocks and one mode.

| constraint | value | reason |
|---|---|---|
| clk_ref | 50 ns | the 20 MHz reference |
| clk_div | 20 ns | the divided clock reaches 45 MHz while searching; the specification's bound is 25 ns (40 MHz, the fastest band over 32) |
| clock uncertainty, transition | 0.25 ns, 0.15 ns | both clocks |
| derate | 0.95 early, 1.05 late | 5 % on cells and nets |
| reg_addr, reg_wdata, reg_we | 10 ns max, 1 ns min on clk_ref | the register port is written from the reference's domain |
| outputs | 10 ns max, 0 ns min on clk_ref, 20 fF | every output is registered on clk_ref except reg_rdata, which also follows reg_addr |
| input drive | sky130_fd_sc_hd__buf_2 | |
| clk_div to clk_ref | max delay 20 ns, hold cut | the Gray counts' bits reach the first synchroniser stage within one count step of each other |
| vlo, vhi | input delay 0 on clk_ref, max delay 5 ns, hold cut | they enter two-flop synchronisers at any time |
| rst_n | input delay 0 on clk_ref, max delay 5 ns, hold cut | asynchronous assertion; its release is retimed in the logic |

The max delays ignore clock latency and replace the clocks' own setup check on those paths, so the
two clocks stay asynchronous while each crossing keeps a bound. Only the Gray counters are clocked
by clk_div and nothing returns from clk_ref to clk_div, so the crossing is named by its two clocks,
not by registers (synthesis renames some of the counters' registers).

rst_n asserts every register at once. Its release reaches the clk_ref registers only through
reset_sync, two registers on clk_ref, whose output clears them, and those recovery and removal
paths are timed in full. The Gray counters take rst_n directly. Their release needs no synchroniser
because the first count after reset changes bit 0 alone, and the synchronisers that sample them are
still held by reset_sync at that time.

The port budgets count from the clock ports, not from the trees' mean arrival at the registers. The
clk_ref tree adds about 1 ns at the slow corner, which is small against the 10 ns budgets.

## Figures

| figure | read from |
|---|---|
| drc_violations | 5_2_route.log: the last `Number of violations` (DRT-0199), once detailed routing has completed |
| antenna_violations | 5_2_route.log: the last net count of check_antennas (ANT-0002) after that completion |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | 6_corners.rpt: worst slack of each corner after the final extraction, every path group (registers, ports, max delays, recovery and removal) |
| derate_pct | 6_final.sdc, the SDC that the final stage wrote: the least early or late set_timing_derate |
| ref_period_ns, div_period_ns | 6_corners.rpt: report_clock_properties in the final stage |

A missing file, a missing line or one that does not parse stops the bench with a message and a
non-zero exit. tests/test_flow.py holds the reader to excerpts of a run in tests/cases/flow.

## Results

The flow's figures, with the run that made them, are in doc/datasheet.md (control logic
implementation).
