# peltick_ctrl timing constraints

current_design peltick_ctrl

# Clocks
# OSC is constrained at 10 MHz, well above the 6 MHz that the oscillator reaches at the fast corner.
create_clock -name clk -period 30517.578 [get_ports clk]
create_clock -name osc -period 100.0 [get_ports osc]

# START clocks the request flip-flop, whose D is tied high and whose output is read only
# through the CLK synchroniser. We give it a clock of its own in its own asynchronous group
# rather than a false path, so that its clock pin stays a timed clock net. The clear from
# the CLK domain is then not checked for recovery, which is safe because the RTL releases
# it only in the second half of SETTLE.
create_clock -name start -period 30517.578 [get_ports start]

set_clock_groups -asynchronous -group {clk} -group {osc} -group {start}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# GATE and TESTEN pass through synchronisers and RESETN is released through the reset
# pipes, so no path from them is timed.
set_false_path -from [get_ports {resetn gate testen}]

# Port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Outputs
# Each output is given a fifth of the period of the domain that launches it. The crossings
# between domains are cut by the clock groups above.
set_output_delay 20.0 -clock osc [all_outputs]
set_output_delay 6000.0 -clock clk -add_delay [all_outputs]
