* Comparator bank thresholds at both clock rates

.include $ROOT/ip/comparator_bank.spice

* Supply
Vvin vin 0 {vdd}

* Reference behind 50 ohm
.param vref_v = 0.9
Vref_src vref_src 0 {vref_v}
Rref vref_src vref 50

* Output domain ramp
* vout rises from 84 mV below vref to 84 mV above it, 0.5 mV a cycle at 100 MHz (30 to
* 3390 ns) and 1 mV a cycle at 25 MHz (3480 to 10200 ns), so that every threshold is read
* however far mismatch moves it. The thresholds scale with vref, so the ramp spans the
* outer pair up to vref 1.18 V. The 1 ohm source into the 1 nF decap follows within 1 ns.
* Thresholds are read against the vout and vref pins.
Vout_step vout_src vref_src pwl(0n -84m 30n -84m 3390n 84m 3400n -84m 3480n -84m 10200n 84m)
Rout vout_src vout 1
Cdecap vout 0 1n

* Clock, 80 ps edges behind 50 ohm
* 340 cycles at 100 MHz, then 172 cycles at 25 MHz.
Vclk_fast clk_src clk_mid pulse(0 {vdd} 5n 80p 80p 4.92n 10n 340)
Vclk_eco clk_mid 0 pulse(0 {vdd} 3440n 80p 80p 19.92n 40n 172)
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
save vin vout vref vref_src q0 q1 q2 q3 q4 q5 q6 q7
tran 100p 10240n 0 0.5n
let half = v(vin)[0] / 2
let vd = (v(vout) - v(vref)) * 1000

* Current into the vref pin, 100 MHz section
let i_ref = (v(vref_src) - v(vref)) / 50
meas tran i_ref_avg avg i_ref from=30n to=3390n
let vref_pin = i_ref_avg * 1e6
echo "vref_pin_ua = $&vref_pin"

* Nominal thresholds, mV, scaled from vref 0.9 V to the pin's level
meas tran vref_pin_v avg v(vref) from=30n to=3390n
let scale = vref_pin_v / 0.9
let nominal = vector(8)
let nominal[0] = -64 * scale
let nominal[1] = -32 * scale
let nominal[2] = -16 * scale
let nominal[3] = -6 * scale
let nominal[4] = 6 * scale
let nominal[5] = 16 * scale
let nominal[6] = 32 * scale
let nominal[7] = 64 * scale

* Read each trip at the sampling edge before its latch set
* The trip lies between this edge and the one before, 0.5 mV lower, so half a step is
* taken off.
let error_max = 0
let held_max = 0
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

  * Held decision, from the first edge after which the latch stays set
  * A slow decision can pull both comparator outputs low for a moment, which sets the
  * latch briefly before the decision itself turns. The section's end is held high, so
  * that the ramp's return is no fall.
  let q_section = v(q$i) + (time gt 3390n) * v(vin)
  let t_fall = 0
  meas tran t_fall when q_section=half fall=last
  let th_held = th
  if t_fall > t_set
    let t_edge = 5e-9 + (floor((t_fall - 5e-9) / 10e-9) + 1) * 10e-9
    meas tran vd_edge find vd at=t_edge
    let th_held = vd_edge - 0.25
  end
  echo "th{$i}_held_mv = $&th_held"
  let error = abs(th_held - nominal[$i])
  if error > held_max
    let held_max = error
  end
end
echo "th_error_max_mv = $&error_max"
echo "th_held_error_max_mv = $&held_max"

* Same for the 25 MHz section, in 1 mV steps
* The search starts with the section, because a latch that toggles near its threshold
* rises more than once in the 100 MHz section.
let error_max = 0
let held_max = 0
foreach i 0 1 2 3 4 5 6 7
  meas tran t_set when v(q$i)=half rise=1 td=3400n
  let t_edge = 3440e-9 + floor((t_set - 3440e-9) / 40e-9) * 40e-9
  meas tran vd_edge find vd at=t_edge
  let th = vd_edge - 0.5
  echo "th{$i}_eco_mv = $&th"
  let error = abs(th - nominal[$i])
  if error > error_max
    let error_max = error
  end

  * Held decision
  let t_fall = 0
  meas tran t_fall when v(q$i)=half fall=last
  let th_held = th
  if t_fall > t_set
    let t_edge = 3440e-9 + (floor((t_fall - 3440e-9) / 40e-9) + 1) * 40e-9
    meas tran vd_edge find vd at=t_edge
    let th_held = vd_edge - 0.5
  end
  echo "th{$i}_held_eco_mv = $&th_held"
  let error = abs(th_held - nominal[$i])
  if error > held_max
    let held_max = error
  end
end
echo "th_error_max_eco_mv = $&error_max"
echo "th_held_error_max_eco_mv = $&held_max"
.endc

.end
