* Ladder lag seen by the comparators

.include $ROOT/ip/comparator_bank.spice

* Supply
Vvin vin 0 {vdd}

* Reference, 0.9 V behind 50 ohm
Vref_src vref_src 0 0.9
Rref vref_src vref 50

* Output domain
* vout steps 20 mV up 3 ns before the sampling edge at 115 ns, with a 0.2 ns edge, from a
* 1 ohm source and no decap, so that only the ladder slows it.
Vout_step vout_src vref_src pwl(0 0 111.9n 0 112.1n 20m)
Rout vout_src vout 1

* Clock at 100 MHz, 80 ps edges behind 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
Rclk clk_src clk 50
Cclk clk 0 20f

* Bank and latches as in use
Xbank vout vref clk vin 0
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 comparator_bank
XL0 outn0 outp0 q0 qb0 vin 0 sr_latch
XL1 outn1 outp1 q1 qb1 vin 0 sr_latch
XL2 outn2 outp2 q2 qb2 vin 0 sr_latch
XL3 outn3 outp3 q3 qb3 vin 0 sr_latch
XL4 outn4 outp4 q4 qb4 vin 0 sr_latch
XL5 outn5 outp5 q5 qb5 vin 0 sr_latch
XL6 outn6 outp6 q6 qb6 vin 0 sr_latch
XL7 outn7 outp7 q7 qb7 vin 0 sr_latch
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
.ic v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd} v(qb6)={vdd} v(qb7)={vdd}

.control
save vout vref xbank.sp0 xbank.sp1 xbank.sp2 xbank.sp3 xbank.sp4 xbank.sp5 xbank.sp6 xbank.sp7
save xbank.sn0 xbank.sn1 xbank.sn2 xbank.sn3 xbank.sn4 xbank.sn5 xbank.sn6 xbank.sn7 i(vout_step)
tran 20p 200n 0 50p

* Differential input of each comparator
foreach i 0 1 2 3 4 5 6 7
  let d$i = v(xbank.sp$i) - v(xbank.sn$i)
end

* Time constant as the time from the middle of the step's edge to 63.2 % of the change,
* between the input's level just before the step and its level at the end
foreach i 0 1 2 3 4 5 6 7
  meas tran before find d$i at=111.9n
  meas tran final find d$i at=194.95n
  let level = before + 0.632 * (final - before)
  meas tran t_cross when d$i=$&level rise=1 td=111.9n
  let lag = (t_cross - 112n) * 1e9
  echo "lag{$i}_ns = $&lag"
end

* Load of the vout string on vout, settled, over six whole cycles
meas tran string_v avg v(vout) from=135n to=195n
meas tran string_i avg i(vout_step) from=135n to=195n
let string = -string_v / string_i / 1000
echo "string_kohm = $&string"
.endc

.end
