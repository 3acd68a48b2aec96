Comparator offset above the limit
=================================

What failed
-----------

Four mismatch samples of comparator 4 in the first bank (typical corner, seeds 1 to 4) gave
a sigma of 6.25 mV, above the specification's 5 mV and the 3.5 mV design target. After the
ladder was rebuilt, ten samples gave about 8 mV, and three of them fell outside the -10 to
+26 mV sweep.

With the latch NMOS at 1.6 um2 the 30-sample run gave 5.79 mV over 29 samples, and sample 18
tripped outside the sweep. Larger devices (input pair 16 um by 0.4 um, latch NMOS 8 um by
0.5 um, 4 um tail) still gave 5.70 mV, with a mean of +1.98 mV and samples from -8.1 to
+18.6 mV.

Cause
-----

The ladder was ruled out first. With mismatch switched off on every rppd and capacitor
(mm_ok=0), ten samples still gave 7.9 mV, so the offset comes from the transistors.

A single strongarm was then run with a 10 mV source in series with the gate of one device
at a time, from 5 kOhm and 150 fF sources, and the trip was bisected to 0.16 mV. The table
gives the trip shift as a fraction of 10 mV, and the threshold sigma of one device from the
kit's mismatch model (3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root of the
gate area).

=============================  ===============  ===============  ===========
Device                         4 um tail        1 um tail        Sigma
=============================  ===============  ===============  ===========
input pair (16 by 0.4 um)      0.77             0.79             1.5 mV
latch NMOS                     1.12 (8 by 0.5)  0.56 (4 by 0.4)  2.0, 3.1 mV
latch PMOS (2 by 0.4 um)       0.15             0.02             2.5 mV
precharge of x and d           under 0.01       under 0.01
first buffer PMOS              0.04             0.01             5.0 mV
=============================  ===============  ===============  ===========

The latch NMOS refers its mismatch to the input at a weight near one as long as the tail
is strong, because the latch starts to regenerate before the input pair has built much of
a difference on dn and dp. A larger latch NMOS barely helps, since its weight grows with
its width. In sample 18 the two latch NMOS of comparator 4 are drawn 1.1 and 2.0 sigma
apart in opposite directions.

Fix
---

- The tail is 1 um wide in one finger. The integration then lasts longer, the latch NMOS
  weight falls to 0.56, and the decision takes 0.61 ns at typical and 1.02 ns at the slow
  corner (latch set at 1.19 ns, against clk_cmp at 1.52 ns).
- The latch NMOS is back to 4 um by 0.4 um, which costs less switched current and does not
  set the latch falsely (see the precharge note).
- The input pair stays at 16 um by 0.4 um in four fingers, with dummies of the same size.
- The arm capacitors are 300 fF, because the larger input devices pushed the outer
  thresholds out of place with 150 fF (see the kickback note).
- The x precharge devices became 1 um by 0.4 um for the extracted bank at the slow corner
  (see the note on the offset of the extracted bank).

Results
-------

Comparator 4 of the bank, 30 fixed-seed samples at the typical corner.

=======================================  ========  ========  ================  =======
Sizes                                    Sigma     Mean      Range             Samples
=======================================  ========  ========  ================  =======
16 by 0.4 um pair, 4 um tail, schematic  5.70 mV   +1.98 mV  -8.1 to +18.6 mV  30
1 um tail, 150 fF arms, schematic        4.16 mV   +1.48 mV  -6.1 to +12.4 mV  30
1 um tail, 300 fF arms, schematic        3.65 mV   +1.35 mV  -5.9 to +10.6 mV  30
final sizes, extracted bank              3.05 mV   +1.98 mV  -3.4 to +9.9 mV   30
=======================================  ========  ========  ================  =======

Every sample tripped inside the -26 to +38 mV search. A sample took about 21 s of CPU time
on the schematic and 41 s on the extracted bank. The schematic rows come from::

    signoff sim signoff/ldo.toml comparator_offset --corner typ --samples 30 -j 2 --schematic

and the extracted row from ``signoff run signoff/comparator_bank.toml -j 2``. The
schematic rows were run before the vout string was widened to 4 um.
