PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: setup test pytest signoff generated layout rules snapshot typical response crossings records clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Generated netlists must equal what their generator types out now
generated:
	$(PYTHON) cells/cap_arrays.py
	git diff --exit-code -- cells/cap_c1.spice cells/cap_c2.spice

# The drawn ladder core, from the kit's PCells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ladder_core.py

# LU.b and the wide-metal spacing, measured by our own script as well as by the kit's deck, and the
# antennas, which the sign-off does not check: the kit's antenna deck and our own ratios
rules: layout
	$(PYTHON) layout/rules.py build/gds/ladder_core.gds
	$(PYTHON) layout/antenna.py build/gds/ladder_core.gds --folder build/antenna

# The layout picture of the datasheet
snapshot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Pending (signoff/pending):"; cat signoff/pending

test: generated layout rules pytest signoff

# The filter at one corner on the drawn and extracted core, or on the core's schematic with SCHEMATIC=1:
# AC response at code 16, production trim, table and plot
ifeq ($(SCHEMATIC),1)
typical:
	$(PYTHON) -m geoladder.demo --corner $(CORNER) --schematic
else
typical: layout
	signoff extract signoff/ladder_core.toml ladder_core
	$(PYTHON) -m geoladder.demo --corner $(CORNER)
endif

# The datasheet's response over corners and codes, on the extracted core
response: layout
	signoff extract signoff/ladder_core.toml ladder_core
	$(PYTHON) -m geoladder.demo --datasheet

# Each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
crossings: layout
	signoff extract signoff/ladder_core.toml ladder_core
	$(PYTHON) -m geoladder.crossings --workers 4

# Long records outside CI, on the extracted core; writes doc/records.rst and its plots
records: layout
	signoff extract signoff/ladder_core.toml ladder_core
	$(PYTHON) -m geoladder.records --workers 3

clean:
	rm -rf build
