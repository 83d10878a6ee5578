# Kowlane: benches, tests and sign-off
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: layout venv test loop loop64 balance blocks startup phases temperature switching detector disabled restart vmid stepwise signoff plots plot-noise crossings rail

# the project's Python, made from requirements.txt on first use
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q

# the loop bench at one corner: preset, settling run, locked run, model agreement
loop: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/loop.py

# the whole chip on transistors alone for up to 64 cycles, about 20 minutes
loop64: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/loop.py --long

# the offset where the loop stores no charge, real divider and fitted oscillator, about three minutes
balance: venv build/ring-merged/ring.spice
	KOWLANE_CORNER=$(CORNER) KOWLANE_RING=$(CURDIR)/build/ring-merged/ring.spice $(PYTHON) benches/balance.py

# the ring drawn by its Magic script; the GDS is built, never committed
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/ring.mag build/ring-merged/ring.spice
build/layout/ring.mag: layout/ring.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ring.tcl < /dev/null > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@ || { tail -n 30 build/layout/magic.log; exit 1; }

# the ring extracted flat with its fingers merged, which signoff/kowlane.toml simulates
build/ring-merged/ring.spice: build/layout/ring.mag layout/ring_merge.tcl
	rm -rf build/ring-merged && mkdir -p build/ring-merged
	cd build/ring-merged && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ring_merge.tcl < /dev/null > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@ || { tail -n 30 build/ring-merged/magic.log; exit 1; }

# the ring's floorplan for the README, from the GDS that signoff extracts
.PHONY: ring-plot
ring-plot: venv build/layout/ring.mag
	signoff extract signoff/ring.toml ring
	$(PYTHON) tools/ring_layout.py build/extracted/ring.gds -o doc/ring_layout.png

blocks: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/blocks.py

# the whole chip enabled from rest in cal, about 8 minutes
startup: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/startup.py

phases: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/phases.py

# where the phase spacing's variance sits, by block over the seeds and by device, on the extracted ring;
# about 90 minutes of CPU at 4 ngspice processes, table in build/contributions/table.md
SEEDS ?= 1 2 3 4 5 6 7 8
.PHONY: contributions
contributions: venv build/ring-merged/ring.spice
	KOWLANE_RING=$(CURDIR)/build/ring-merged/ring.spice $(PYTHON) tools/contributions.py --corner $(CORNER) --seeds $(SEEDS)

temperature: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/temperature.py

switching: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/switching.py

detector: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/detector.py

disabled: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/disabled.py

# the ring's rail regulator on its bench load, about half a minute
rail: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/rail.py

# a whole-chip run paused and restarted against the same run carried on, about a minute
restart: venv build/ring-merged/ring.spice
	KOWLANE_CORNER=$(CORNER) KOWLANE_RING=$(CURDIR)/build/ring-merged/ring.spice $(PYTHON) benches/restart.py

# vdd - vmid of the bias block alone, about a second
vmid: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/vmid.py

# behavioural loop, then REAL transistor blocks swapped in (0 to 7)
REAL ?= 0
stepwise: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/stepwise.py --real $(REAL)

signoff: venv
	signoff run signoff/kowlane.toml

# datasheet plots, drawn from the saved output of the benches above
plots: venv
	mkdir -p build/logs
	for corner in tt ss_hot ff_cold; do \
	  KOWLANE_CORNER=$$corner $(PYTHON) benches/blocks.py > build/logs/blocks_$$corner.log || exit 1; \
	done
	KOWLANE_CORNER=tt $(PYTHON) benches/loop.py > build/logs/loop_tt.log
	$(PYTHON) tools/plots.py --blocks tt=build/logs/blocks_tt.log ss_hot=build/logs/blocks_ss_hot.log \
	  ff_cold=build/logs/blocks_ff_cold.log --loop tt=build/logs/loop_tt.log --noise tests/cases/model_tt.json

# the same plots from the logs of the last `signoff run signoff/kowlane.toml` (extracted ring)
SIGNOFF_SPEC = build/signoff/kowlane/spec
.PHONY: plots-signoff
plots-signoff: venv
	$(PYTHON) tools/plots.py --blocks tt=$(SIGNOFF_SPEC)/blocks/tt/command.log \
	  ss_hot=$(SIGNOFF_SPEC)/blocks/ss_hot/command.log ff_cold=$(SIGNOFF_SPEC)/blocks/ff_cold/command.log \
	  --loop tt=$(SIGNOFF_SPEC)/loop/tt/command.log --noise $(SIGNOFF_SPEC)/blocks/tt/loop_params.json

# phase noise by source, from the parameters that make model-cases wrote at tt
plot-noise: venv
	$(PYTHON) tools/plots.py --noise tests/cases/model_tt.json

# each block's bench once at the crossings of the ranges, on the extracted ring, outside CI
CROSSINGS = ss_cold ff_hot_low ss_rc_fast ff_rc_slow
CROSSING_BENCHES = blocks startup temperature switching
crossings: venv build/ring-merged/ring.spice
	mkdir -p build/crossings
	failed=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=build/crossings/$${bench}_$$corner.log; \
	    KOWLANE_CORNER=$$corner KOWLANE_RING=$(CURDIR)/build/ring-merged/ring.spice KOWLANE_DIR=build/crossings/$$corner \
	      $(PYTHON) benches/$$bench.py > $$log 2>&1 \
	      || { echo "$$bench at $$corner failed, see $$log"; failed=1; }; \
	  done; \
	done; \
	exit $$failed

# bring-up code as a shared library, loaded by the logic bench through ctypes
BRINGUP_CFLAGS = -O2 -fPIC -shared -Wall -Wextra
build/sw/libbringup.so: sw/bringup.c sw/bringup.h sw/kowlane_regs.h
	mkdir -p build/sw
	gcc $(BRINGUP_CFLAGS) -Isw -o $@ sw/bringup.c

.PHONY: bringup logic
bringup: build/sw/libbringup.so

logic: bringup
	$(PYTHON) benches/logic.py

# LoopParams of three corners for the logic bench, from the blocks bench on the extracted
# ring as signoff runs it, each stamped with the tree it came from. A case is taken from
# any run that wrote its loop_params.json, because the model rows printed after it can
# fail on their own.
MODEL_CASES = tt ss_hot ff_cold
MODEL_RUNS = build/signoff/kowlane.sim.blocks/spec/blocks
.PHONY: model-cases
model-cases: venv build/ring-merged/ring.spice
	mkdir -p build/model-cases
	for corner in $(MODEL_CASES); do \
	  command="signoff sim signoff/kowlane.toml blocks --corner $$corner"; \
	  log=build/model-cases/blocks_$$corner.log; rm -rf $(MODEL_RUNS)/$$corner; \
	  $$command > $$log 2>&1; \
	  echo "blocks at $$corner exited $$? (log in $$log)"; \
	  $(PYTHON) -m cosim.model_cases $$corner $(MODEL_RUNS)/$$corner --command "$$command" || exit 1; \
	done

# control logic: register header and table generated from rdl/kowlane.rdl, lint and synthesis
RTL_FILES = rtl/kowlane_sync.sv rtl/kowlane_fbcount.sv rtl/kowlane_regs.sv \
  rtl/kowlane_sequencer.sv rtl/kowlane_ctrl.sv
REGS_HEADER ?= sw/kowlane_regs.h
REGS_TABLE ?= doc/registers.md
REGS_DATASHEET ?= doc/datasheet.md

.PHONY: regs regs-files rtl-lint rtl-synth

regs: venv
	$(MAKE) --no-print-directory regs-files

regs-files:
	$(PYTHON) -m peakrdl c-header rdl/kowlane.rdl -o $(REGS_HEADER).tmp
	{ echo '// Generated by make regs from rdl/kowlane.rdl. Do not edit.'; cat $(REGS_HEADER).tmp; } > $(REGS_HEADER)
	rm -f $(REGS_HEADER).tmp
	$(PYTHON) -m peakrdl markdown rdl/kowlane.rdl -o $(REGS_TABLE:.md=.tmp.md)
	{ echo '<!-- Generated by make regs from rdl/kowlane.rdl. Do not edit. -->'; cat $(REGS_TABLE:.md=.tmp.md); } > $(REGS_TABLE)
	rm -f $(REGS_TABLE:.md=.tmp.md)
	$(PYTHON) tools/register_summary.py rdl/kowlane.rdl $(REGS_DATASHEET)

rtl-lint:
	verilator --lint-only -Wall --top-module kowlane_ctrl $(RTL_FILES)

rtl-synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL_FILES); synth -top kowlane_ctrl; tee -o build/rtl/stat.txt stat"

# the control logic through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	bash flow/run.sh
