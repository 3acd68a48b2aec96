# Solver power from a replay VCD of the routed netlist

set vdd     $::env(VDD)
set period  $::env(PERIOD_NS)
set en_load $::env(EN_LOAD_PF)

puts "power: $::env(LIBERTY), period $period ns, $::env(NETLIST) with $::env(SPEF)"
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design solver
read_spef $::env(SPEF)

# Clocks at the mode's period, through the built tree
create_clock -name clk_cmp -period $period [get_ports clk_cmp]
create_clock -name clk_upd -period $period [get_ports clk_upd]
set_propagated_clock [all_clocks]
set_load $en_load [get_ports {en[*]}]

# Annotate activity from the replay
read_vcd -scope replay/dut $::env(VCD)
report_activity_annotation
report_power -digits 6

# Report the cells' total
set scene [sta::cmd_scene]
set cells [lindex [sta::design_power $scene] 3]
puts [format "cell_power_w = %.6e" $cells]

# Charge the input nets, pins and wire, from the supply on every rising edge. The clocks
# are left out, because the analog top level loads them with the tree root's net already.
set inputs 0.0
foreach port [get_ports -filter "direction == input"] {
    if {[get_full_name $port] in {clk_cmp clk_upd}} {
        continue
    }
    set net [get_nets [get_full_name $port]]
    set density [lindex [get_property $port activity] 0]
    set capacitance [$net capacitance $scene max]
    set inputs [expr {$inputs + 0.5 * $density * $capacitance * $vdd * $vdd}]
}
puts [format "input_power_w = %.6e" $inputs]
puts [format "clk_upd_load_pf = %.4f" [expr {[[get_nets clk_upd] capacitance $scene max] * 1e12}]]
puts [format "clk_cmp_load_pf = %.4f" [expr {[[get_nets clk_cmp] capacitance $scene max] * 1e12}]]
