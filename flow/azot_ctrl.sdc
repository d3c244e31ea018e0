# ============================================================================
# flow/azot_ctrl.sdc   Clock and port constraints of azot_ctrl
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The flow closes at 100 ns. The timing bench sets AZOT_CTRL_PERIOD to time
# the macro's 125 ns and 200 ns clocks as well.

set period 100.0
if {[info exists ::env(AZOT_CTRL_PERIOD)]} {
    set period $::env(AZOT_CTRL_PERIOD)
}

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Ports get 20 % of the period outside the block. The minimum input delay is
# kept near zero, so hold is checked against the clock tree latency.

set budget    [expr {0.2 * $period}]
set codes     [get_ports {trim_in[*]}]
set reset     [get_ports rst_n]
set outputs   [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_input_delay  -clock clk -max $budget $codes
set_input_delay  -clock clk -min 0.1     $codes

# rst_n only reaches the synchroniser, whose recovery and removal checks
# keep this bound.
set_input_delay  -clock clk -max $budget $reset
set_input_delay  -clock clk -min 0.1     $reset

set_output_delay -clock clk -max $budget $outputs
set_output_delay -clock clk -min 0.0     $outputs
