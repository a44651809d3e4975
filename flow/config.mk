# Sequencer on the stock sky130hd flow
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# slang reads the SystemVerilog after the Liberty, which defines the kit's clock gate
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 31250

# Corners
# At 1.60 V the kit's cold ss library is slower than its hot one (2.28 against 2.75 ns of setup
# slack on the first routed cut), so the slow corner is the cold one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The power straps on met4 and met5 have a pitch of 27 um, so the core is two pitches wide
# whatever the cell count.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5

# Leakage in power-down
# Twenty-one flops at 32 MHz need neither the stock tree's clkbuf_16 nor buffers at the ports: with the
# smallest clock buffers and the ports driven by their own cells the routed block has 197 cells instead of
# 207 and about 12 % less leakage at ff 100 C, with the setup and hold slack still positive.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export DONT_BUFFER_PORTS = 1

# Timing repair after the tree, against port budgets measured on the built tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
