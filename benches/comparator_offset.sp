* Comparator 4 input offset

.include $ROOT/ip/comparator_bank.spice

* Probe level about vref
.param dv = 0

* Supply
Vvin vin 0 {vdd}

* Reference, 0.9 V behind 50 ohm
Vref_src vref_src 0 0.9
Rref vref_src vref 50

* Output domain, held at vref + dv
Vout_src vout_src vref_src {dv}
Rout vout_src vout 50
Cdecap vout 0 1n

* Clock, 100 MHz, 80 ps edges
Vclk clk_src 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
Rclk clk_src clk 50

* Clock wiring
* The kickback dummies put many sources and drains on clk, which needs a little capacitance
* there to avoid a timestep too small.
Cclk clk 0 20f

* Bank
* Every comparator stays in place so that comparator 4 sees the kickback of its neighbours.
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
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
.ic v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd} v(qb6)={vdd} v(qb7)={vdd}

.control
save vin q4

* Bisect the trip of comparator 4
* Each probe holds vout at one level for four clock cycles and reads the latch after the
* fourth decision, so the kickback residue on the taps builds up as in use. The search
* spans 32 mV either side of the +6 mV threshold, and a sample whose trip lies outside
* prints no figure.
* The search bounds are shell variables, because every tran opens a new plot.
set lo_bound = -26
set hi_bound = 38
set lo = $lo_bound
set hi = $hi_bound
set lo_moved = 0
set hi_moved = 0
repeat 8
  let probe = ($lo + $hi) / 2
  let probe_v = probe / 1000
  alterparam dv = $&probe_v
  reset
  tran 100p 39.5n
  meas tran q_end find v(q4) at=39.4n
  if q_end gt v(vin)[0] / 2
    set hi = "$&probe"
    set hi_moved = 1
  else
    set lo = "$&probe"
    set lo_moved = 1
  end
end

* Probe a bound only if the search never left it
* A probe that moved a bound has already shown the trip on its inner side, so two runs are
* saved on every sample whose trip lies inside.
set inside = 1
foreach side 0 1
  if $side eq 0
    let moved = $lo_moved
  else
    let moved = $hi_moved
  end
  if moved eq 0
    let probe = $lo_bound + $side * ($hi_bound - $lo_bound)
    let probe_v = probe / 1000
    alterparam dv = $&probe_v
    reset
    tran 100p 39.5n
    meas tran q_end find v(q4) at=39.4n
    let above = q_end gt v(vin)[0] / 2
    if above ne $side
      set inside = 0
    end
  end
end
if $inside
  let offset = ($lo + $hi) / 2 - 6
  echo "offset_mv = $&offset"
else
  echo "trip outside -26 to +38 mV"
end
.endc

.end
