Delay line slow at cold
=======================

What failed
-----------

At ss, 1.08 V and -40 C clk_upd came 5.62 ns after clk, against 3.92 ns at ss, 1.08 V and
125 C. The headers switch about 0.95 ns after clk_upd at that supply, so the update would have
landed near 6.6 ns, past the 6 ns that the specification allows at the slow corner.

Cause
-----

Two effects, both in weak inversion, where every mirror of the line runs:

- The mirror ratios were set by device width (a 0.3 um branch copying a 1 um diode, 0.68 um and
  2 um stage sources). Narrow and wide devices do not share a threshold, and the current ratio
  between them goes with exp(ΔVth / nU_T), so it shifted as the thermal voltage fell. The rising
  output edges of the PMOS-starved stages slowed by about half at -40 C.
- The reference was an rppd into a weak-inversion NMOS diode. Its gate voltage rose by 70 mV from
  125 C to -40 C and took 10 % of the current with it.

Restoring inverters after each starved stage, to take the switching threshold out of the stage
delay, made the spread worse (clk_upd 1.37 times later at cold), because the inverters
themselves slow down on a slow input ramp at cold.

Fix
---

Every mirror device is now made of equal fingers (0.4 um PMOS, 0.34 um NMOS) and sets its
ratio by the finger count. The rppd feeds a long NMOS diode (0.5/6 um), sized to sit near the
device's zero-temperature-coefficient point at its current, and a matched copy of that diode
feeds the PMOS reference. The line's supply current at typical fell from 38.0 to 37.5 uA in fast mode.

==================  =============  =============  =============  =============
Delay line, ns      clk_cmp, old   clk_upd, old   clk_cmp, new   clk_upd, new
==================  =============  =============  =============  =============
typ                 1.14           3.16           1.21           3.21
slow                1.52           3.92           1.59           3.99
fast                0.87           2.67           0.99           2.86
ss, 1.08 V, -40 C   2.25           5.62           2.00           4.78
==================  =============  =============  =============  =============

The new values at typ, slow and fast are those of ``make build`` (``build/delay_line/*/figures.json``),
and the cold one is from the crossings note. The solver's setup slack against the new windows is
0.57, 0.15 and 0.93 ns (typ, slow, fast).

A first version of the fix put clk_cmp 0.1 ns earlier at typical (1.05 ns). The loop then
settled into a 40 mV limit cycle after a start from reset at typical and fast, where the old
line regulated. Saving the comparator outputs showed why: in the loop a comparator whose input is
a few millivolts from its threshold changes its output up to 1.39 ns after clk (1.0 ns after the
buffered clock), with short glitches on its neighbours before that. The old line sampled at
1.47 ns after clk and the first fix at 1.37 ns, in the middle of that edge. The finger counts of
stages 2 and 4 were then set so that clk_cmp lands a little later than the old line's at every
corner.

Limits left
-----------

The comparator outputs settle only about 0.1 ns before clk_cmp at typical. This is a property of
the comparator bank in the loop, which the latch time of strongarm_decision (0.4 to 0.7 ns at
typical, with 1 mV of input and no ladder) does not show. With ss transistors and bcs resistors
the window from clk_cmp to clk_upd falls to about 2.0 ns, below the 2.25 ns that the solver's
slow-corner path needs, because the bias current scales with 1/R while the logic does not. Both
are listed in the crossings note. The window has since been rebuilt from minimum-length
inverters, which takes the resistor out of it (Delay line spread over the corners). The mirrors
and the reference above now set clk_cmp alone.

