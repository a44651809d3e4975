# Shivra build: leaf netlists, sequencer for d_cosim, layouts, tests, the sequencer's flow and sign-off
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := tx_switch rx_switch lna bias gate_driver shunt_driver
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIG := signoff/shivra.toml

.PHONY: all netlist rtl layout model test sequence flow signoff convergence crossings sweeps datasheet clean
all: netlist rtl layout model flow

netlist: $(NETLISTS)

# xschem runs started together need their own HOME folder and undo in memory
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# the Verilog-A model for ngspice
model: $(BUILD)/model/shivra.osdi
$(BUILD)/model/shivra.osdi: model/shivra.va
	@mkdir -p $(@D)
	openvaf $< -o $@

include rtl/rtl.mk
include $(wildcard layout/*.mk)

.PHONY: layout pictures
layout: $(LAYOUTS)

# the committed pictures of the drawn cells, outside CI
pictures: $(DRAWN:%=doc/%_layout.png)
doc/%_layout.png: $(BUILD)/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# measurement code against known networks, and garbled input
test:
	python3 -m pytest -q tests

# the main job: the whole macro through its sequencer at typical
sequence: all
	signoff sim $(CONFIG) sequence --corner tt

# the sequencer through the stock OpenROAD flow (build/flow): routed layout, DRC and CDL netlist
FLOW_RESULTS := $(BUILD)/flow/orfs/results/sky130hd/sequencer/base
flow: $(FLOW_RESULTS)/6_final.cdl
$(FLOW_RESULTS)/6_final.cdl: $(RTL_SOURCES) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/run.sh
	flow/run.sh

signoff: all
	signoff run $(CONFIG)

# outside CI: the large-signal benches at half the step and with Gear
convergence: all
	python3 benches/convergence.py

# outside CI: each block's shortest bench at the crossings of the ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_low_rc,ff_cold_high_rc
CROSSING_BENCHES := tx_il tx_isolation rx_s11 rx_nf rx_gain rx_stability rx_current gate_drive tx_stress rx_blocker rx_tx_isolation tx_compression switch_stress
crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings
	cat $(BUILD)/crossings/spec/table.md

# outside CI: the model fitted at each corner by its bench, then its band and compression sweeps
sweeps: all
	python3 benches/model_sweeps.py

# outside CI: the datasheet's row table and plots from a CI run's build folder and the tables of make sweeps,
# e.g. make datasheet RUN="the CI run of commit abc1234"
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet needs RUN, the CI run that the tables come from"; exit 1; }
	python3 doc/datasheet.py "$(RUN)" --build $(BUILD)

clean:
	rm -rf $(BUILD)
