# Solver synthesis onto sg13g2_stdcell

yosys -import

set root    [file normalize [file dirname [info script]]/..]
set out     $root/build/solver
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
file mkdir $out

# Read and elaborate with the select kept as its own module
read_liberty -lib $liberty
read_slang $root/rtl/solver.sv --top solver --keep-hierarchy
hierarchy -check -top solver

# Build sums as carry-save trees with Sklansky carry chains
synth -top solver -arith_tree -extra-map +/choices/sklansky.v

# Gate the clocks of registers that load on an enable
clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK -min_net_size 4

# Map flops
set exclude {}
foreach cell $dont_use { lappend exclude -dont_use $cell }
dfflibmap -liberty $liberty {*}$exclude
opt -purge

# Let abc buffer and size against the en load
set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sg13g2_buf_1"
puts $constraints "set_load 0.008"
close $constraints

# Map the select for speed and the rest with a whole cycle. abc applies one delay
# target to every path of a module, so a single run would not favour the window.
abc -liberty $liberty {*}$exclude -constr $out/abc.constr -D 300 solver_select*
abc -liberty $liberty {*}$exclude -constr $out/abc.constr -D 3000 solver
flatten
opt_clean -purge

# Replace constants and plain wires with cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# Report and write
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/solver_synth.v
