Run time of the bank testbenches
================================

What failed
-----------

A 162 ns decision run of two banks took 7.5 minutes with a 5 ps print step.

Cause
-----

Each rppd unit is an r3_cmc device with its own thermal node, and a bank holds 360 of them.
The resistors took about 60 % of the run time, and the 5 ps step forced 32,000 time points.

Fix
---

The testbenches use a 100 ps step and let the simulator refine around the clock edges. The
decision time moved by 1 ps. The threshold ramp runs at 2 mV a cycle, so one typical run of
the threshold testbench takes about four minutes.
