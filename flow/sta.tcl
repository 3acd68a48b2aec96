# Solver timing, pre-layout or routed

set root    [file normalize [file dirname [info script]]/..]
set corner  $::env(CORNER)
set t_cmp   $::env(T_CMP)
set t_upd   $::env(T_UPD)
set stage   $::env(STAGE)
set out     [expr {[info exists ::env(STA_OUT)] ? $::env(STA_OUT) : "$root/build/solver"}]
set libs    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty [dict get {
    typ  sg13g2_stdcell_typ_1p20V_25C.lib
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

# Header driver input and about 20 um of wire, in pF
set en_load 0.008

puts "sta: $stage netlist, $corner corner, $liberty, clk_cmp $t_cmp ns, clk_upd $t_upd ns"
read_liberty $libs/$liberty

# Read the synthesized netlist with ideal clocks, or the routed one with its tree and wires
if {$stage eq "synth"} {
    read_verilog $out/solver_synth.v
    link_design solver
} elseif {$stage eq "routed"} {
    set results $::env(FLOW_RESULTS)
    read_verilog $results/6_final.v
    link_design solver
    read_spef $results/6_final.spef
    set ::clock_tree_built 1
} else {
    error "STAGE must be synth or routed, not $stage"
}
source $root/flow/solver.sdc
write_sdc -no_timestamp $out/applied_${stage}_$corner.sdc

# Worst setup (max) or hold (min) slack between two clocks, or none
proc clock_slack {from to {check max}} {
    set paths [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay $check]
    if {[llength $paths] == 0} {
        return none
    }
    return [format %.3f [get_property [lindex $paths 0] slack]]
}

# Check the solve within the window and the history within the cycle
set report $out/timing_${stage}_$corner.rpt
set solve_slack [clock_slack clk_cmp clk_upd]
set history_slack [clock_slack clk_upd clk_upd]
set return_slack [clock_slack clk_upd clk_cmp]
set solve_hold [clock_slack clk_cmp clk_upd min]
set history_hold [clock_slack clk_upd clk_upd min]
set input_hold [clock_slack clk_cmp clk_cmp min]
set setup_slack [format %.3f [worst_slack -max]]
set hold_slack [format %.3f [worst_slack -min]]

# Clock-to-output of en[62:0], worst of rise and fall with the late derate
# en[63] is reported on its own. In economy mode its half-unit pulse starts from a register on
# the fall of clk_upd and ends at the rise through the gate on clk_upd itself, and either edge
# would count as a launch into the next rise. In fast mode it turns on only at full scale.
set whole_units {}
for {set unit 0} {$unit < 63} {incr unit} {
    lappend whole_units "en\[$unit\]"
}
set outputs [find_timing_paths -to [get_ports $whole_units] -path_delay max]
set en_delay [expr {$period - [get_property [lindex $outputs 0] slack]}]

proc delay_to_top {launch interval} {
    set paths [find_timing_paths {*}$launch -to [get_ports {en[63]}] -path_delay max]
    if {[llength $paths] == 0} {
        return 0.0
    }
    return [expr {$interval - [get_property [lindex $paths 0] slack]}]
}
set top_delay [delay_to_top [list -rise_from [get_clocks clk_upd]] $period]
set pulse_start [delay_to_top [list -fall_from [get_clocks clk_upd]] [expr {$period / 2.0}]]
set pulse_end [delay_to_top [list -rise_from [get_ports clk_upd]] $period]

set file [open $report w]
puts $file "$stage netlist, corner $corner, $liberty"
puts $file "clk_cmp $t_cmp ns, clk_upd $t_upd ns, window $window ns, period $period ns, derate 0.95/1.05"
puts $file "solve_slack_ns = $solve_slack"
puts $file "history_slack_ns = $history_slack"
puts $file "return_slack_ns = $return_slack"
puts $file "solve_hold_ns = $solve_hold"
puts $file "history_hold_ns = $history_hold"
puts $file "input_hold_ns = $input_hold"
puts $file "setup_slack_ns = $setup_slack"
puts $file "hold_slack_ns = $hold_slack"
puts $file [format "en_delay_ns = %.3f" $en_delay]
puts $file [format "top_unit_delay_ns = %.3f" $top_delay]
puts $file [format "half_start_delay_ns = %.3f" $pulse_start]
puts $file [format "half_end_delay_ns = %.3f" $pulse_end]
close $file
report_checks -from [get_clocks clk_cmp] -to [get_clocks clk_upd] -path_delay max \
    -fields {slew cap fanout} -digits 3 >> $report
report_checks -from [get_clocks clk_upd] -to [get_clocks clk_upd] -path_delay max -digits 3 >> $report
report_checks -path_delay min -digits 3 >> $report
report_checks -path_delay max -digits 3 >> $report
report_checks -to [get_ports $whole_units] -path_delay max -digits 3 >> $report
report_checks -to [get_ports {en[63]}] -group_path_count 3 -path_delay max -digits 3 >> $report

# Write the output delay for co-simulation from the routed netlist
if {$stage eq "routed"} {
    set file [open $out/delays_$corner.inc w]
    puts $file "* clk_upd to en at the $corner corner, from STA of the routed netlist with its SPEF"
    puts $file [format ".param en_delay_%s = %.4ge-9" $corner $en_delay]
    close $file
}

puts "sta: worst setup $setup_slack ns, hold $hold_slack ns; setup slack $solve_slack ns solve, $history_slack ns history, hold slack $solve_hold ns solve,\
    $history_hold ns history, $input_hold ns comp, en delay [format %.3f $en_delay] ns"
