# -----------------------------------------------------------------------------
# constraint.sdc       Sequencer timing constraints
# -----------------------------------------------------------------------------

current_design sequencer

# Clock
set clock_period 18.433
create_clock -name CLK8 -period $clock_period [get_ports CLK8]
set_clock_uncertainty -setup 0.10 [get_clocks CLK8]
set_clock_uncertainty -hold  0.05 [get_clocks CLK8]

# The flow reads this file again once the tree is built, and then the
# clock must be propagated.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [get_clocks CLK8]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
# Each output drives one swdrv input (gates of 0.42 and 1.5 um at 0.15 um,
# about 4 fF) through up to 100 um of wire, taken as 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Outputs
# swdrv retimes the ROT phases on the first LO fall while CLK8 is low, half
# a slot and half an LO cycle after the CLK8 edge at the pins, and its strobe
# opens later still, after lodrv's delay to LOP. ROT must therefore settle
# before that LO fall, less the 0.2 ns that the retiming stage needs ahead
# of its strobe. RD, PRE and FAST drive their switches directly and hold the
# same bound, which keeps them half a slot from every ROT edge. No output
# may change before the CLK8 edge that starts its slot.
set lo_period       [expr {$clock_period / 8}]
set capture_edge    [expr {$clock_period / 2 + $lo_period / 2}]
set stage_setup     0.2
set output_earliest 0.0
set output_latest   [expr {$capture_edge - $stage_setup}]
set_output_delay -clock CLK8 -max [expr {$clock_period - $output_latest}] [all_outputs]
set_output_delay -clock CLK8 -min [expr {-$output_earliest}] [all_outputs]

# Reset
# RSTN has no phase relation to CLK8, and the two-flop synchroniser retimes
# its release. Its wire to the synchroniser keeps a bound of one LO cycle
# with the recovery time, and the removal check is cut because the release
# may come at any phase. The input delay only marks the port as clocked.
set_input_delay -clock CLK8 0 [get_ports RSTN]
set_max_delay 2.3 -ignore_clock_latency -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]
