StrongARM offset from the latch load
====================================

What failed
-----------

With its regenerating nodes wired straight to the SR latch, a single StrongARM fed from stiff
sources tripped at +14 mV instead of 0 mV (typical corner, 2.5 mV steps).

Cause
-----

A NAND input loads its node by a different amount in each latch state. With q low, the set
input sees an NMOS whose channel is on, while the reset input sees an NMOS whose channel
floats. The outp node is then lighter than outn, falls first, and the comparator favours
"vout below".

Fix
---

The regenerating nodes (xp, xn) now drive two equal inverters each, and the buffered outputs
(outp, outn) drive the latch. The same stiff-source run then trips between -1.2 and +1.4 mV.
If you change the buffers, keep the first inverter of both sides identical.
