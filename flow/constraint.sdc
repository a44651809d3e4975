# Sequencer at 32 MHz
source /opt/signoff/sdc.tcl

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {rst_n en tx_req}]
set drivers [get_ports {tx_on shunt_off guard bias_en lna_en}]
set chip_outputs [get_ports {pa_en ready}]

# Chip logic through 100 Ohm, 200 ps edges
set_drive 0.1 [concat [get_ports clk] $inputs]
set_input_transition 0.2 [concat [get_ports clk] $inputs]

# Loads
# tx_on, shunt_off and guard drive a level shifter's input gates (about 25 fF) and every control line has the
# route estimate of the macro's netlist (about 35 fF). pa_en and ready drive a kit inverter.
set_load 0.06 $drivers
set_load 0.01 $chip_outputs

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port budgets
# The inputs come from registers of the chip's logic on this clock and cross part of the die, so
# they may arrive 40 % of the period after the edge. The outputs go to the same logic (pa_en,
# ready) or to the gate drivers and bias, which take them at once, and we leave the far side 40 %
# too. Neither side can change before the edge, so the hold budgets are zero.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.4 * $clk_period}] [concat $drivers $chip_outputs]
set_output_delay {*}$outside -min 0 [concat $drivers $chip_outputs]
