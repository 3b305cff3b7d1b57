MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the port order is taken from the schematic where there is one, so benches
# that instantiate the cell by position see the same order
build/extracted/%_rc.spice: build/gds/%.gds flow/extract_rc.tcl flow/magic_checks.tcl
	@mkdir -p $(@D)
	CELL=$* GDS=$< OUTPUT=$@ \
	PORTS="$$(sed -n 's/^\.subckt $* //p' netlist/$*.spice 2>/dev/null)" \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) flow/extract_rc.tcl \
		< /dev/null > $(@D)/$*_rc.log 2>&1 \
		|| { tail -n 20 $(@D)/$*_rc.log; exit 1; }
