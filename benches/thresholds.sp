* Comparator bank thresholds at both clock rates

.include $ROOT/ip/comparator_bank.spice

* Supply
Vvin vin 0 {vdd}

* Reference, 0.9 V behind 50 ohm
Vref_src vref_src 0 0.9
Rref vref_src vref 50

* Output domain ramp
* Near each nominal threshold the ramp rises 0.5 mV a cycle, so that eleven sampling edges
* see -2.5 to +2.5 mV about it. It jumps to the next threshold within one cycle. The
* 100 MHz section runs from 0 to 1010 ns and the 25 MHz section from 1010 ns to 5040 ns.
* The 1 ohm source into the 1 nF decap follows within 1 ns. Thresholds are read against
* the vout and vref pins.
Vout_step vout_src vref_src pwl(
+ 0n -90m 30n -90m 40n -66.75m 150n -61.25m 160n -34.75m 270n -29.25m
+ 280n -18.75m 390n -13.25m 400n -8.75m 510n -3.25m 520n 3.25m 630n 8.75m
+ 640n 13.25m 750n 18.75m 760n 29.25m 870n 34.75m 880n 61.25m 990n 66.75m
+ 1000n 90m 1010n -90m 1130n -90m 1170n -66.75m 1610n -61.25m 1650n -34.75m
+ 2090n -29.25m 2130n -18.75m 2570n -13.25m 2610n -8.75m 3050n -3.25m 3090n 3.25m
+ 3530n 8.75m 3570n 13.25m 4010n 18.75m 4050n 29.25m 4490n 34.75m 4530n 61.25m
+ 4970n 66.75m 5010n 90m)
Rout vout_src vout 1
Cdecap vout 0 1n

* Clock, 80 ps edges behind 50 ohm
* 101 cycles at 100 MHz, then 101 cycles at 25 MHz.
Vclk_fast clk_src clk_mid pulse(0 {vdd} 5n 80p 80p 4.92n 10n 101)
Vclk_eco clk_mid 0 pulse(0 {vdd} 1030n 80p 80p 19.92n 40n 101)
Rclk clk_src clk 50

* Clock wiring
* Without it the kickback dummies, whose sources and drains all sit on clk, stopped the
* 25 MHz run with a timestep too small.
Cclk clk 0 20f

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
tran 100p 5040n 0 0.5n
let half = v(vin)[0] / 2
let vd = (v(vout) - v(vref)) * 1000

* Nominal thresholds, mV
let nominal = vector(8)
let nominal[0] = -64
let nominal[1] = -32
let nominal[2] = -16
let nominal[3] = -6
let nominal[4] = 6
let nominal[5] = 16
let nominal[6] = 32
let nominal[7] = 64

* Read each trip at the sampling edge before its latch set
* The trip lies between this edge and the one before, 0.5 mV lower, so half a step is
* taken off.
let error_max = 0
foreach i 0 1 2 3 4 5 6 7
  meas tran t_set when v(q$i)=half rise=1
  let t_edge = 5e-9 + floor((t_set - 5e-9) / 10e-9) * 10e-9
  meas tran vd_edge find vd at=t_edge
  let th = vd_edge - 0.25
  echo "th{$i}_mv = $&th"
  let error = abs(th - nominal[$i])
  if error > error_max
    let error_max = error
  end
end
echo "th_error_max_mv = $&error_max"

* Same for the 25 MHz section
let error_max = 0
foreach i 0 1 2 3 4 5 6 7
  meas tran t_set when v(q$i)=half rise=2
  let t_edge = 1030e-9 + floor((t_set - 1030e-9) / 40e-9) * 40e-9
  meas tran vd_edge find vd at=t_edge
  let th = vd_edge - 0.25
  echo "th{$i}_eco_mv = $&th"
  let error = abs(th - nominal[$i])
  if error > error_max
    let error_max = error
  end
end
echo "th_error_max_eco_mv = $&error_max"
.endc

.end
