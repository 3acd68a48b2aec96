Economy step
============

In economy mode the header units switch once in a 40 ns cycle, so one unit moves vout by
I_D T / C_L: 10.8 mV at typical and 21 mV at the fast corner into 1 nF (about 24 mV at vref
0.8 V), against a dead zone 12 mV wide (10.7 mV at vref 0.8 V). The solver therefore applies
the first fractional bit of k as half a unit in economy mode. It turns header unit 63 on from
the fall of clk_upd to its next rise, so the unit conducts for about half of every cycle and
the step falls to 5.4 mV at typical and 12 mV at the fast corner and vref 0.8 V.

Half unit on the second edge
----------------------------

The whole units follow the thermometer code of k at the rise of clk_upd, as in fast mode. The
half unit is added on top:

.. code-block:: systemverilog

   always_ff @(negedge clk_cmp or negedge rst_n)
       half_q <= k_q[3] & !mode_q;

   assign en = {en_q[63] | (half_q & !clk_upd), en_q[62:0]};

half_q is loaded at the fall of clk_cmp, which comes while clk_upd is high and after k_q and
mode_q have settled from its rise. The gate on clk_upd alone starts the pulse at its fall and
ends it at its next rise, before k_q moves, so it cannot glitch. In fast mode mode_q is set,
half_q stays low and en[63] is the thermometer bit alone. Economy mode at 1 mA needs at most
about 9 whole units (the slow corner), so unit 63 is never needed as a whole unit there. If k
reaches full scale in economy mode, en_q[63] still turns the unit on for the whole cycle.

The pulse carries the bit of the k applied in its cycle. Its charge lands in two parts: from
the fall of clk_upd (about 0.5 + α_t of the cycle) to the end of cycle n, and from the start of
cycle n+1 to the rise of clk_upd (α_t of cycle n+1). The sampled-loop model places it there
(``half_step = "second_edge"`` in ``ldo/model.py``), and its Solver class forms the bit bit for
bit with the RTL, from the mode that follows the edge.

Choosing the remedy
-------------------

Each form of the economy step was calculated with the sampled-loop model, over the three
corners and at vref 0.8 V, 0.9 V and vref_top, before any transistor run:

.. code-block:: console

   $ python3 -m ldo.model --economy

The model has the measured thresholds, update times and unit currents of each corner, no
comparator offsets and no noise. Its ripple is the peak to peak of vout over 100 cycles at ten
loads from 0.1 to 1 mA. The settling after a change to economy mode uses the mode-change
bench's order and measure at nine loads from 0.9 to 1.1 mA, because the place of the load
between two steps decides whether a limit cycle stays inside the ±10 mV band. The table gives
the worst over the three values of vref.

=================================  ======  ===============  ==================  ===================
Form of the economy step           Corner  Ripple, worst    Settling at 1 mA,   Loads settled in 6
                                           (mV p-p)         vref 0.8/0.9/top    cycles, least of 9
=================================  ======  ===============  ==================  ===================
none (one unit, as before)         typ     26.0             0 / 9 / 0           5
                                   slow    17.7             0 / 0 / 1           8
                                   fast    45.5             8 / 23 / 10         0
second edge (built)                typ     20.0             7 / 23 / 0          7
                                   slow    14.3             0 / 0 / 1           9
                                   fast    29.2             23 / 23 / 23        2
128 half-width units               typ     17.7             7 / 7 / 0           8
                                   slow    13.9             0 / 0 / 1           9
                                   fast    24.4             3 / 0 / 23          3
second edge and a half-width       typ     18.2             0 / 9 / 0           8
unit 62 (quarter step)             slow    13.9             0 / 7 / 1           8
                                   fast    23.8             2 / 23 / 2          3
second edge and a dithered         typ     21.8             0 / 0 / 0           7
second unit                        slow    13.1             0 / 5 / 1           9
                                   fast    41.7             23 / 23 / 5         0
second edge, the whole fraction    typ     16.7             0 / 0 / 0           9
of k (no step)                     slow    13.3             0 / 5 / 1           9
                                   fast    23.1             7 / 4 / 4           4
=================================  ======  ===============  ==================  ===================

The mean error stays within 7.8 mV for every form. A settling figure of 23 cycles is the
measure's count for a wave that never settles within the hold.

The second edge brings the typical and slow corners within the ripple limit of 20 mV and
settles at more of the loads at typical. At the fast corner it cuts the ripple from 45.5 to
29.2 mV but does not settle the change to economy mode. 128 half-width units do a little better
at the fast corner, because their half step switches with the others instead of half a cycle
later, and a quarter step does no better than that. The dithered second unit (a first-order
accumulator on the lower three bits of k[n-1], carrying into a second pulse on unit 62) is
worse at the fast corner, where its own half-unit pulses cross most of the dead zone.

The last form removes the step altogether, and still leaves 21.6 to 23.1 mV of ripple and
four to eight settled loads of nine at the fast corner. The economy limit cycle at the fast
corner is therefore set by the loop's gain there (r of 1.35 on the inner level of 6 mV) and by
the 40 ns between decisions, not by the step alone, and no form of the step meets the ripple
criterion and the settling row at every load at that corner. A dead zone widened to the step
was not calculated again, because vout then wanders across the whole zone (finding R22 of the
design review).

The second edge was built because it costs a register and a gate, while 128 half-width units
need a new header array, 64 more en registers and a 128-bit output vector. Those registers
would add about 21 fJ each a cycle where they load, and the build's copy of the vlnggen shim
shifts with 64-bit integers, so the bits of the co-simulation's output vector from 64 up would
be corrupted again.

Fast mode is unchanged. For reference, the same command gives its ripple from 0.1 to 4.5 mA:
at most 18.9 mV at vref 0.9 V at every corner, 26.3 mV at the fast corner, vref 1.0 V and 0.5
mA, and 33 mV at vref 0.8 V and 0.1 mA at all three corners, where a light load holds k at one
or two units.

Cost
----

The co-simulation carries the pulse on its existing output vector, because the wrapper gives
the solver's clk_upd to the Verilator model and en[63] follows it. The output bridges apply
the STA delay of en[62:0] to every bit, so the pulse's two edges arrive later in the
co-simulation than through the gate, by the same amount on both edges, and its width and
charge are kept.

The STA (``flow/sta.tcl``) times en[62:0] as before and reports en[63] on its own, because its
pulse starts through the gate on the fall of clk_upd and ends through it on the rise, and
either edge would count as a launch into the next rise. In fast mode en[63] passes the gate
and turns on only when k reaches full scale.

.. economy step timing begins

``make build`` on commit 228e36a (routed STA) gives an en delay of 1.542, 0.982 and 0.654 ns at
slow, typ and fast, against 1.555, 0.997 and 0.669 ns before the half unit, so the update does
not grow. The worst setup and hold slacks are 0.119 and 0.087 ns (fast). en[63]'s own delays
are in the solver note (Timing). A first form that took the bit on the fall of clk_upd routed
with 0.038 ns of setup slack at fast and a window only 1.04 times the solve path there, and a
form with the gate fed from k_q and mode_q directly failed global routing (failure note on the
half unit).

.. economy step timing ends

Transistor runs
---------------

.. economy step results begin

The sign-off in ``.ci/run`` on a fresh clone of commit 419a0db, with the bit taken at the fall of
clk_cmp, printed these rows. The earlier runs of the first built form, with the bit taken at the
fall of clk_upd (commit cdc3b93), gave the same settling after the change to economy mode,
droops within 0.4 mV, and 8, 0 and 0 cycles after the change back to fast mode. Those runs are
described below.

======================================================  ======  ======  ======
Figure                                                  typ     slow    fast
======================================================  ======  ======  ======
mode_change_settle_eco (cycles, at most 6)              0       0       12
mode_change_settle_fast (cycles, at most 6)             8       0       5
mode_change_droop (mV, at most 80)                      9.2     6.2     14.8
droop_eco (mV, at most 80)                              49.4    63.0    50.4
iq_eco (mA, at most 0.3)                                0.277
======================================================  ======  ======  ======

The commands were ``signoff sim signoff/ldo.toml mode_change --corner C --out
build/runs/eco/mode_change_C`` and ``signoff sim signoff/ldo.toml step_eco --corner fast
--out build/runs/eco/step_eco_fast``. At slow the half unit holds vout within -0.3 to +1.1 mV
of vref through the economy hold, a small triangle a cycle. At typical vout rides a sawtooth
from -5.3 to +11.1 mV, which stays in the band. At the fast corner vout rises to +23.6 mV in
the first two economy cycles, then rides a sawtooth from -6.6 to +12.5 mV around a final mean
of +3.4 mV: k sits at two whole units, vout climbs about 1.3 mV a cycle to the upper threshold,
and one correction to one and a half units drops it by about 19 mV. Its lowest point lies just
outside the band, so the row reads 12 cycles against 23 before, as the calculation foresaw
(2 to 3 of 9 loads settled at the fast corner).

.. economy step results end
