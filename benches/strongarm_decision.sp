* StrongARM decision time and bank supply current

.include $ROOT/ip/comparator_bank.spice

* Supplies
* Each bank and the timed comparator have their own vin source, so that the currents can be
* read apart.
Vfast vin_fast 0 {vdd}
Veco vin_eco 0 {vdd}
Vdut vin_dut 0 {vdd}

* Input levels of the timed comparator and of the banks
.param dut_level = 0.8
.param vref_v = 0.9

* Reference and output domain for the banks
Vref_src vref_src 0 {vref_v}
Rref vref_src vref 50
Vout_src vout_src 0 {vref_v}
Rout vout_src vout 50
Cdecap vout 0 1n

* Timed comparator, 1 mV input
* Each input copies a ladder port: 2.9 kOhm with its arm capacitor. It sits beside the banks
* on its own inputs and clock, so that the kickback of a bank does not move its 1 mV and the
* clock currents can be read apart.
Vinp inp_src 0 {dut_level + 0.001}
Vinn inn_src 0 {dut_level}
Rinp inp_src inp 2.9k
Rinn inn_src inn 2.9k
XCinp inp 0 cap_cmim w=4.5u l=4.5u
XCinn inn 0 cap_cmim w=4.5u l=4.5u
Xdut clk_dut inp inn dutp dutn vin_dut 0 strongarm
XLdut dutn dutp dq dqb vin_dut 0 sr_latch
Cdq dq 0 10f
Cdqb dqb 0 10f

* Clocks, 100 MHz and 25 MHz, 80 ps edges
Vclk_fast clk_fast_src 0 pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
Rclk_fast clk_fast_src clk_fast 50
Vclk_eco clk_eco_src 0 pulse(0 {vdd} 2n 80p 80p 19.92n 40n)
Rclk_eco clk_eco_src clk_eco 50
Vclk_dut clk_dut_src 0 pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
Rclk_dut clk_dut_src clk_dut 50

* Clock wiring
* The kickback dummies put many sources and drains on clk, which needs a little capacitance
* there to avoid a timestep too small.
Cclk_fast clk_fast 0 20f
Cclk_eco clk_eco 0 20f

* Banks
Xfast vout vref clk_fast vin_fast 0
+ fp0 fp1 fp2 fp3 fp4 fp5 fp6 fp7 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 comparator_bank
Xeco vout vref clk_eco vin_eco 0
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7 comparator_bank

* Latches as in use
XLf0 fn0 fp0 fq0 fqb0 vin_fast 0 sr_latch
XLf1 fn1 fp1 fq1 fqb1 vin_fast 0 sr_latch
XLf2 fn2 fp2 fq2 fqb2 vin_fast 0 sr_latch
XLf3 fn3 fp3 fq3 fqb3 vin_fast 0 sr_latch
XLf4 fn4 fp4 fq4 fqb4 vin_fast 0 sr_latch
XLf5 fn5 fp5 fq5 fqb5 vin_fast 0 sr_latch
XLf6 fn6 fp6 fq6 fqb6 vin_fast 0 sr_latch
XLf7 fn7 fp7 fq7 fqb7 vin_fast 0 sr_latch
XLe0 en0 ep0 eq0 eqb0 vin_eco 0 sr_latch
XLe1 en1 ep1 eq1 eqb1 vin_eco 0 sr_latch
XLe2 en2 ep2 eq2 eqb2 vin_eco 0 sr_latch
XLe3 en3 ep3 eq3 eqb3 vin_eco 0 sr_latch
XLe4 en4 ep4 eq4 eqb4 vin_eco 0 sr_latch
XLe5 en5 ep5 eq5 eqb5 vin_eco 0 sr_latch
XLe6 en6 ep6 eq6 eqb6 vin_eco 0 sr_latch
XLe7 en7 ep7 eq7 eqb7 vin_eco 0 sr_latch

* Start the timed latch reset so that its first set can be timed
.ic v(dq)=0 v(dqb)={vdd}

.control
save clk_dut dutn dq vin_fast i(vfast) i(veco) i(vclk_fast) i(vclk_eco)
tran 50p 162n
let half = v(vin_fast)[0] / 2
meas tran t_clk when v(clk_dut)=half rise=1
meas tran t_out when v(dutn)=half fall=1
meas tran t_q when v(dq)=half rise=1
meas tran t_clk3 when v(clk_dut)=half rise=3
meas tran t_out3 when v(dutn)=half fall=3
* Average the bank currents over three economy cycles
meas tran i_fast avg i(vfast) from=42n to=162n
meas tran i_eco avg i(veco) from=42n to=162n
* The clock sources charge the pin on rising edges only, as a buffer would from its supply
let qin_fast = -i(vclk_fast) * (-i(vclk_fast) gt 0)
let qin_eco = -i(vclk_eco) * (-i(vclk_eco) gt 0)
meas tran i_clk_fast avg qin_fast from=42n to=162n
meas tran i_clk_eco avg qin_eco from=42n to=162n
let decision = (t_out3 - t_clk3) * 1e9
let latch = (t_q - t_clk) * 1e9
let iq_fast = -i_fast * 1e6
let iq_eco = -i_eco * 1e6
echo "decision_ns = $&decision"
echo "latch_ns = $&latch"
echo "bank_iq_fast_ua = $&iq_fast"
echo "bank_iq_eco_ua = $&iq_eco"

* Charge the clock pin takes, as current from the clock buffer's supply
let clk_fast = i_clk_fast * 1e6
let clk_eco = i_clk_eco * 1e6
echo "bank_clk_fast_ua = $&clk_fast"
echo "bank_clk_eco_ua = $&clk_eco"
.endc

.end
