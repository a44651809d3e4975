# Shivra build: leaf netlists, sequencer for d_cosim, layouts, tests and sign-off
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := tx_switch rx_switch lna bias gate_driver
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIG := signoff/shivra.toml

.PHONY: all netlist rtl layout test sequence signoff clean
all: netlist rtl layout

netlist: $(NETLISTS)

# xschem runs started together need their own HOME folder and undo in memory
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

include rtl/rtl.mk
include $(wildcard layout/*.mk)

layout: $(LAYOUTS)

# measurement code against known networks, and garbled input
test:
	python3 -m pytest -q tests

# the main job: the whole macro through its sequencer at typical
sequence: all
	signoff sim $(CONFIG) sequence --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
