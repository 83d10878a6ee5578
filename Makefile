# Kowlane: benches, tests and sign-off
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv test loop blocks phases stepwise signoff plots crossings

# the project's Python, made from requirements.txt on first use
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q

# the whole loop on transistors at one corner
loop: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/loop.py

blocks: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/blocks.py

phases: venv
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/phases.py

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
	  ff_cold=build/logs/blocks_ff_cold.log --loop tt=build/logs/loop_tt.log

# each block's bench once at the crossings of the ranges, outside CI
CROSSINGS = ss_cold ff_hot_low ss_rc_fast ff_rc_slow
crossings: venv
	mkdir -p build/logs
	for corner in $(CROSSINGS); do \
	  KOWLANE_CORNER=$$corner $(PYTHON) benches/blocks.py > build/logs/blocks_$$corner.log 2>&1 \
	    || echo "blocks at $$corner failed, see build/logs/blocks_$$corner.log"; \
	done
