False latch set during precharge
================================

What failed
-----------

With all four precharge devices at 0.4 um by 0.4 um, the 25 MHz section of the threshold
testbench read one comparator far from its threshold at the slow corner (-28.7 mV for the
-16 mV comparator) and at the fast corner (-12.4 mV for the -6 mV comparator). The
100 MHz section of the same runs was within 1.4 mV at slow.

Cause
-----

The latch set in the middle of a cycle, at the falling clock edge, while vout was more than
10 mV below the threshold. After a long evaluation dn and dp sit at 0 V. When precharge
starts, the losing regenerating node (xp, say) rises and turns on the latch NMOS on the other
side, which is now 1.6 um2 and connects xn to dn. If dn is still low, xn shares its charge
with dn and dips far enough for the output buffer to pulse outn low while outp is still low.
The NAND latch then keeps q set.

Fix
---

The d precharge devices are 1 um by 0.26 um again, about three times as strong as the x
precharge devices, so that dn and dp rise ahead of the regenerating nodes. The x devices stay
at 0.4 um square for the offset. The fast corner then read all eight thresholds within
1.65 mV at 25 MHz.

The +64 mV comparator at the slow corner
----------------------------------------

The 25 MHz section of the slow run then read the +64 mV comparator near +35 mV. This was
no false set. The testbench took the second rise of each latch over the whole run as its
25 MHz trip. In the 100 MHz section that latch rose, fell and rose again within one cycle
while vout sat within 0.5 mV of its threshold, because a decision that slow pulls both outputs
low for a moment. Its second rise was therefore at 906 ns, and the edge computed from it
fell in the +32 mV window of the 100 MHz ramp. A run of the same sizes with the latch
nodes saved showed the 25 MHz set at +62.4 mV and no set in between.

The testbench now searches each 25 MHz trip from the start of that section. The same
sizes then read +61.4 mV at 25 MHz at the slow corner, and the final sizes +60.5 mV.
