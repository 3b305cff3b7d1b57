MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# pins follow the schematic's port order, and a cell without its netlist stops here
build/lef/%.lef: build/gds/%.gds netlist/%.spice flow/lef.tcl flow/magic_checks.tcl lofts/topology.py
	@mkdir -p $(@D)
	CELL=$* GDS=$< OUTPUT=$@ \
	PORTS="$$(sed -n 's/^\.subckt $* //p' netlist/$*.spice)" \
	PINS="$$($(PYTHON) -m lofts.topology $*)" \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) flow/lef.tcl \
		< /dev/null > $(@D)/$*.log 2>&1 \
		|| { tail -n 20 $(@D)/$*.log; exit 1; }
