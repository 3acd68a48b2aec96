# Solver pre-layout timing

set root    [file normalize [file dirname [info script]]/..]
set corner  $::env(CORNER)
set t_cmp   $::env(T_CMP)
set t_upd   $::env(T_UPD)
set out     $root/build/solver
set libs    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty [dict get {
    typ  sg13g2_stdcell_typ_1p20V_25C.lib
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

# Header driver input and about 20 um of wire, in pF
set en_load 0.008

puts "sta: $corner corner, $liberty, clk_cmp $t_cmp ns, clk_upd $t_upd ns"
read_liberty $libs/$liberty
read_verilog $out/solver_synth.v
link_design solver
source $root/flow/solver.sdc

# Worst setup (max) or hold (min) slack between two clocks, or none
proc worst_slack {from to {check max}} {
    set paths [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay $check]
    if {[llength $paths] == 0} {
        return none
    }
    return [format %.3f [get_property [lindex $paths 0] slack]]
}

# Check the solve within the window and the history within the cycle
set report $out/timing_$corner.rpt
set solve_slack [worst_slack clk_cmp clk_upd]
set history_slack [worst_slack clk_upd clk_upd]
set return_slack [worst_slack clk_upd clk_cmp]
set solve_hold [worst_slack clk_cmp clk_upd min]
set history_hold [worst_slack clk_upd clk_upd min]
set input_hold [worst_slack clk_cmp clk_cmp min]

# Clock-to-output of en, worst of rise and fall with the late derate
set outputs [find_timing_paths -to [get_ports {en[*]}] -path_delay max]
set en_delay [expr {$period - [get_property [lindex $outputs 0] slack]}]

set file [open $report w]
puts $file "corner $corner, $liberty"
puts $file "clk_cmp $t_cmp ns, clk_upd $t_upd ns, window $window ns, period $period ns, derate 0.95/1.05"
puts $file "solve_slack_ns = $solve_slack"
puts $file "history_slack_ns = $history_slack"
puts $file "return_slack_ns = $return_slack"
puts $file "solve_hold_ns = $solve_hold"
puts $file "history_hold_ns = $history_hold"
puts $file "input_hold_ns = $input_hold"
puts $file [format "en_delay_ns = %.3f" $en_delay]
close $file
report_checks -from [get_clocks clk_cmp] -to [get_clocks clk_upd] -path_delay max \
    -fields {slew cap fanout} -digits 3 >> $report
report_checks -from [get_clocks clk_upd] -to [get_clocks clk_upd] -path_delay max -digits 3 >> $report
report_checks -path_delay min -digits 3 >> $report
report_checks -to [get_ports {en[*]}] -path_delay max -digits 3 >> $report

# Write the output delay for co-simulation
set file [open $out/delays_$corner.inc w]
puts $file "* clk_upd to en at the $corner corner, from STA"
puts $file [format ".param en_delay_%s = %.4ge-9" $corner $en_delay]
close $file

puts "sta: setup slack $solve_slack ns solve, $history_slack ns history, hold slack $solve_hold ns solve,\
    $history_hold ns history, $input_hold ns comp, en delay [format %.3f $en_delay] ns"
