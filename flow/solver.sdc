# Solver constraints

# Time against the fast-mode cycle, the shortest of the two modes
set period 10.0
set half [expr {$period / 2.0}]
set window [expr {$t_upd - $t_cmp}]

create_clock -name clk_cmp -period $period -waveform [list 0.0 $half] [get_ports clk_cmp]
create_clock -name clk_upd -period $period -waveform [list $window [expr {$window + $half}]] [get_ports clk_upd]
set_clock_transition 0.1 [all_clocks]

# Propagate the clocks once the tree is built
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
    set_propagated_clock [all_clocks]
}

# Each en drives one header driver inverter and its wire
set_load $en_load [get_ports {en[*]}]

# Latched comparator word at clk_cmp, configuration pins at clk_upd. The inputs count from
# the clocks' mean arrival at the registers, because the analog side times them at the pins.
source /opt/signoff/sdc.tcl
set_input_delay 0.0 {*}[at_mean_arrival clk_cmp] [get_ports {comp[*]}]
set_input_delay 0.0 {*}[at_mean_arrival clk_upd] [get_ports {fast ld_en gs_fast[*] gs_eco[*]}]
set_input_transition 0.1 [get_ports {comp[*] fast ld_en gs_fast[*] gs_eco[*] rst_n}]

# Reset is asserted and released with the clocks stopped or far from an edge
set_false_path -from [get_ports rst_n]

# en counts from the clk_upd pin, so its delay includes the tree
set_output_delay 0.0 -clock clk_upd [get_ports {en[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
