Solver timing
=============

In the first cut the comparator word was registered at clk_cmp and the timed
path held the ones count, the table select and a 14-bit add. STA on the
synthesized netlist gave a solve slack of -3.7 ns at typical against a 2 ns
window, and the history path from clk_upd to clk_cmp (the α_s product and two
more adds) took 5.9 ns. Every table and history register that fed the add was
launched by clk_cmp, so the heavy arithmetic landed in the window.

The solver was then rebuilt so that all arithmetic starts from registers loaded
at clk_upd and has a whole cycle, with the nine saturated candidates computed
ahead. The window still held the count, a 9:1 select of k and the thermometer
decode. On the unsized netlist the solve slack was -2.09 ns at typical, -3.53 ns
at slow and -1.10 ns at fast, and the history path missed by 3.77 ns at slow.
abc built the count as a chain of XOR gates, and the select lines drove up to 19
loads with unit-drive cells. ORFS's speed script for abc gave -0.8 ns at typical
and -1.7 ns at slow at twice the cell count.

The steps below were then run in order. Every figure comes from ``flow/sta.tcl``
with the 5 % derate and the provisional windows of 1.2 to 3.2 ns (typ), 1.5 to
4.6 ns (slow) and 0.9 to 2.6 ns (fast).

==  =============================================  =====  ======================  ======================
#   Change                                         Cells  Solve slack (ns)        History slack (ns)
                                                          typ / slow / fast       typ / slow / fast
==  =============================================  =====  ======================  ======================
1   candidates decoded ahead, code picked by the   3243   -0.13 / -0.25 / 0.29    0.84 / -4.20 / 3.87
    sorted word, Sklansky and carry-save adders
2   abc buffering and sizing against the en load   3332   -0.17 / -0.30 / 0.26    2.53 / -1.56 / 5.04
3   history arithmetic in carry-save form          3931   -0.07 / -0.14 / 0.34    4.05 / 0.77 / 6.05
4   select mapped as its own module for speed      4483   0.60 / 0.90 / 0.76      3.73 / 0.28 / 5.85
==  =============================================  =====  ======================  ======================

Step 1 moved the thermometer decode of every candidate out of the window. The
count is taken as a sorted word (at least j comparators high), and because the
candidate codes never rise with the count, the sorted word selects a code with
one AND-OR level per en bit. The history path then grew by the decode and missed
by 4.2 ns at slow, mostly through three carry chains in series (k[n-1] - k[n-2],
the product and the base).

Step 3 removed two of the three chains. k[n-2] w is registered a cycle ahead, the
product is a carry-save tree, and its rounding carry is taken from the ten
fraction bits alone. The base stays in carry-save form, so each candidate has a
single carry chain.

Steps 1 to 3 still missed the window at slow, because abc applies one delay
target to every path of a module and sized for the long history path. Step 4
keeps the count and select in their own module (``solver_select``), read with
``--keep-hierarchy`` and mapped with a 300 ps target before the netlist is
flattened.

Sizing with OpenROAD's ``repair_timing`` on the netlist of step 2 was also
tried at slow. Without placement it could not build buffer trees
(``makeBufferedNet`` failed on most nets) and ended at -1.31 ns, so it is not
used.

The timing is now met at every corner with the provisional windows. The cost is
the cell count, which rose from 2,552 to 4,483, above the aim of about 3,000.
