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
# The phases go straight to the switch drivers, with no register between,
# so their delay from the CLK8 pin places the rotation edges within LO.
# In the chain the sequencer's 0.3 ns puts them just after the LOP rise,
# with 1.0 ns left before LOP falls. The window is therefore 0.3 ns to
# 1.3 ns after CLK8 rises, at every corner. At ss_cold LOP falls 1.55 ns
# after CLK8 (make dr11, with the LOP duty of make crossings) and swdrv
# takes up to 0.22 ns, which leaves 1.33 ns at the pin, so the same bound
# serves the slow corner.
set output_earliest 0.3
set output_latest   1.3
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
