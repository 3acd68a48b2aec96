# Clock tree settings

# Leave clk_cmp without a tree. Its eight comparator registers sit on the pin, which takes the
# tree's 0.28 ns at slow off the solve path.
set_cts_config -skip_nets clk_cmp
