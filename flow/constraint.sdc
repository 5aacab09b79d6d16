current_design wrachop_logic

source /opt/signoff/sdc.tcl

set clk_period 97.65625
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.3 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# port delays count from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# THERM leaves the analog retime flip-flops on the falling edge
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports {THERM[*]}]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports {THERM[*]}]

set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {RST_N DEMOD_SQUARE}]
set_input_delay {*}$outside -min 0.0 [get_ports {RST_N DEMOD_SQUARE}]

# PH and CHOP leave on the falling edge, and the switch drivers and the plate take all
# but 5 ns of the half period before the comparators sample on the rising edge
set_output_delay {*}$outside -max [expr {0.5 * $clk_period - 5.0}] [get_ports {PH[*] CHOP}]
set_output_delay {*}$outside -min 0.0 [get_ports {PH[*] CHOP}]

set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {CODE[*] VALID OVR}]
set_output_delay {*}$outside -min 0.0 [get_ports {CODE[*] VALID OVR}]
