# Drawn cells, one Magic script each (layout/CELL.tcl), and their capacitance extraction with merged fingers
DRAWN := $(filter-out cell extract,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS += $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/layout/%.spice)

# Magic goes on to read stdin after a script error, so stdin is closed and the GDS checked
$(BUILD)/layout/%.gds: layout/%.tcl layout/cell.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see $(@D)/$*.log"; exit 1; }

# the netlist that the whole-circuit configuration simulates
$(BUILD)/layout/%.spice: $(BUILD)/layout/%.gds layout/extract.tcl
	@rm -f $@
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null >$(BUILD)/layout/$*.extract.log 2>&1
	@test -s $@ || { echo "magic extracted no netlist for $*, see $(BUILD)/layout/$*.extract.log"; exit 1; }
