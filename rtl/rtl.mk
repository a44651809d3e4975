# Sequencer for ngspice's d_cosim under Icarus, with the kit's own clock-gate model
SC_HD_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
RTL_SOURCES := rtl/sequencer.sv

rtl: $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/sequencer_probe.vvp

# The kit files go in as libraries, so only the cells that the sequencer uses are elaborated
$(BUILD)/rtl/sequencer.vvp: $(RTL_SOURCES) rtl/rtl.mk
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer -o $@ \
	  -l $(SC_HD_VERILOG)/primitives.v -l $(SC_HD_VERILOG)/sky130_fd_sc_hd.v $(RTL_SOURCES)

# the sequencer bench's build, with the gated clock brought out
$(BUILD)/rtl/sequencer_probe.vvp: $(RTL_SOURCES) rtl/sequencer_probe.sv rtl/rtl.mk
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_probe -o $@ \
	  -l $(SC_HD_VERILOG)/primitives.v -l $(SC_HD_VERILOG)/sky130_fd_sc_hd.v $(RTL_SOURCES) rtl/sequencer_probe.sv
