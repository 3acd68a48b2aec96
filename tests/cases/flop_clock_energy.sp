Clock energy of one sg13g2_dfrbpq_1

* The kit cells come from the cell list of signoff/ldo.toml
X1 q clk d reset_n vcell 0 sg13g2_dfrbpq_1
Cq q 0 3f

* Supply, data low and reset released
Vcell vcell 0 {vdd}
Vdata d 0 0
Vreset reset_n 0 {vdd}

* Clock at 100 MHz through 50 ohm with 100 ps edges
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50

.save i(Vcell) v(vcell)
.tran 5p 101n

.control
run
meas tran cell_avg avg i(Vcell) from=1n to=101n
let vdd_value = v(vcell)[0]
let flop_energy_fj = -cell_avg * vdd_value * 10e-9 * 1e15
echo "flop_energy_fj = $&flop_energy_fj"
.endc
.end
