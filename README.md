# LOFTS

LOFTS sizes a tail-current-tuned transconductor for the SKY130 PDK and proves the sizing on a real layout. The block, `tunable_ota`, is the double-MOS-pair OTA of "A Study on Tuning Technique for Variable Bandwidth Gm-C Filter" (section 2.1) with replica-biased loads and a continuous-time CMFB, the translinear Gm control of section 2.2 and an on-block current reference. Every device is a thick-oxide `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V nominal and 3.0 V minimum. One sizing file, `design/sizing.toml`, is read by LOFTS to write the schematic netlists and the Magic layout script, so that the netlist and the layout always carry the same devices.

## Set-up and use

Four commands are used:

| Command | What it does |
| --- | --- |
| `make setup` | creates the virtual environment `build/venv` with the first `python3` on PATH and installs the packages of `requirements.txt` into it with its own pip |
| `make` | runs `make setup` when `build/venv` is missing or `requirements.txt` has changed, then builds the netlists, layouts, extracted netlists, the LEF and the device tables, runs the sizing engine and proves its Gm against ngspice, every step with the interpreter of `build/venv` |
| `make analyse` | runs the sizing engine on `design/sizing.toml` against the specification in `signoff/tunable_ota.limits.toml` and writes `build/engine/` |
| `make test` | runs the tests and the sign-off |

The first two set up a fresh machine. The Python packages are numpy, scipy, matplotlib, jinja2, sympy, pytest, klayout and optuna. They are kept in `build/venv` because a distribution's own Python (Debian's `/usr/bin/python3`) is marked as externally managed and refuses a pip install. The tests and the sign-off's command benches run from the same environment, and the sign-off's fault builds use the copy of `build/venv` that it makes with the project. The machine must also have the `signoff` command installed, together with ngspice, Magic, Netgen, KLayout and the sky130A kit under `PDK_ROOT` (`/opt/pdk` when the variable is not set). On Debian, `python3 -m venv` needs the python3-venv package.

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` still has unmet rows, and these are listed in `signoff/pending`. CI runs `.ci/run`, which installs patch and python3-venv where they are missing, calls `make` and `make test` and then prints the pending rows.

A single step can be run on its own. The Python commands below expect the environment to be active (`. build/venv/bin/activate`), or are given `build/venv/bin/python3` in place of `python3`.

| Command | What it does |
| --- | --- |
| `python3 -m lofts netlist design/sizing.toml` | writes the schematic netlists and the device lists of doc/ |
| `python3 -m lofts layout design/sizing.toml --run` | writes the Magic script build/layout/tunable_ota.tcl from the sizing and the floorplans of lofts/floorplans.toml, and runs Magic to produce build/gds/CELL.gds for ota_core, gm_control, bias_ref and tunable_ota; doc/layout.rst describes it |
| `make extracted` | runs flow/extract_rc.tcl in Magic on each GDS and writes build/extracted/CELL_rc.spice, with wire resistance on the signal nets and none on vdd and vss; the sign-off simulates these netlists |
| `make check-guard` | fails when a transistor of any cell's GDS lies outside a closed guard ring of its own tap type |
| `make tables` | runs the ngspice sweeps and the mismatch Monte Carlo of doc/device_tables.rst into build/tables/ |
| `make bench-tables` | times a clean build of the tables with /usr/bin/time |
| `python3 -m lofts analyse design/sizing.toml --mode table` | runs the engine in one mode; doc/engine.rst gives the options |
| `make bench-engine` | processor time of one engine analysis in table mode |
| `python3 -m lofts proof design/sizing.toml` | compares the engine's Gm, Iref, S and supply current with ngspice operating points of netlist/tunable_ota.spice and writes build/proof/points.csv and gm_proof.png; `--pending signoff/pending` rewrites the rows of the square-law misses |
| `make search` | runs the optuna search of the sizing from design/search_start.toml (seed 1401, 2048 trials, one worker process a core) with the engine at every corner and supply, writes build/search/ and rewrites design/sizing.toml when a candidate holds every guarded margin; doc/sizing_search.rst describes it. A journal in build/search resumes only a study of the same start and variables, and `--fresh` (in `python3 -m lofts search`) starts a new one |
| `make bench-search` | candidates per core-second of a 64-trial search, and one candidate in the engine against ngspice operating points of the same points |
| `make bench-extracted` | counts the resistors, capacitors and devices of each extracted cell and the resistors on each control net, times an operating point and the HD3 transient in ngspice on the schematic, on the block with the extracted ota_core and on the extracted tunable_ota, and writes the table to build/bench/extracted_cost.txt |
| `make check-sizing` | measures the sizing's figures with ngspice on the schematic at every corner and supply (Gm, supply current, HD3 at 55 uS, the common-mode loop, the cm bench, the offset Monte Carlo and the Gm Monte Carlo at K_FS), writes build/check/ and records the table in design/sizing_check.txt; doc/sizing_check.rst describes it |
| `python3 -m lofts offset design/sizing.toml --corner tt --vdd 3.0 --samples 200` | runs a mismatch Monte Carlo of the input offset of netlist/tunable_ota.spice at the engine's mid-range k and prints its sigma beside the engine's (doc/engine.rst, section "Offset model") |
| `python3 -m lofts gm-spread design/sizing.toml --corner ss_hot --vdd 3.0 --terms` | runs a mismatch Monte Carlo of Gm of netlist/tunable_ota.spice at K_FS (or `--k`), 200 samples, prints its sigma, mean and the samples past gm_min and gm_max beside the engine's spread, and with `--terms` each device's term in the engine beside a threshold shift in ngspice (doc/engine.rst, section "Gm spread") |
| `python3 benches/cm.py --process ss --temp -40 --vdd 3.0 --netlist build/extracted/ota_core_rc.spice` | runs the common-mode bench at one corner |
| `signoff sim signoff/tunable_ota.toml BENCH` | runs one bench of the sign-off on the extracted tunable_ota at every corner (`--corner tt` for one, `--schematic` on its schematic, `--at vdd=3.0` at one supply). BENCH is gm, hd3, gain, cmfb, noise, mc or startup (`--samples N` sets the mismatch samples of mc); doc/tunable_ota.rst, section "Specification benches", describes them |
| `make stages` | solves the output stages of design/output_stages.toml in the engine at every corner and supply (`python3 -m lofts stages`), writes build/stages/stages.csv, and runs the gain bench and an operating point at both ends of the range on the schematic of the chosen stage at tt, ff, -40 C and ss, 125 C; doc/ota_core.rst, section "Output stage", gives the study |
| `make bench-mc` | core-seconds of one sample of the mc bench at tt and 3.0 V, its ngspice run and its post script timed apart |
| `make mc-full` | runs the mc bench with 400 mismatch samples at each of the five corners through `signoff sim` and writes the offset sigma and the yield per corner with their 95 % confidence bounds to build/mc/mc_summary.txt and .csv (python3 -m lofts.mc_summary); it took 14,445 core-seconds (40.5 minutes on 6 cores, 2026-12-23) on the sizing of the first search, where a sample cost about 7 core-seconds against about 14 on the committed sizing, and is not part of CI |
| `make crossings` | runs the gm, cm, cmfb, startup and hd3 benches on the extracted block at the ten crossings of signoff/crossings.toml (tt, sf and fs at -40 C and 125 C, ss with low and ff with high passives) at 3.0 V and 3.3 V through `signoff sim`, outside CI, and writes doc/crossings.rst (`python3 -m lofts crossings`) |
| `make datasheet` | runs the sign-off and writes doc/tunable_ota_datasheet.rst, its Gm picture and the run's values from it (`python3 -m lofts datasheet`), naming the commit that the run is of |
| `make lef` | writes build/lef/tunable_ota.lef from the GDS with Magic (flow/lef.tcl), every port a pin and the rest of the metal under obstructions; the sign-off's lef check judges it |
| `make noise-by-device` | runs the noise bench on the schematic at tt and 3.0 V with every noise generator kept and writes each device's share of the noise at 100 kHz to build/bench/noise_by_device.txt |

The sign-off also plants the faults of tests/faults/ in a copy of the project and checks that each is caught.

A sizing file that is missing an entry, holds a value outside the kit and layout limits or names another kit is refused with one line naming the entry, and no netlist is written.

## Repository

| Folder | Contents |
| --- | --- |
| `lofts/` | Python package: sizing file reader, topology, device tables, sizing engine, netlist and layout writers, command line |
| `design/` | committed sizing (`sizing.toml`), the table of its schematic check (`sizing_check.txt`), the start of the search and the output stages of the gain study (`output_stages.toml`) |
| `netlist/` | schematic netlists of ota_core, gm_control, bias_ref and tunable_ota, written from the sizing and committed as written |
| `benches/` | bench decks and post scripts of the specification rows and of the project's own rows, run by the sign-off |
| `flow/` | Magic scripts of the extraction and the LEF, with their Makefile rules |
| `signoff/` | sign-off configuration, the locked limits and the list of pending rows |
| `tests/` | pytest tests, with own inputs in `tests/cases/` and files from elsewhere in `tests/fixtures/` |
| `xschem/` | xschem symbol of tunable_ota and its gm testbench, netlisted and run by tests/test_symbol.py |
| `doc/` | cell descriptions, the datasheet, the crossings, device tables, the sizing engine, the design review and the failure notes |
| `tests/faults/` | deliberate test bugs that the sign-off plants |
