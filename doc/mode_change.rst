Mode changes
============

Each mode's gain word assumes that mode's clock period, so the fast pin and the clock must
change in this order:

- To enter fast mode, raise clk to 100 MHz first and set fast one or more cycles later.
- To enter economy mode, clear fast first and lower clk to 25 MHz one or more cycles later.

In between, the economy word runs for a cycle or two at 100 MHz, which only lowers the loop gain
by a factor of four for those cycles. The change takes effect at the next clk_cmp and clears the
history terms, as described in the Mode changes and reset section of the solver description.

Testbench
---------

``benches/mode_change.sp`` holds the regulator at 1 mA and changes mode twice in the specified
order:

==========  ======================================================================
Time (ns)   Event
==========  ======================================================================
0 to 30     reset released at 5 ns with vout at 0.9 V, load ramped from 0 to 1 mA
281         fast cleared
300         clk slows to 25 MHz
1140        clk returns to 100 MHz
1161        fast set
1351        end of run
==========  ======================================================================

``python3 -m ldo.measure mode_change`` finds each change (where fast falls, and at the first
100 MHz edge after a 25 MHz one) and measures the new mode over its hold of at least 20 of its
own cycles, with the step bench's rules. The droop is taken from the mean over the three cycles
before the change, and settling counts the new mode's cycles until vout stays within 10 mV of
the mean of the hold's last 10 cycles. A run takes about 3.5 minutes.

=========================  ======================================  =========
Row                        Figure                                  Limit
=========================  ======================================  =========
mode_change_droop          worst droop after either change         80 mV
mode_change_settle_eco     settling after the change to economy    6 cycles
mode_change_settle_fast    settling after the change to fast       6 cycles
=========================  ======================================  =========

The droop limit is the one that the specification sets for an economy-mode load step, and
the settling limit is that of a fast-mode step, counted in the new mode's cycles.

Results
-------

.. mode change results begin

The sign-off of commit 0b6f539 (``.ci/run`` on a fresh clone, the drawn comparator bank from its
extraction, the routed solver's en delays and the inv_16 clock buffer) printed these rows. The
droop is the worse of the two changes.

=======  ===============  ======================  ======================  =======
Corner   Droop (mV)       To economy, settling    To fast, settling       Result
=======  ===============  ======================  ======================  =======
typ      12.9             0 cycles                9 cycles                fail
slow     8.0              0 cycles                0 cycles                pass
fast     15.4             23 cycles               7 cycles                fail
=======  ===============  ======================  ======================  =======

Both settling rows stand on the pending list. In economy mode at 1 mA one header unit at the
fast corner moves vout by about 21 mV in a 40 ns cycle, more than the dead zone (finding R22 of
the design review), so the output rides a sawtooth from about -7 to +13 mV and never holds
within 10 mV of its final mean. At typical the sawtooth runs from +1 to +9 mV and counts as
settled. After the change back to fast mode the output sits in the dead zone, and the misses
there are a drift inside it. At typical vout holds at +7 to +9 mV for eight cycles and then
moves to -1 to -6 mV, and at the fast corner it moves from -4 to +14 mV. That is a move of 12 to
18 mV, which the settling band of ±10 mV around the final mean does not hold. The held
thresholds sit 4 to 9 mV off nominal (Comparator thresholds in the README), which widens the
dead zone beyond its nominal 12 mV. The sign-off of commit 23a69f5, with the buf_16 clock
buffer and the earlier bank, gave 0, 1 and 23 cycles to economy mode and 0 cycles to fast mode
at every corner, so the drift came within the band there.

An earlier tree, the one recorded in commit ce30d80 (schematic comparator bank, solver with the
80 mV outer level, pre-layout solver delays), gave 4.6, -0.1 and -0.2 mV of droop and no
settling after the change to economy mode, and 16.0, 12.9 and 26.5 mV and 0, 0 and 7 cycles
after the change to fast mode, at typ, slow and fast (``signoff run signoff/ldo.toml -j 8``).

.. mode change results end

The wrong order
---------------

The deck's parameter wrong_order = 1 clears fast one 25 MHz cycle after the clock slows (at
341 ns) and sets it one 25 MHz cycle before the clock speeds up (at 1101 ns). It was run once at
typical, outside CI.

.. wrong order results begin

On the tree recorded in commit 55944fc,
``signoff sim signoff/ldo.toml mode_change --corner typ --at wrong_order=1 --schematic`` gave a
droop of 8.9 mV after the change to economy mode and 6.6 mV after the change to fast mode, both
settled at once. Here vout sat inside the dead zone (3 to 7 mV above vref) when the clock
slowed, so the fast word had nothing to correct in its 40 ns cycle, and vout never left
-3 to +7 mV after 250 ns. Note that the measure starts the economy change where fast falls, one
cycle after the slowdown, so a surge in the cycle run with the wrong word would show in the
droop and settling that follow it, not in its own peak.

An earlier run of the same deck, with an earlier delay line, comparator bank and set of solver
constants, reached the change while the loop still swung by about 20 mV at 1 mA. The fast word
then corrected four times too much in its 40 ns cycle: vout rose to 169 mV above vref (1.069 V)
within 100 ns, fell to -67 mV and needed about 14 economy cycles to come within 10 mV, which
the measure counts as never settling (21)
(``signoff sim signoff/ldo.toml mode_change --corner typ --at wrong_order=1 --out
build/mode_wrong``, before commit 55944fc). Neither run has been repeated on the current tree. The wrong order is therefore harmless only when vout sits in
the dead zone at the change, which a system cannot count on, and the datasheet must state the
specified order.

.. wrong order results end
