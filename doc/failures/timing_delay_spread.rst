Delay line spread over the corners
==================================

The first delay line starved only the NMOS side of each inverter, with the PMOS side left at full strength. The next stage then switched near vin less one PMOS threshold rather than near vin/2, so the delay did not scale with vin the way the bias current does. clk_upd spread from 0.70 to 1.36 times its typical delay, and at the fast corner the window from clk_cmp to clk_upd was 1.38 ns (1.6 ns is needed) with the header update at about 2.76 ns (2.8 ns is needed).

Both sides of every stage are now starved, the PMOS side through a second mirror branch at 0.3 of the reference current. The spread is -16 % to +24 %, and the window is 1.80 ns at the fast corner.

Window against the solver's logic
---------------------------------

The starved line set clk_upd from a bias that follows 1/R, while the solver's logic does not
depend on the resistors. At ss, 1.08 V and 125 C with bcs passives its window from clk_cmp to
clk_upd fell to 2.05 ns against the slow corner's routed path of 2.25 ns. A window that must
stay 1.1 times the path at every corner and crossing has to spread the way the logic does.

Ten-stage chains of kit cells and of hand-drawn stages were compared in a deck outside the tree,
run with signoff sim at each corner, against a chain of nand2_1 with a fanout of three and
against the routed path's own ratios (typ/slow 0.63 and fast/slow 0.417 in OpenSTA):

=============================================  ========  =========  ===========
Stage                                          typ/slow  fast/slow  ff, 1.08 V,
                                                                    125 C/slow
=============================================  ========  =========  ===========
dlygate4sd1_1 (kit)                            0.62      0.41       0.62
three devices in series, 0.15 um wide          0.58      0.37       0.57
0.3 um inverter into two inv_1                 0.63      0.42       0.63
0.15 um inverter into two inv_1 gate loads     0.61      0.40       0.59
0.5 um long inverter                           0.63      0.43       0.78
nand2_1, fanout three (reference)              0.64      0.43       0.67
=============================================  ========  =========  ===========

Stacks of devices in series spread like no gate of the solver, and a stack with its gates tied
to the rails also had no operating point at ss and -40 C. The kit's delay gates drew too much
for the 40 uA budget, and so did 0.3 um inverters over a 2.3 ns window. The window is now eleven 0.15 um inverters, each loaded by the gates of two
inv_1, from a restored node of the clk_cmp driver to the clk_upd driver. The starved stages now
set clk_cmp alone, whose place follows the comparators rather than the logic.

The first two inverters of the clk_cmp driver are 0.3 um long. Long devices are faster at cold
(27 % at ss and 1.08 V from 125 C to -40 C for a 0.5 um inverter), which offsets the starved
stages, which are slower there. clk_upd at ss, 1.08 V moves by 0.18 ns from 125 C to -40 C,
where it moved by 0.79 ns.

clk_upd loads the line with 64 fF, the top level's wire and the solver's tree root, instead of
150 fF. clk_cmp loads it with 85 fF, since the solver's comparator registers now sit on the pin
without a tree (65 fF of pins and wire in the routed SPEF, and 20 fF of wire at the top level).
The line draws 36.2 uA at typical and 41.9 uA at the fast corner (it drew 37.5 and 44.0 uA),
so the fast corner stays above the 40 uA budget.

====================  =======  =======  =======  ========
Corner                clk_cmp  clk_upd  Window   Current
====================  =======  =======  =======  ========
typ                   1.27     2.64     1.37     36.2 uA
slow                  1.72     3.96     2.24     31.3 uA
fast                  0.99     1.89     0.90     41.9 uA
ss, 1.08 V, -40 C     1.92     4.14     2.23     31.2 uA
====================  =======  =======  =======  ========

Times are in ns after clk, from the delay_line runs of ``make build``
(``signoff sim build/delay_line/windows.toml delay_line --corner typ,slow,fast``, which also
runs the row update_clock_slow_cold at -40 and 125 C). The crossings are in the crossings note.
