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

The sign-off in ``.ci/run`` on a fresh clone of commit 419a0db (the drawn comparator bank from
its extraction, the routed solver's en delays, the inv_16 clock buffer and the half unit of
economy mode) printed these rows. The droop is the worse of the two changes.

=======  ===============  ======================  ======================  =======
Corner   Droop (mV)       To economy, settling    To fast, settling       Result
=======  ===============  ======================  ======================  =======
typ      9.2              0 cycles                8 cycles                fail
slow     6.2              0 cycles                0 cycles                pass
fast     14.8             12 cycles               5 cycles                fail
=======  ===============  ======================  ======================  =======

Both settling rows stand on the pending list. In economy mode the half unit (economy step note)
halves the step, but at the fast corner it still moves vout by about 10 to 12 mV in a 40 ns
cycle. After the change vout rises to +22 mV, then climbs by about 1.3 mV a cycle from +2.5 to
+10.4 mV with k held, and one correction drops it to -7.9 mV. This sawtooth of about 18 mV,
with a period of about 12 cycles, does not stay within 10 mV of its final mean, so the row reads
12 cycles, against 23 before the half unit (commit 0b6f539). At typical and slow the output
holds within the band.

After the change back to fast mode the output sits in the dead zone, and the miss at typical is
a drift inside it. vout climbs from +3.5 to +9 mV and drops to -6.6 mV in turn, a move of about
15 mV, which the settling band of ±10 mV around the final mean does not hold. The dead zone
that the loop acts on is not the nominal ±6 mV: the comparators' state at clk_cmp puts its
edges below the held decisions, by an amount that no bench of the project measures yet
(Comparator thresholds in the README). The sign-off of commit 0b6f539, before the half unit, gave
9, 0 and 7 cycles after the change to fast mode, and that of commit 23a69f5, with the buf_16
clock buffer and the earlier bank, 0 cycles at every corner.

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
