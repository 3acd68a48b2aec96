# Pin sides

# Put the header enables on one edge, so that their registers and their part of the clock tree stay together
set enables {}
for {set bit 0} {$bit < 64} {incr bit} {
    lappend enables "en\[$bit\]"
}
set_io_pin_constraint -pin_names $enables -region top:*

# Clocks, comparator word and configuration on the opposite edge
set inputs {clk_cmp clk_upd rst_n fast ld_en}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend inputs "comp\[$bit\]"
}
for {set bit 0} {$bit < 10} {incr bit} {
    lappend inputs "gs_fast\[$bit\]" "gs_eco\[$bit\]"
}
set_io_pin_constraint -pin_names $inputs -region bottom:*
