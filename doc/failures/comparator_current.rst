Bank current above its budget
=============================

What failed
-----------

The budget for the eight comparators and their latches is 70 uA at 100 MHz and 18 uA at
25 MHz. The first bank took 73.2 and 18.9 uA at the typical corner. After the offset fix it
takes 97.0 and 24.3 uA, and the clock pin takes another 64.0 and 16.0 uA.

=======  ==============  =============  ==================  =================
Corner   Bank, 100 MHz   Bank, 25 MHz   Clock pin, 100 MHz  Clock pin, 25 MHz
=======  ==============  =============  ==================  =================
typ      97.0 uA         24.3 uA        64.0 uA             16.0 uA
slow     91.3 uA         23.0 uA        59.4 uA             14.9 uA
fast     108.3 uA        27.1 uA        71.2 uA             17.9 uA
=======  ==============  =============  ==================  =================

Cause
-----

Almost all of the current is switched capacitance. The latch NMOS grew from 0.26 to 1.6 um2
for the offset, and its gate sits on the opposite regenerating node, which swings rail to
rail every cycle. The kickback dummies add about 0.8 pF of channel to clk, which the clock
buffer charges on every rising edge.

Fix so far
----------

The x precharge devices are smaller (0.4 um square) and fight the tail less while clk
rises, and the second buffer inverters are half their first size. That did not make up for
the latch NMOS.

Open
----

The budget is not met. The regulator's quiescent total (600 of 1000 uA in fast mode, 215 of
300 uA in economy mode in the first-cut budget) has room for the difference, but the
budget table must be changed before the bank is signed off at these figures. A double-tail
comparator would let the latch shrink back.
