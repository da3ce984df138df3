PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: setup test pytest signoff generated typical crossings clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Generated netlists must equal what their generator types out now
generated:
	$(PYTHON) cells/cap_arrays.py
	git diff --exit-code -- cells/cap_c1.spice cells/cap_c2.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Pending (signoff/pending):"; cat signoff/pending

test: generated pytest signoff

# The filter at one corner: AC response at code 16, production trim, table and plot
typical:
	$(PYTHON) -m geoladder.demo --corner $(CORNER)

# Each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
crossings:
	$(PYTHON) -m geoladder.crossings --workers 4

clean:
	rm -rf build
