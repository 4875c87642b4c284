# Sequencer constraints

current_design seq
set clk_period 1000

# clock
create_clock -name clkg -period $clk_period [get_ports clkg]
set_clock_uncertainty -setup 0.2 [get_clocks clkg]
set_clock_uncertainty -hold 0.05 [get_clocks clkg]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# clkg comes from an inverter of 1.8/0.9 um in the clock generator, en and rst_n from the stage's pin.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_max_fanout 8 [current_design]
# run drives four gates of the clock generator, rdy the wire to the stage's pin and the hub.
set_load 0.015 [get_ports run]
set_load 0.050 [get_ports rdy]

# outputs
# The clock generator combines run with clkg while clkg is high, so run must settle in the first 50 ns after
# the rising edge, long before clkg falls.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clkg]
set_output_delay {*}$outside -max [expr {$clk_period - 50}] [get_ports run]
set_output_delay {*}$outside -min 0 [get_ports run]
# rdy is a level that the hub reads; half a period covers its wire.
set_output_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports rdy]
set_output_delay {*}$outside -min 0 [get_ports rdy]

# asynchronous inputs
# en is synchronised by sync[0] and sync[1]. rst_n (the stage ties it to en) releases every flip-flop at once,
# and at the first clkg edge after the release each of them except sync[0] loads its reset value again, so the
# release needs no recovery or removal window. Both keep a 5 ns bound on their wiring and no hold check.
set_input_delay 0 -clock clkg [get_ports {en rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
