Ladder lag
==========

What failed
-----------

With the solver structure chosen by the calculation, step_fast never settled at any corner
(22, 22 and 21 cycles at typical, slow and fast, droop 77.5, 80.1 and 52.3 mV). After each step
vout swung about ±30 mV with a period of four to six cycles, and k swung between 0 and 35
units, although the calculation gave 5, 6 and 5 cycles for the same solver.

Cause
-----

The comparator word was read against vout and vref at each clk_cmp edge of the typical
run (a copy of step_fast that also saves comp[7:0], clk_cmp and clk_upd). The solver did what
its model does with the word it got, but the word lagged vout. At 450 ns vout was 21.6 mV low
and the word still read the dead zone, one cycle after a 20 mV drop.

A deck that drives vout from a source, one level a cycle, showed the same lag with the
solver out of the loop, and showed it with the first-landing comparator too. The comparators
see vout through the vout string. Its c tap carries the four positive comparators, each
behind a 1.1 kOhm arm and a 150 fF arm capacitor beside its own gate and kickback dummy, and
sits 4.1 kOhm from vout. A 20 mV step of vout 3 ns before a sampling edge had reached only
part of comparator 4's input at the edge. ``benches/ladder_lag.sp`` prints the time constant
that leaves that share still to come.

==================================  =====================  ======================
Bank                                comparators 0 to 3     comparators 4 to 7
==================================  =====================  ======================
2 um vout string, 6.4 um2 inputs    2.81 ns                8.47 ns
4 um vout string, 3.6 um2 inputs    2.00 ns                3.78 ns
the same, 1 um weak tail            2.02 ns                3.85 ns
the same, extracted                 2.36 ns                4.75 ns
redrawn cell, 2 um tail, extracted  2.21 ns                4.36 ns
==================================  =====================  ======================

Every row is ``signoff sim signoff/ldo.toml ladder_lag --corner typ`` on the bank as listed,
the last two on the netlist extracted from ``layout/comparator_bank.py``. Before the tap channel
under the strings was spread to 1.2 um, the redrawn bank gave 4.50 ns for comparator 4, and
4.14 and 4.17 ns with the extracted capacitors of the inputs or of the ladder nodes left
out, so each group adds about 0.35 ns. At the slow corner that bank gave 2.58 and 5.38 ns,
against 2.30 and 4.60 ns for the schematic (``--corner slow``, with and without
``--schematic``).

The calculation, given the same lag on the comparator inputs (``lag_ns`` in
``ldo/model.py``), reproduces the failure: 9, 9 and 21 cycles with 5 ns on every comparator (4 phases), and
5, 7 and 9 cycles with 2.0 and 3.8 ns (16 phases).

First fix
---------

The vout string was made 4 um wide, which halves its resistance and keeps its ratios, because
the contact heads scale with the width. The arms of the vout string were lengthened so that
every input still saw 5.0 kOhm, and the kickback stayed common mode. This cost 22 uA more from
vout. With the first-landing comparator the thresholds stayed within 1.8 mV of nominal at
typical, and step_fast settled in 7, 5 and 7 cycles with droops of 64.0, 60.9 and 58.6 mV
before the solver's outer levels were changed (see the settling note). The remaining lag of
4.4 ns at typical and 5.2 ns at slow (comparator 4, extracted) still kept settle_fast above 6
cycles.

Fix
---

No tap that a comparator reads of vout is shared any longer, and none lies far from vout.
Both strings are 40.2 kOhm of 2 um rppd again. A negative threshold is a tap of the vref
string at h = 1 + th / vref, and a positive one a tap of the vout string at
h = vref / (vref + th), so every threshold is a ratio within one string. The other input of
each comparator is a tap of a twin: a copy of the string whose two ends both sit on the
other pin. A twin carries no current, so each of its taps rests at that pin's voltage, while
its network matches the string's. Every input then has a port of 2.9 kOhm at typical (the
tap's Thevenin resistance, 0.27 to 2.66 kOhm, and an arm) and its own MIM capacitor of about
30 fF, so that a kick reaches both inputs of a comparator alike.

The time constant is now read as the time from the middle of the step's edge to 63.2 % of
the change of each comparator's differential input. The runs are
``signoff sim signoff/ldo.toml ladder_lag --corner CORNER`` on the netlist extracted from
``layout/comparator_bank.py`` (``--schematic`` for the last row), in ns. The row at ss, 1.08 V
and -40 C with wcs passives is corner slow_cold_108 of the configuration that
``make common-mode`` writes (``signoff sim build/common_mode/common_mode.toml ladder_lag
--corner slow_cold_108``).

==================  ======  ======  ======  ======  ======  ======  ======  ======
Corner              0       1       2       3       4       5       6       7
==================  ======  ======  ======  ======  ======  ======  ======  ======
typ                 0.77    0.66    0.52    0.40    0.39    0.51    0.64    0.74
slow                0.86    0.74    0.58    0.45    0.45    0.58    0.73    0.84
fast                0.69    0.59    0.46    0.35    0.35    0.46    0.58    0.66
ss, 1.08 V, -40 C   0.85    0.73    0.57    0.44    0.44    0.56    0.71    0.81
slow, schematic     0.67    0.60    0.48    0.38    0.37    0.47    0.58    0.64
==================  ======  ======  ======  ======  ======  ======  ======  ======

The ±64 mV pair is slowest, because its taps lie furthest from the pin and every tap above
them also loads them. The vout string draws 22.5 uA from vout at 0.9 V (string_kohm 40.0 at
typical), 22 uA less than the 4 um string.

Tried and dropped
-----------------

- vout straight on one gate against a vref tap with a 150 fF capacitor, and a vout tap
  against vref straight on the other gate. The clock edge kicked the capacitor's tap by about
  0.1 V while vout, with 1 nF, did not move, and the thresholds moved by tens of millivolts.
- Twins without arms or capacitors. vout has 1 nF and vref only its 50 ohm source in the
  testbenches, so the kicks that reach vref through the twins and the vref string moved the
  inner thresholds by up to 16 mV at typical (schematic, 100 MHz).
- 54 fF capacitors on the ports gave 0.83 ns for comparator 0 at slow on the schematic, too
  close to 1 ns once the wiring is extracted.
- A 2.4 pF capacitor on vref inside the bank made the thresholds about 2 mV worse.

Before, with the shared tap
---------------------------

These were tried against the 4 um vout string.

- An 8 um vout string moved every threshold by about 30 mV at typical.
- Taps below c for the positive thresholds, so that no vout tap carries more than one gate,
  lengthen the path from vout to those taps. Comparator 4's time constant rose to 4.8 ns.
- Removing the arm capacitors left the kickback on the taps, and the decisions were wrong at
  every level of the driven deck.
- Larger input devices, for a lower offset, load the c tap further (the first row of the
  table has 6.4 um2 devices).

Unnamed inputs in the extraction
--------------------------------

The redrawn bank first left the comparator inputs without labels, so the extraction named
them by position and ladder_lag, which probes sp0 to sn7 inside the bank, found no vectors
(``Error: RHS "v(xbank.sp0) - v(xbank.sn0)" invalid``). The model bench takes its lags from
that bench and would have stopped with it. The layout script now labels each input on its
Metal2 column, and the extracted lags at slow are those of the table above
(``signoff sim signoff/ldo.toml ladder_lag --corner slow``: 0.856 ns for comparator 0).
