Kickback on the ladder taps
===========================

What failed
-----------

The first bank tripped tens of millivolts away from its nominal thresholds in the threshold
testbench, and some comparators never tripped inside the -82 to +82 mV sweep.

Cause
-----

The input pair draws its channel charge (about 9 fC a device) from the tap at every rising
clock edge and returns it during precharge. With only the gate on a 5 kOhm tap, the tap dipped
by about 300 mV and the two inputs of a comparator dipped by different amounts. Three effects
made the dips unequal:

- taps shared by several comparators, so one node took several kicks;
- adjacent taps one unit apart, so a neighbour's kick arrived almost undamped;
- a series chain of units on one input and a bare tap on the other, which respond differently
  within the 0.2 ns of integration even when their Thevenin resistances match.

Equal Thevenin resistance at the two taps of a pair, as first planned, is not enough. The
whole string responds to the kicks of all eight comparators.

Fix so far
----------

Every comparator now has its own taps, the taps are mirrored between the strings (the
comparator for -t uses the heights of the one for +t, swapped), and each input carries a
150 fF MIM capacitor to vss. All eight comparators then trip in order, but the thresholds are
still compressed towards zero (about -46 to +54 mV instead of -64 to +64 mV at the typical
corner). Eight 150 fF capacitors on one string recover through the common upper part of the
string with a time constant near 6 ns, so the taps do not fully settle between edges.

Open
----

The threshold error is not met. Options that were not tried: the same isolating resistor and
capacitor on every input, so that both inputs of a pair see the same network, and a sampling
switch that disconnects the taps while clk is high.
