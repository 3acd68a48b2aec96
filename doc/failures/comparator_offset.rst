Comparator offset above the limit
=================================

What failed
-----------

Four mismatch samples of comparator 4 in the first bank (typical corner, seeds 1 to 4) gave
a sigma of 6.25 mV, above the specification's 5 mV and the 3.5 mV design target. After the
ladder was rebuilt, ten samples gave about 8 mV, and three of them fell outside the -10 to
+26 mV sweep.

Cause
-----

The ladder was ruled out first. With mismatch switched off on every rppd and capacitor
(mm_ok=0), ten samples still gave 7.9 mV, so the offset comes from the transistors.

A single strongarm was then run with a 10 mV source in series with the gate of one device
at a time, from 5 kOhm and 150 fF sources. The trip moved by the following fraction of
10 mV.

=============================  ============  ==============
Device                         First cut     Weight
=============================  ============  ==============
input pair (6 by 0.6 um)       0.89          reference
latch NMOS (2 by 0.13 um)      1.22          1.4
latch PMOS (2 by 0.13 um)      0.16          0.2
precharge of x (1 by 0.13 um)  -0.34         0.4
precharge of d (1 by 0.13 um)  -0.51         0.6
buffer PMOS (0.75 by 0.13 um)  0.17          0.2
kickback dummy                 0.00          0
=============================  ============  ==============

The latch NMOS refers its mismatch to the input with a weight above one, and its area is a
fourteenth of the input device. The precharge devices overlap the tail switch while clk
rises, so their threshold mismatch moves the moment they let go. These readings come from a
0.5 mV ramp and differ by about 0.1 between runs, which is enough to rank the devices but
not to fine-tune them.

Fix
---

- The latch NMOS is 4 um by 0.4 um (1.6 um2), in two fingers with the regenerating node on
  the shared drain.
- The x precharge devices are 0.4 um by 0.4 um, and their weight fell to under 0.1. The d
  precharge devices went the same way at first, but must stay stronger than the x devices
  (1 um by 0.26 um) to avoid a false latch set (see the precharge note).
- The latch PMOS is 0.2 um long and the first buffer PMOS 0.26 um long.

Ten samples with all four precharge devices at 0.4 um square then gave 6.5 mV, all inside
the sweep. The sweep now spans -20 to +34 mV.

The final 30-sample run (typical corner, seeds 1 to 30) gave a sigma of 5.79 mV and a mean of
+2.3 mV over 29 samples, from -9.9 to +12.9 mV. Sample 18 found no trip inside the sweep, so
the row is not measured until it is understood.

Open
----

The 5 mV limit is not met. The latch NMOS still dominates, and a larger one costs current
(the bank is already above its budget, see the current note). The next step is a dynamic
preamplifier in front of the latch (a double-tail comparator), whose gain divides the latch
mismatch. It needs an inverted clock in each comparator.
