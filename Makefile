# Kowlane: benches, tests and sign-off
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: test loop blocks phases stepwise signoff

test:
	$(PYTHON) -m pytest -q

# the whole loop on transistors at one corner
loop:
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/loop.py

blocks:
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/blocks.py

phases:
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/phases.py

# behavioural loop, then REAL transistor blocks swapped in (0 to 7)
REAL ?= 0
stepwise:
	KOWLANE_CORNER=$(CORNER) $(PYTHON) benches/stepwise.py --real $(REAL)

signoff:
	signoff run signoff/kowlane.toml
