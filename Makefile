PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SIZING = design/sizing.toml
SETUP_STAMP = build/setup.stamp

.PHONY: all setup netlist layout check-guard test

all: netlist layout

setup: $(SETUP_STAMP)

$(SETUP_STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p $(@D)
	touch $@

netlist: setup
	$(PYTHON) -m lofts netlist $(SIZING)

layout: setup netlist
	$(PYTHON) -m lofts layout $(SIZING) --run

check-guard: setup
	$(PYTHON) -m lofts.guard build/gds/ota_core.gds --cell ota_core

test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tunable_ota.toml
