# bias-wright: netlists, layouts, tests and sign-off

PYTHON_VERSION ?= 3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
DESIGN := designs/integrator.json
CONFIGS := signoff/integrator.toml signoff/brownout.toml
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
SHELL := bash

# Print how long a step took
clock = start=$$(date +%s); $(1); status=$$?; echo "step $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup tables tables-stale size area area-check rules pex netlists layouts test check signoff predict loop guide monitor-figures margins gain-check clean

# Sizing rewrites designs/integrator.json; the planted faults patch that file
# and rebuild only the netlists and layouts, so they never resize.
all: size netlists layouts

# Build the virtual environment once per change of the package list.
# The package itself is not installed, so that every command runs the
# sources of the folder it starts in (the planted faults run in copies).
$(VENV)/installed: requirements.txt
	python$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/installed

TABLE_DIR := build/tables
TABLES := $(TABLE_DIR)/.built

# Every table is read again when the marker is there, so that a table that
# is missing, cut short or of another corner builds them all again. The
# check prints what it found and costs about 3 s.
.SECONDEXPANSION:
$(TABLES): $(VENV)/installed biaswright/tables.py biaswright/hbt.py biaswright/spice.py benches/tables/sweep.spice.j2 benches/tables/hbt_sweep.spice.j2 benches/tables/rppd_sweep.spice.j2 \
		$$(if $$(wildcard $(TABLES)),$$(shell $(PYTHON) -m biaswright.tables --check --out $(TABLE_DIR) || echo tables-stale))
	@$(call clock,$(PYTHON) -m biaswright.tables --out $(TABLE_DIR),tables)
	@$(call clock,$(PYTHON) -m biaswright.hbt --out $(TABLE_DIR),hbt tables)
	@touch $@

tables-stale:
	@echo "tables: a table is missing or unusable, so every table is built again"

tables: $(TABLES)

# The design point is the least area at fs = 1 MHz; make area sweeps every
# clock and writes the front into doc/ as well.
size: $(TABLES)
	@$(call clock,$(PYTHON) -m biaswright.area --fs 1e6 --out $(DESIGN),size)
	@$(call clock,$(PYTHON) -m biaswright.sizing.brownout --out designs/brownout.json,size brownout)

area: $(TABLES)
	@$(call clock,$(PYTHON) -m biaswright.area --out $(DESIGN) --report doc/area.md,area)

area-check: layouts
	@$(call clock,$(PYTHON) -m biaswright.area compare --design $(DESIGN) --gds build/gds/integrator.gds,area-check)

netlists: setup
	@$(call clock,$(PYTHON) -m biaswright.netlist --design $(DESIGN),netlists)

CELLS := dda chopper cmfb integrator

layouts: setup
	@$(call clock,$(PYTHON) -m biaswright.layout --design $(DESIGN) $(CELLS),layouts)

# Own RC extraction of every cell into build/pex/
pex: netlists layouts
	@$(call clock,$(PYTHON) -m biaswright.layout.extract --design $(DESIGN) $(CELLS),pex)

# Guard rings and clock shields of every cell, from its net map
rules: layouts
	@$(call clock,$(PYTHON) -m biaswright.layout.rules --design $(DESIGN) $(CELLS),rules)

test: setup
	@$(call clock,$(PYTHON) -m pytest -q,test)

check: all test rules area-check signoff predict loop margins

# Both blocks are signed off at once, so that the monitor's ramps fill the
# cores while the integrator's single chopped run holds one of them
signoff: all pex
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		log=build/logs/signoff-$$(basename $$config .toml).txt; \
		echo "signoff run $$config, output in $$log"; \
		( start=$$(date +%s); signoff run $$config > $$log 2>&1; status=$$?; \
		  echo "step signoff $$config: $$(( $$(date +%s) - start )) s" >> $$log; exit $$status ) & \
		pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff-$$(basename $$config .toml).txt; done; \
	exit $$status

predict: setup
	@$(call clock,$(PYTHON) -m biaswright.predict,predict)
	@$(call clock,$(PYTHON) -m biaswright.predict --block brownout,predict brownout)

# The modulator's loop with the ideal and the built first integrator, from the
# last sign-off run's values; writes doc/loop.md and doc/loop_spectrum.png
loop: setup
	@$(call clock,$(PYTHON) -m biaswright.loop,loop)

# Tables of sizes for the guides of both blocks
guide: setup
	@$(call clock,$(PYTHON) -m biaswright.guide,guide)
	@$(call clock,$(PYTHON) -m biaswright.monitor_guide,guide brownout)

# The monitor's figures from the last sign-off run; RUN names that run
RUN ?= the last sign-off run
monitor-figures: setup
	@$(PYTHON) -m biaswright.monitor_guide --values build/signoff/brownout/spec/values.csv --run "$(RUN)"

# The monitor's window margins at the worst corner and the worst sample
margins: setup
	@$(PYTHON) -m biaswright.monitor_guide --values build/signoff/brownout/spec/values.csv --margins

# Transients of the whole integrator with its clocks running, against dda_ac
# on the schematic; writes doc/gain_check.md. Takes about five minutes.
gain-check: netlists
	@signoff sim signoff/integrator.toml dda_ac --schematic --corner tt > /dev/null
	@$(call clock,$(PYTHON) -m biaswright.gain_check,gain-check)

clean:
	rm -rf build
