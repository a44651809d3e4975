LAYOUTS += build/layout/tx_switch.gds

# Magic with the kit's device generators; a script error leaves no GDS behind
build/layout/tx_switch.gds: layout/tx_switch.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/tx_switch.tcl \
	  </dev/null >$(@D)/tx_switch.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for tx_switch, see $(@D)/tx_switch.log"; exit 1; }

# capacitance extraction with merged fingers, which the whole-circuit configuration simulates
LAYOUTS += build/layout/tx_switch.spice
build/layout/tx_switch.spice: build/layout/tx_switch.gds layout/extract.tcl
	rm -f $@
	CELL=tx_switch magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/extract.tcl \
	  </dev/null >build/layout/tx_switch.extract.log 2>&1
	@test -s $@ || { echo "magic extracted no netlist for tx_switch, see build/layout/tx_switch.extract.log"; exit 1; }
