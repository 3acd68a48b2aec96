* Comparator bank thresholds with the clock running

.include $ROOT/ip/comparator_bank.spice

* Supply
Vvin vin 0 {vdd}

* Reference, 0.9 V behind 50 ohm
Vref_src vref_src 0 0.9
Rref vref_src vref 50

* Output domain ramp
* The source sweeps from 82 mV below to 82 mV above vref at 2 mV a clock cycle into the
* 1 nF domain decap, which keeps one run near four minutes. Thresholds are read against the vout and vref pins, so the RC lag of
* the source does not enter.
Vout_src vout_src 0 pwl(0 0.818 20n 0.818 840n 0.982)
Rout vout_src vout 50
Cdecap vout 0 1n

* Clock, 100 MHz, 80 ps edges
Vclk clk_src 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
Rclk clk_src clk 50

* Bank
Xbank vout vref clk vin 0
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 comparator_bank

* Latches as in use
XL0 outn0 outp0 q0 qb0 vin 0 sr_latch
XL1 outn1 outp1 q1 qb1 vin 0 sr_latch
XL2 outn2 outp2 q2 qb2 vin 0 sr_latch
XL3 outn3 outp3 q3 qb3 vin 0 sr_latch
XL4 outn4 outp4 q4 qb4 vin 0 sr_latch
XL5 outn5 outp5 q5 qb5 vin 0 sr_latch
XL6 outn6 outp6 q6 qb6 vin 0 sr_latch
XL7 outn7 outp7 q7 qb7 vin 0 sr_latch

* Latch output wiring and logic input
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f

* Start every latch reset
* The operating point leaves a NAND latch at its metastable point, which could flip either way.
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
.ic v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd} v(qb6)={vdd} v(qb7)={vdd}

.control
save vin vout vref q0 q1 q2 q3 q4 q5 q6 q7
tran 100p 840n
let half = v(vin)[0] / 2
let vd = (v(vout) - v(vref)) * 1000

* Read each trip from its latch
* The trip lies between two samples 2 mV apart, so half a step is taken off the reading.
let nominal = vector(8)
let nominal[0] = -64
let nominal[1] = -32
let nominal[2] = -16
let nominal[3] = -6
let nominal[4] = 6
let nominal[5] = 16
let nominal[6] = 32
let nominal[7] = 64
let error_max = 0
foreach i 0 1 2 3 4 5 6 7
  meas tran t_trip when v(q$i)=half rise=1
  meas tran vd_trip find vd at=t_trip
  let th = vd_trip - 1
  echo "th{$i}_mv = $&th"
  let error = abs(th - nominal[$i])
  if error > error_max
    let error_max = error
  end
end
echo "th_error_max_mv = $&error_max"
.endc

.end
