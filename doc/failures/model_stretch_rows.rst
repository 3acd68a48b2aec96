Model stretch rows
==================

What failed
-----------

The two stretch rows on the model are missed. The mean settling over 16 phases of the
fast-mode step is 3.88, 4.69 and 6.81 cycles at typ, slow and fast against 3.5, and the
ripple at 2 mA is 20.5 and 24.0 mV at typ and fast against 20 mV (``signoff sim
signoff/ldo.toml model --corner CORNER``).

Cause
-----

The rows are taken with the comparator offsets (one draw of 3.93 mV sigma) and noise
(1.3 to 1.6 mV rms) in the model. Without them the mean settling is 3.94, 5.00 and 3.06
cycles and the ripple 15.1, 0.0 and 17.2 mV. The draw puts -3.1 mV on comparator 3 and
+2.1 mV on comparator 4, so the dead zone at typical runs from -8.1 to +9.6 mV instead of
-4.9 to +7.6 mV. The output drifts across a zone 5 mV wider before k moves, which adds
ripple, and at the fast corner, where one unit moves vout by about 4 mV a cycle, it leaves
some phases outside the 10 mV band to the end of the hold. The nominal figures themselves
sit near the limits because of the spread of r and α_t under one word that the solver notes
describe.

Fix
---

None yet. Stretch rows gate nothing. The way past them is the specification's later gain
tracking, or a comparator bank with a smaller offset.
