# bias-wright: netlists, layouts, tests and sign-off

PYTHON_VERSION ?= 3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
DESIGN := designs/integrator.json
CONFIGS := signoff/integrator.toml
export PDK := ihp-sg13g2
SHELL := bash

# Print how long a step took
clock = start=$$(date +%s); $(1); status=$$?; echo "step $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup netlists layouts test check signoff predict clean

all: netlists layouts

# Build the virtual environment once per change of the package list.
# The package itself is not installed, so that every command runs the
# sources of the folder it starts in (the planted faults run in copies).
$(VENV)/installed: requirements.txt
	python$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/installed

netlists: setup
	@$(call clock,$(PYTHON) -m biaswright.netlist --design $(DESIGN),netlists)

layouts: setup
	@$(call clock,$(PYTHON) -m biaswright.layout.dda --design $(DESIGN),layouts)

test: setup
	@$(call clock,$(PYTHON) -m pytest -q,test)

check: all test signoff

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); signoff run $$config; status=$$?; \
		echo "step signoff $$config: $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done

predict: setup
	$(PYTHON) -m biaswright.predict

clean:
	rm -rf build
