Mean error at full load on the merged tree
==========================================

What failed
-----------

The first sign-off of the tree with the drawn bank in the loop, the routed solver's en delays
and the registered mode pins (``.ci/run`` on commit 353392c) gave a mean error of 44.5 mV at
the slow corner and 22.4 mV at typical, both at 4.5 mA and vref 0.8 V, against the
specification's 15 mV. The same runs had given 10.5 and 5.5 mV on the schematic bank with the
pre-layout delays, and 14.8 mV at slow on the extracted bank with the pre-layout delays. In the
same sign-off settle_fast rose to 10, 10 and 11 cycles.

Cause
-----

Not found yet. The three changes entered the loop together, and no run separates them. The
routed en delay (1.49 ns at slow against 0.335 ns before) raises the update fraction of the
cycle, which the loop-delay term was set for (α_s 0.25), and at vref 0.8 V and 4.5 mA most of
the array is on, so the loop gain is highest there.

Fix
---

Not made. The next runs are the regulation bench at slow, 4.5 mA and vref 0.8 V with each
change taken out in turn, and the model with the routed update time. The row is pending.
