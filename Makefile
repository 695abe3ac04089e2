# wharfclock: build, simulate and sign off.
#   make lock   the main job: the loop run at the typical corner, writing doc/plots/lock_tt.png
#   make test   the tests, then signoff run whole on each configuration in signoff/
# One target a bench runs it at the typical corner (CORNER=ss or ff for the others).

CONFIG  ?= signoff/pll.toml
CORNER  ?= tt
PYTHON  ?= python3
SIM      = signoff sim $(CONFIG)
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lock test pytest signoff pending loop vco pfdcp shaper divider model phase-noise behavioural timing loop-whole \
        logic logic-reset logic-synth logic-bands

lock:
	$(SIM) loop --corner tt
	cp build/signoff/pll.sim.loop/spec/loop/tt/lock.png doc/plots/lock_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@sed 's/^/  /' signoff/pending

loop vco pfdcp shaper divider model:
	$(SIM) $@ --corner $(CORNER)

# Output phase noise by source at tt from a model bench run; the plot's title names the run.
phase-noise:
	$(SIM) model --corner tt
	cp build/signoff/pll.sim.model/spec/model/tt/phase_noise.png doc/plots/phase_noise_tt.png

# The first closed loop on stand-ins, then with each transistor block swapped in (standalone, tt).
BEHAVIOURAL ?= pfd,cp,bias,lpf,vhold,vco,shaper,outbuf,divider
behavioural:
	$(PYTHON) benches/loop.py --standalone build/behavioural/$(subst $(comma),_,$(BEHAVIOURAL)) --behavioural $(BEHAVIOURAL)

comma := ,

# DR9: time 0.5 us of the whole transistor deck at tt.
timing:
	$(PYTHON) benches/loop.py --standalone build/timing --timing

# DR9: the whole loop on transistors from the 5 ns step (about an hour a corner); results go to doc/timing.md.
loop-whole:
	LOOP_WHOLE=1 $(SIM) loop --corner $(CORNER)

# The control logic: its testbench and reset test (Icarus), a synthesis check, and the testbench
# plant's band tables regenerated from the vco bench at the three corners (about 7 minutes each).
logic:
	$(SIM) logic --corner tt

logic-reset:
	$(SIM) logic_reset --corner tt

logic-synth:
	yosys -p "read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl; check -assert; stat"

logic-bands:
	for corner in tt ss ff; do $(SIM) vco --corner $$corner > benches/logic/vco_$$corner.txt || exit 1; done
	$(PYTHON) benches/logic/bands.py benches/logic/plant.toml -o benches/logic/bands.svh
