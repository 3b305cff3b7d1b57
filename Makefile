VENV = build/venv
PYTHON = $(VENV)/bin/python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SIZING = design/sizing.toml
SETUP_STAMP = build/setup.stamp
TABLES = build/tables/index.json
CELLS = ota_core gm_control bias_ref tunable_ota
GDS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%_rc.spice)
LAYOUT_SOURCES = lofts/layout.py lofts/draw.py lofts/floorplan.py lofts/floorplans.toml lofts/sizing.py \
	lofts/topology.py lofts/templates/layout.tcl.j2
TABLE_SOURCES = lofts/tables.py lofts/kit.py lofts/spice.py lofts/pictures.py \
	lofts/templates/sweep.sp.j2 lofts/templates/pairs.sp.j2

.PHONY: all setup netlist layout extracted lef tables analyse proof search check-sizing bench-tables bench-engine \
	bench-search bench-extracted bench-mc mc-full noise-by-device check-guard crossings datasheet stages test

all: netlist layout extracted lef tables analyse proof

setup: $(SETUP_STAMP)

# the first python3 on PATH makes the environment, and a failed attempt is removed so
# that the next make tries again
$(VENV)/pyvenv.cfg:
	python3 -m venv $(VENV) || { rm -rf $(VENV); exit 1; }

$(SETUP_STAMP): requirements.txt $(VENV)/pyvenv.cfg
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: setup
	$(PYTHON) -m lofts netlist $(SIZING)

# one Magic run draws every cell, so the GDS files are one grouped target; a new sizing,
# floorplan or layout writer redraws them and the extractions follow
layout: $(GDS)

$(GDS) &: $(SETUP_STAMP) $(SIZING) $(LAYOUT_SOURCES) | netlist
	$(PYTHON) -m lofts layout $(SIZING) --run

extracted: $(EXTRACTED)

include flow/extract.mk

lef: build/lef/tunable_ota.lef

include flow/lef.mk

tables: $(TABLES)

$(TABLES): $(SETUP_STAMP) $(TABLE_SOURCES)
	$(PYTHON) -m lofts tables --output $(@D)

analyse: $(TABLES)
	$(PYTHON) -m lofts analyse $(SIZING)

# engine Gm against ngspice on the tunable_ota schematic
proof: $(TABLES) netlist
	$(PYTHON) -m lofts proof $(SIZING)

# optuna search of the sizing; rewrites design/sizing.toml when a candidate holds every margin
SEARCH_START = design/search_start.toml
SEARCH_SEED = 1401
SEARCH_TRIALS = 2048
search: $(TABLES)
	$(PYTHON) -m lofts search $(SEARCH_START) --write $(SIZING) --seed $(SEARCH_SEED) --trials $(SEARCH_TRIALS)

# figures of the sizing on the schematic, outside make's main job and CI; run when the sizing changes
check-sizing: $(TABLES) netlist
	$(PYTHON) -m lofts check $(SIZING) --record design/sizing_check.txt

# processor time of one engine analysis once the splines are built
bench-engine: $(TABLES)
	$(PYTHON) -m lofts.speed $(SIZING)

# candidates per core-second of a 64-trial search, and one candidate in the engine against ngspice
bench-search: $(TABLES) netlist
	$(PYTHON) -m lofts.speed $(SIZING) --search

# element counts of the extracted views, and ngspice core-seconds of an operating point and
# the hd3 transient on them against the schematic; runs on the extracted netlists as they are
bench-extracted: setup netlist
	$(PYTHON) -m lofts.extracted_cost $(SIZING)

# noise bench by device, schematic, tt, 3.0 V
noise-by-device: setup netlist
	$(PYTHON) -m lofts.noise_share

# one sample of the mc bench on the extracted block, deck and post script timed apart; the
# sign-off needs two samples at least, and its .spiceinit keeps ngspice on one thread. Two
# samples can miss the offset row, so the run stands when its first sample wrote its figures
# afresh.
MC_SAMPLE = build/bench/mc/spec/mc/tt_vdd_3.0_sample_1
bench-mc: setup extracted
	rm -rf build/bench/mc
	signoff sim signoff/tunable_ota.toml mc --corner tt --samples 2 --at vdd=3.0 --out build/bench/mc -j 1 \
		|| test -s $(MC_SAMPLE)/mc_figures.txt
	cd $(MC_SAMPLE) && SPICE_USERINIT_DIR=$(abspath build/bench/mc/spice) \
		/usr/bin/time -f "mc sample, ngspice: %U s user, %S s system, %e s wall" ngspice -b run.sp > bench.log
	/usr/bin/time -f "mc sample, post script: %U s user, %S s system, %e s wall" \
		$(PYTHON) benches/mc_sample.py --folder $(MC_SAMPLE) > /dev/null

# 400 samples at each corner of the mc rows, outside CI; statistics and their bounds in build/mc/
MC_FULL_SAMPLES = 400
MC_JOBS = $(shell nproc)
mc-full: setup extracted
	signoff sim signoff/tunable_ota.toml mc --samples $(MC_FULL_SAMPLES) --at vdd=3.0 --out build/mc/signoff \
		-j $(MC_JOBS)
	$(PYTHON) -m lofts.mc_summary build/mc/signoff/spec/values.csv --output build/mc

# the shortest bench of each row that a crossing can move, on the extracted block at the corners of
# signoff/crossings.toml, outside CI; the figures go to doc/crossings.rst. The sim exits 1 on a missed
# row, so its status is kept and the writer holds it to the verdicts that the sim printed.
CROSSING_BENCHES = gm cm cmfb startup hd3
CROSSING_JOBS = $(shell nproc)
crossings: setup extracted $(TABLES)
	rm -rf build/crossings
	$(PYTHON) -m lofts.run_values stamp build/crossings/stamp.txt
	$(PYTHON) -m lofts crossings --corners > build/crossings/corners.txt
	/usr/bin/time -f "%U %S %e" -o build/crossings/time.txt \
		signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$(cat build/crossings/corners.txt) \
		--out build/crossings/signoff -j $(CROSSING_JOBS) > build/crossings/sim.txt; \
		echo $$? > build/crossings/status.txt
	$(PYTHON) -m lofts crossings build/crossings --output doc/crossings.rst

# a whole sign-off run and the datasheet of tunable_ota from it, outside CI; the stamp names the
# commit that the run is of
datasheet: all
	$(PYTHON) -m lofts.run_values stamp build/datasheet/stamp.txt
	signoff run signoff/tunable_ota.toml
	$(PYTHON) -m lofts datasheet build/signoff/tunable_ota --stamp build/datasheet/stamp.txt

# output stages of the gain study in the engine, and the chosen one against ngspice on its schematic
stages: $(TABLES)
	$(PYTHON) -m lofts stages $(SIZING) --check both

# core-seconds of a clean make tables
bench-tables: setup
	rm -rf $(dir $(TABLES))
	/usr/bin/time -f "make tables: %U s user, %S s system, %e s wall" $(MAKE) --no-print-directory tables

# every cell is checked, and any one without its rings fails the target
check-guard: setup
	$(PYTHON) -m lofts.guard $(CELLS:%=build/gds/%.gds)

test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tunable_ota.toml
