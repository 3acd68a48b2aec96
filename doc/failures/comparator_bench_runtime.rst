Run time of the bank testbenches
================================

What failed
-----------

A 162 ns decision run of two banks took 7.5 minutes with a 5 ps print step, and one typical
run of the threshold testbench took about four minutes for a single clock rate. The bank is
also part of every regulator testbench.

Cause
-----

Each rppd is an r3_cmc device with its own thermal node, and the first bank held 360 of them
(two strings of 180 equal units plus series units). The resistors took about 60 % of the run
time, and the 5 ps step forced 32,000 time points.

Fix
---

Units that carry no tap are merged into one rppd a segment. Each string is now seven
segments at w = 2 um, and each of the 16 comparator inputs has one series arm, 30 resistors
in all. The testbenches use a 100 ps step and let the simulator refine around the clock
edges, which moved the decision time by 1 ps.

A merged segment has two contact heads, so the tap ratios were solved with the heads
included (35 ohm a segment at w = 2 um, typical). The heads do not scale with the body
across corners (31.8 ohm at slow, 37.2 ohm at fast), which moves a threshold by about
0.2 mV at slow and fast for every segment between its two taps. The string is 2 um wide so
that it is long enough (310 um) to keep that shift under 0.7 mV for the +-64 mV pair.

The threshold testbench runs both clock rates in one transient. It first swept only 2.5 mV
either side of each nominal threshold, which mismatch samples left behind, so it now ramps
vout once from -84 to +84 mV about vref at each rate, in 0.5 mV steps at 100 MHz and 1 mV
steps at 25 MHz. A typical run of the schematic bank takes about 3 minutes.

Timestep too small
------------------

With the kickback dummies on clk, the 25 MHz section of the threshold run stopped at a
sampling edge with a timestep too small. A 1 pF capacitor on vref did not help. 20 fF of
wiring capacitance on clk, which the real clock net has anyway, did.
