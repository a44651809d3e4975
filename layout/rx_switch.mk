# rx_switch layout from its Magic script
LAYOUTS += $(BUILD)/layout/rx_switch.gds

# Magic goes on to read stdin after a script error, so stdin is closed and the GDS checked
$(BUILD)/layout/rx_switch.gds: layout/rx_switch.tcl layout/rx_switch.mk
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/rx_switch.tcl \
	  </dev/null >$(@D)/rx_switch.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see $(@D)/rx_switch.log"; exit 1; }

# capacitance extraction with merged fingers, which the whole-circuit configuration simulates
LAYOUTS += $(BUILD)/layout/rx_switch.spice
$(BUILD)/layout/rx_switch.spice: $(BUILD)/layout/rx_switch.gds layout/extract.tcl
	@rm -f $@
	CELL=rx_switch magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/extract.tcl \
	  </dev/null >$(BUILD)/layout/rx_switch.extract.log 2>&1
	@test -s $@ || { echo "magic extracted no netlist for rx_switch, see $(BUILD)/layout/rx_switch.extract.log"; exit 1; }
