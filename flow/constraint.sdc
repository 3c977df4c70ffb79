# ============================================================================
# constraint.sdc     unamux_cal timing at 1 MHz, both clock edges
# ============================================================================

current_design unamux_cal
source /opt/signoff/sdc.tcl

set period      1000.0
set dec_max      250.0
set output_max   400.0
set async_max    100.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# From the registers' mean clock arrival once the tree is built
set outside [at_mean_arrival clk]

# The comparator's latch moves dec only after strobe rises on a falling edge,
# and the SAR takes it on the next rising edge.
set_input_delay {*}$outside -clock_fall -max $dec_max [get_ports dec]
set_input_delay {*}$outside -clock_fall -min 0.0      [get_ports dec]

# Outputs move on both edges, and each must settle within 100 ns of the edge
# that launched it, so it is checked against the next edge of either kind.
set outputs [all_outputs]
set_output_delay {*}$outside             -max $output_max $outputs
set_output_delay {*}$outside -clock_fall -max $output_max $outputs -add_delay
set_output_delay {*}$outside             -min 0.0         $outputs -add_delay
set_output_delay {*}$outside -clock_fall -min 0.0         $outputs -add_delay

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# The zero input delays below only give these ports a clock for check_setup.
# Each path from them is held to a bound instead, with no hold check.

# en and por_n assert the reset at once and are released through the
# two-flop synchroniser.
set resets [get_ports {en por_n}]
set_input_delay 0.0 -clock clk $resets
set_max_delay $async_max -ignore_clock_latency -from $resets
set_false_path -hold -from $resets

# sel is static while it is captured and reaches sw_on through gates once
# READY is high. The 400 ns output delay counts against the bound to sw_on,
# so both bounds come to 100 ns.
set selects [get_ports {sel[*]}]
set_input_delay 0.0 -clock clk $selects
set_max_delay $async_max -ignore_clock_latency -from $selects
set_max_delay [expr {$async_max + $output_max}] -ignore_clock_latency \
    -from $selects -to [get_ports {sw_on[*]}]
set_false_path -hold -from $selects
