# Solver power from a replay VCD

set root    [file normalize [file dirname [info script]]/..]
set vdd     $::env(VDD)
set period  $::env(PERIOD_NS)
set en_load $::env(EN_LOAD_PF)

puts "power: $::env(LIBERTY), period $period ns"
read_liberty $::env(LIBERTY)
read_verilog $root/build/solver/solver_synth.v
link_design solver

# Clocks at the mode's period
create_clock -name clk_cmp -period $period [get_ports clk_cmp]
create_clock -name clk_upd -period $period [get_ports clk_upd]
set_load $en_load [get_ports {en[*]}]

# Annotate activity from the replay
read_vcd -scope replay/dut $::env(VCD)
report_activity_annotation
report_power -digits 6

# Report the cells' total
set scene [sta::cmd_scene]
set cells [lindex [sta::design_power $scene] 3]
puts [format "cell_power_w = %.6e" $cells]

# Charge the input pins from the supply on every rising edge
# The analog blocks drive these nets but their benches load them with wire capacitance only.
set inputs 0.0
foreach port [get_ports -filter "direction == input"] {
    set net [get_nets [get_full_name $port]]
    set density [lindex [get_property $port activity] 0]
    set capacitance [$net pin_capacitance $scene max]
    set inputs [expr {$inputs + 0.5 * $density * $capacitance * $vdd * $vdd}]
}
puts [format "input_power_w = %.6e" $inputs]
