# wharfclock: build, simulate and sign off

CONFIG  ?= signoff/pll.toml
CORNER  ?= tt
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIM      = signoff sim $(CONFIG)
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock test pytest signoff pending loop vco pfdcp shaper divider model edges cp phase-noise behavioural timing loop-whole settle acquire \
        logic logic-reset logic-synth flow logic-bands layout layout-plot extracted datasheet jitter-table tuning-plot drift hold20 corners20 wires3 \
        divider-range

# main job
lock: extracted
	$(SIM) loop --corner tt
	cp build/signoff/pll.sim.loop/spec/loop/tt/lock.png doc/plots/lock_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration through a pool of CORES, so that no more simulations run at once than there
# are cores (signoff's -j counts its benches, and each bench runs one ngspice at a time): from
# SPLIT_FROM cores up, pll on all but SIDE_CORES + 1 beside the other configurations one after another
# on SIDE_CORES, and the last core for the loop bench at BESIDE_AT, whose whole run is the longest
# and whose acquisitions then run beside it (LOOP_ACQUIRE_BESIDE); below SPLIT_FROM, each
# configuration in turn with every core. Each log is printed whole once all have ended. The release
# bars (RELEASE= for a plain run) hold on every configuration with no row in signoff/pending; one
# with a row there runs plain and can end no better than SIGNOFF OPEN.
CORES      ?= $(shell nproc)
SIDE_CORES  = 2
SPLIT_FROM  = 6
BESIDE_AT   = ss
RELEASE    ?= --release
signoff: pending extracted
	@mkdir -p build/logs; \
	run() { name=$$(basename $$1 .toml); bars="$(RELEASE)"; \
	  if grep -q "^$$name:" signoff/pending; then bars=""; echo "$$name: rows in signoff/pending, signed off without the release bars"; fi; \
	  echo "$$name: signoff run -j $$2 $$bars, started $$(date +%T)"; \
	  signoff run -j $$2 $$bars $$1 > build/logs/$$name.log 2>&1; }; \
	in_turn() { cores=$$1; shift; status=0; for config in "$$@"; do run $$config $$cores || status=1; done; return $$status; }; \
	status=0; \
	if [ $(CORES) -ge $(SPLIT_FROM) ]; then \
	  LOOP_ACQUIRE_BESIDE=$(BESIDE_AT) run signoff/pll.toml $$(( $(CORES) - $(SIDE_CORES) - 1 )) & main=$$!; \
	  in_turn $(SIDE_CORES) $(filter-out signoff/pll.toml,$(CONFIGS)) & side=$$!; \
	  wait $$main || status=1; wait $$side || status=1; \
	else \
	  in_turn $(CORES) signoff/pll.toml $(filter-out signoff/pll.toml,$(CONFIGS)) || status=1; \
	fi; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@sed 's/^/  /' signoff/pending

# one bench at one corner
loop vco pfdcp shaper divider model edges: extracted
	$(SIM) $@ --corner $(CORNER)

# lowest and highest input divided by 32
divider-range:
	$(SIM) divider_range --corner $(CORNER)

cp: extracted
	signoff sim signoff/cp.toml cp --corner $(CORNER)

# phase noise plot at tt, its title naming the run
phase-noise: extracted
	$(SIM) model --corner tt
	cp build/signoff/pll.sim.model/spec/model/tt/phase_noise.png doc/plots/phase_noise_tt.png

# tuning curves at three corners, side by side
TUNING_CORNERS = tt ss ff
tuning-plot: extracted
	@mkdir -p build/tuning; pids=""; \
	for corner in $(TUNING_CORNERS); do \
	  $(SIM) tuning --corner $$corner --out build/tuning/$$corner > build/tuning/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(TUNING_CORNERS); do cat build/tuning/$$corner.log; done; \
	exit $$status
	$(PYTHON) benches/tuning.py --plot doc/plots/tuning.png $(foreach corner,$(TUNING_CORNERS),build/tuning/$(corner)/spec/tuning/$(corner)/tuning_$(corner).txt)

# loop on stand-ins, standalone at tt
BEHAVIOURAL ?= pfd,cp,bias,lpf,vhold,vco,shaper,outbuf,divider
behavioural:
	$(PYTHON) benches/loop.py --standalone build/behavioural/$(subst $(comma),_,$(BEHAVIOURAL)) --behavioural $(BEHAVIOURAL)

comma := ,

# 0.5 us of the whole transistor deck at tt
timing:
	$(PYTHON) benches/loop.py --standalone build/timing --timing

# whole transistor loop from the 5 ns step, without the acquisitions
loop-whole: extracted
	$(SIM) loop_whole --corner $(CORNER)

# the run in lock and the settling run on the stand-in, with the acquisitions
settle: extracted
	$(SIM) loop_settle --corner $(CORNER)

# acquisition on the loop bench's settling deck from every start, with its plot
acquire: extracted
	$(SIM) acquire --corner $(CORNER)
	cp build/signoff/pll.sim.acquire/spec/acquire/$(CORNER)/acquire.png doc/plots/acquire_$(CORNER).png

# every band at vmon's thresholds and at Vmid at both ends of the temperature range (benches/drift.toml),
# and the drift table of doc/crossings.md from them; outside CI
DRIFT_CORNERS = tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
JOBS ?= 6
DRIFT_RUN ?= make drift at commit $(shell git rev-parse --short HEAD) (bench drift, schematic, pump and ring extracted)
drift: extracted
	@mkdir -p build/drift
	printf '%s\n' $(DRIFT_CORNERS) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim benches/drift.toml drift --corner {} --out build/drift/{} > build/drift/{}.log 2>&1 || { cat build/drift/{}.log; exit 1; }'
	$(PYTHON) tools/drift.py build/drift doc/crossings.md --run "$(DRIFT_RUN)"

# the hold bench at tt, ss, ff, sf and fs, at -40 and 125 C, 1.71 and 1.89 V (benches/hold20.toml);
# outside CI. A corner that misses hold_margin still gives its figures; a run that gave none fails
# in tools/hold.py.
HOLD_CORNERS = $(foreach process,tt ss ff sf fs,$(foreach end,cold hot,$(foreach vdd,1v71 1v89,$(process)_$(end)_$(vdd))))
HOLD_RUN ?= make hold20 at commit $(shell git rev-parse --short HEAD) (bench hold, schematic, pump and ring extracted)
hold20: extracted
	rm -rf build/hold20; mkdir -p build/hold20
	printf '%s\n' $(HOLD_CORNERS) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim benches/hold20.toml hold --corner {} --out build/hold20/{} > build/hold20/{}.log 2>&1 || echo "hold20: {} missed a row or failed, see build/hold20/{}.log"'
	$(PYTHON) tools/hold.py build/hold20 doc/crossings.md --corners "$(HOLD_CORNERS)" --jobs $(JOBS) --run "$(HOLD_RUN)"

# the model bench and the run in lock at the twenty corners of hold20 (benches/corners20.toml), and
# their table in doc/crossings.md; outside CI. A corner whose bench fails is listed with its reason in
# tools/corners.py, which fails on a log that gives neither its figures nor a failure.
CORNERS20 = $(HOLD_CORNERS)
CORNERS_RUN ?= make corners20 at commit $(shell git rev-parse --short HEAD) (bench inlock, schematic, pump and ring extracted)
corners20: extracted
	rm -rf build/corners20; mkdir -p build/corners20
	printf '%s\n' $(CORNERS20) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim benches/corners20.toml inlock --corner {} --out build/corners20/{} > build/corners20/{}.log 2>&1 || echo "corners20: {} failed, see build/corners20/{}.log"'
	$(PYTHON) tools/corners.py build/corners20 doc/crossings.md --corners "$(CORNERS20)" --jobs $(JOBS) --run "$(CORNERS_RUN)"

# the high-speed path's wire loads times 3 in a copy of the project (build/wires3), its benches at ss
# and ff on the nominal sample; outside CI
WIRE_CELLS = vco shaper divclk div2 div2s retime pfd
WIRE_BENCHES = vco shaper divider pfdcp
wires3: extracted
	rm -rf build/wires3; mkdir -p build/wires3/project/build build/wires3/runs
	rsync -a --exclude build --exclude .git ./ build/wires3/project/
	cp -r build/gds build/merged build/wires3/project/build/
	$(PYTHON) tools/wires.py 3 $(foreach cell,$(WIRE_CELLS),build/wires3/project/spice/$(cell).spice)
	for corner in ss ff; do for bench in $(WIRE_BENCHES); do echo "$$bench $$corner"; done; done | xargs -P $(JOBS) -L 1 sh -c \
	  'cd build/wires3/project && signoff sim signoff/pll.toml $$0 --corner $$1 --samples 0 --out ../runs/$$0-$$1 > ../runs/$$0-$$1.log 2>&1 || echo "wires3: $$0 at $$1 missed a row, its figures are still read"'

# control logic
logic:
	$(SIM) logic --corner tt

logic-reset:
	$(SIM) logic_reset --corner tt

# The logic's stock OpenROAD flow from scratch (bench flow); its work folders stay in the run's folder.
flow:
	$(SIM) flow

logic-synth:
	yosys -p "read_slang rtl/pll_ctrl_pkg.sv rtl/pll_ctrl.sv; synth -top pll_ctrl; check -assert; stat"

# the plant's tables from the vco, pfdcp and model benches, the three corners side by side, taken
# from each run's log because the printed summary leaves out all but the first figure; a row missed
# at a corner that does not judge it ends signoff sim non-zero, and bands.py fails on a missing figure
logic-bands: extracted
	@mkdir -p build/logic-bands; pids=""; \
	for corner in tt ss ff; do ( set -e; \
	  for bench in vco pfdcp model; do \
	    $(SIM) $$bench --corner $$corner --samples 0 --out build/logic-bands/$$bench-$$corner \
	      > build/logic-bands/$$bench-$$corner.log 2>&1 || echo "logic-bands: $$bench at $$corner missed a row, its figures are still read"; \
	  done; \
	  { echo "# generated by grep from the command.log of \`$(SIM) vco --corner $$corner\` (schematic, the pump and ring as extracted): its name = value lines"; \
	    grep -E '^[A-Za-z_][A-Za-z_0-9]* = ' build/logic-bands/vco-$$corner/spec/vco/$$corner/command.log; } \
	    > benches/logic/vco_$$corner.txt; \
	  { echo "# generated by grep from the run.log of \`$(SIM) pfdcp --corner $$corner --samples 0\` (schematic, the pump and ring as extracted): its name = value lines"; \
	    grep -E '^[A-Za-z_][A-Za-z_0-9]* = ' build/logic-bands/pfdcp-$$corner/spec/pfdcp/$$corner/run.log; } \
	    > benches/logic/pfdcp_$$corner.txt; \
	  { echo "# generated by grep from the command.log of \`$(SIM) model --corner $$corner\` (schematic, the pump and ring as extracted): the lock band's lines"; \
	    grep -E '^(band_vmid|v_vlo|v_vmid|v_vhi|f_vlo_mhz|f_vmid_mhz|f_vhi_mhz) = ' build/logic-bands/model-$$corner/spec/model/$$corner/command.log; } \
	    > benches/logic/model_$$corner.txt ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(PYTHON) benches/logic/bands.py benches/logic/plant.toml -o benches/logic/bands.svh

# the drawn leaves' GDS, with a Python that has the klayout module
layout:
	$(KLAYOUT_PYTHON) layout/cp.py build/gds
	$(KLAYOUT_PYTHON) layout/vco_stage.py build/gds
	$(KLAYOUT_PYTHON) layout/vco_vi.py build/gds

# the drawn leaves extracted, parallel fingers merged
PUMP_LEAVES = cp_drv cp_core cp_ugb
RING_LEAVES = vco_stage vco_vi
# cp.toml and vco.toml name the merged netlists as their extraction, so the extraction reads copies
# without them
extracted: layout
	@mkdir -p build
	sed '/^extracted = /d' signoff/cp.toml > build/cp_extract.toml
	sed '/^extracted = /d' signoff/vco.toml > build/vco_extract.toml
	signoff extract build/cp_extract.toml $(PUMP_LEAVES)
	signoff extract build/vco_extract.toml $(RING_LEAVES)
	for cell in $(PUMP_LEAVES) $(RING_LEAVES); do $(PYTHON) layout/fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# layout plot
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/cp.py --plot build/gds doc/plots/cp_layout.png
	$(KLAYOUT_PYTHON) layout/cp.py --plot build/gds doc/plots/vco_layout.png vco_stage vco_vi

# results tables of the datasheet and the README from the last `signoff run` of each configuration
RUN ?= the last signoff run in build/signoff
datasheet:
	$(PYTHON) tools/results.py signoff/pll.toml build/signoff/pll/spec/values.csv doc/datasheet.md --name "pll rows" --run "$(RUN)"
	$(PYTHON) tools/results.py signoff/cp.toml build/signoff/cp/spec/values.csv doc/datasheet.md --name "cp rows" --run "$(RUN)"
	$(PYTHON) tools/results.py signoff/crossings.toml build/signoff/crossings/spec/values.csv doc/datasheet.md --name "crossings rows" --run "$(RUN)"
	$(PYTHON) tools/results.py signoff/temperature.toml build/signoff/temperature/spec/values.csv doc/datasheet.md --name "temperature rows" --run "$(RUN)"
	$(PYTHON) tools/results.py signoff/vco.toml build/signoff/vco/spec/values.csv doc/datasheet.md --name "vco rows" --run "$(RUN)"
	$(PYTHON) tools/results.py signoff/pll.toml build/signoff/pll/spec/values.csv README.md --name "results" --summary --run "$(RUN)"

# jitter by source at every corner and crossing, with the figure of merit at tt: tt, ss and ff and the
# power from a whole run of signoff/pll.toml (build/signoff/pll), the four crossings from the model
# bench run here at each, since signoff/crossings.toml runs it only where a row reads it; outside CI
CROSSINGS = ss_cold ff_hot_low ss_hot_lowrc ff_cold_highrc
jitter-table: extracted
	rm -rf build/jitter; mkdir -p build/jitter/crossings/spec/model
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml model --corner $$corner --out build/jitter/$$corner > build/jitter/$$corner.log 2>&1 & \
	done; wait
	for corner in $(CROSSINGS); do cp -r build/jitter/$$corner/spec/model/$$corner build/jitter/crossings/spec/model/ || exit 1; done
	$(PYTHON) tools/jitter.py build/signoff/pll build/jitter/crossings doc/datasheet.md --run "$(RUN)"
