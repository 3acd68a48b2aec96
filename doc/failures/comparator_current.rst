Bank current above its budget
=============================

What failed
-----------

The budget for the eight comparators and their latches is 70 uA at 100 MHz and 18 uA at
25 MHz. The first bank took 73.2 and 18.9 uA at the typical corner. After the first offset
fix it took 97.0 and 24.3 uA, and the clock pin took another 64.0 and 16.0 uA.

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

Second offset fix
-----------------

The second offset fix (16 um by 0.4 um input devices and dummies, 1 um tail, latch NMOS back at
1.6 um2) raised the bank to 134.0 uA at 100 MHz and 33.7 uA at 25 MHz at the typical corner,
and the clock pin to 112.5 and 28.3 uA (127.5, 32.3, 103.8 and 26.0 uA at slow), from
``signoff sim signoff/ldo.toml strongarm_decision --corner CORNER`` on the schematic with
0.4 um x precharge devices. An 8 um by 0.5 um latch NMOS had taken the bank to 192.0 uA.

The extracted bank adds about 200 fF of wiring on clk and 20 to 27 fF on each integrating
and regenerating node, and the x precharge devices are now 1 um wide. The same testbench
with the extracted bank (final sizes, typical corner) gives 269.3 uA at 100 MHz and 68.6 uA
at 25 MHz for the bank, and 152.2 and 38.3 uA for the clock pin.

Open
----

The budget is not met. Against the quiescent total of 876 uA in fast mode and 223 uA in
economy mode, the extracted bank and its clock pin add about 260 and 66 uA, which puts fast
mode near 1.14 mA, over the specification's 1 mA, and economy mode near 289 uA. Most of
the increase is the wiring of the drawn cell, whose tracks span the whole cell width. A
shorter cell, and a double-tail comparator that lets the latch and the input devices
shrink, are the candidates.

Redrawn bank
------------

The cell was redrawn for speed (see the note on the extracted bank answering after clk_cmp),
which cut the bank's wiring from 2.02 to 1.52 pF and the clock's from 174 to 122 fF. The tail
grew to 2 um and the timed buffer devices grew too. ``signoff sim signoff/ldo.toml
strongarm_decision --corner typ`` then gives these currents at 100 MHz and 25 MHz.

=============================  ==============  =============  ==================  =================
Bank                           Bank, 100 MHz   Bank, 25 MHz   Clock pin, 100 MHz  Clock pin, 25 MHz
=============================  ==============  =============  ==================  =================
first drawn, extracted         236.2 uA        59.9 uA        116.0 uA            29.2 uA
redrawn, extracted             196.4 uA        49.9 uA        108.1 uA            27.1 uA
same sizes, schematic          123.5 uA        31.0 uA        87.0 uA             21.8 uA
=============================  ==============  =============  ==================  =================

The schematic row is the same command with ``--schematic``. The drawn bank still adds about
93 uA at 100 MHz over its schematic. Most of it is the Metal2 stubs that cross the channel
between the NMOS and PMOS rows on dn, dp, xn and xp (18 to 19 fF each a comparator).
