Extracted bank answers after clk_cmp
====================================

What failed
-----------

With the drawn bank in the loop (its layout key in ``signoff/ldo.toml``), step_fast at typical
never settled and drooped 241.9 mV (``signoff sim signoff/ldo.toml step_fast --corner typ``).
vout swung between -90 and +190 mV, and the solver answered each error one cycle late.

Cause
-----

A copy of step_fast that also saves comp[7:0], clk_cmp and clk_upd shows the comparator
outputs changing 2.06 to 2.13 ns after each clk edge, while clk_cmp rises 1.50 ns after it.
The solver registers the word of the cycle before. On the schematic bank the same outputs
settle about 1.3 ns after clk, so the schematic loop had about 0.2 ns to spare.

The drawn bank carries about 2.0 pF of wiring (the figure wiring_fF of
``signoff run signoff/comparator_bank.toml``): the clock tracks along the row, the routes
from each comparator to its SR latch and the tap channel. The clock spine is loaded by
most of it, so the comparators start later, and their outputs drive longer routes into the
latches. The weak 1 um tail that the offset needs also makes each decision slower
(``signoff sim signoff/ldo.toml strongarm_decision --corner typ`` gives 0.53 ns with 1 mV of
input, against 0.37 ns for the first-landing comparator with its 4 um tail).

Fix
---

Not made yet. The regulator configuration keeps the bank's schematic, and the bank is signed
off drawn in its own configuration, where the offset row is met on the extracted netlist.
The ways forward are a later clk_cmp with a faster solve path behind it (the window from
clk_cmp to clk_upd has 0.15 ns of setup slack at slow), a shorter clock spine and latches
placed at the comparator outputs, or a stronger tail with a larger latch pair to keep the
offset. Until then droop_fast is judged on the schematic bank, which the pending list states.
