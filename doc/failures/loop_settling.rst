Fast-mode settling
==================

The fast-mode step settles to within 10 mV of its final value in 11 cycles at typical, 7 at
slow and 12 at fast, against 6 cycles. The first step of the bench, which starts from an
output settled since reset, settles in 6 cycles at typical and slow. Droop meets its limit at
every corner (60.9, 77.8 and 63.4 mV).

Attempt 1 (this first cut) uses the architecture's solver constants (α_s 0.25, a 1.2, b 0.9) and its
levels (ê = 4, 22, 46 and 100 mV). Two effects stretch the tail. The inner level of
4 mV corrects an error of 6 to 16 mV by about 0.6 units a cycle at typical, so the last
10 mV take several cycles. After a large correction the b term of the next cycle removes most
of it again, and vout swings through the 16 to 32 mV band once or twice before it enters the
inner band. At light load the output also rests 10 to 15 mV below vref at typical, inside the
first band, so the final value itself drifts while the tail is measured.

The bench had two faults of its own on the way. The first version released the load in
1 ns, and the overshoot that followed bled away at 0.5 mA for over 100 ns, so the next step
started from an unsettled output (droop up to 137 mV). The release is now a 100 ns ramp
followed by 160 ns at 0.5 mA. The measure first ended each step's window at the half-swing
point of the release, inside the ramp, and now ends it where the load leaves its level.

Attempt 2 is the structure chosen by the sampled-loop calculation (levels 96, 48, 20 and 6 mV,
b shares of 2, 5, 4 and 7 eighths, α_s 0.25, a soft start). The calculation gave 5, 6 and 5
cycles, and the transistors never settled (22, 22 and 21 cycles, ``signoff sim
signoff/ldo.toml step_fast --corner CORNER`` on that solver). The comparators saw vout late
through the ladder, which the calculation did not model (see the ladder-lag note).

Attempt 3 keeps that structure, with the vout string at half the resistance, the ladder's
lag added to the calculation, the outer level lowered to 80 mV with a b share of 3/8 against
a limit cycle at slow and vref 0.8 V, and a b share of 5/8 on the 20 mV level against a slow
crawl at vref_top. With the first-landing comparator the step settled in 4, 7 and 7 cycles
at typical, slow and fast (``signoff sim signoff/ldo.toml step_fast --corner CORNER`` on that
bank). With the weak-tail comparator that meets the offset limit, ``signoff run
signoff/ldo.toml`` gave 8, 6 and 6 cycles. The calculation, with the measured lag, gives 5,
6 and 6 cycles on 16 phases.

The row stays pending. The next step is less lag at the comparator inputs: a vout string of
lower resistance (about 45 uA more for each halving of the lag) or less capacitance at each
input.

Constants at the latency targets
--------------------------------

The sampled-loop calculation was run again with the figures that the threshold network and
the update path are aimed at, to see whether the solver's constants must move with them. Its
corners are the three sign-off corners and the four crossings of the crossings note, with the
current tree's unit current, slope, latch time, clk_cmp and string load from the block runs
listed beside ``TARGETS`` in the model. The thresholds are at nominal (±6, ±16, ±32 and
±64 mV), the sensing lags are scaled so that the slow corner's worst is 1.0 ns, clk_upd to en
is scaled to 0.7 ns at slow, and the update is 5.3 ns at slow and 5.7 ns at slow_cold. The
comparator noise and offsets are left out. Each figure is over 16 step phases of the 0.5 to
4.5 mA step in fast mode, with the step bench's measure. Ripple is peak to peak at 0.5, 2 and
4.5 mA.

Today's constants (a 1, α_s 1/3, levels 80, 48, 20 and 6 mV, b shares 3, 5, 5 and 7 eighths),
from ``python3 -m ldo.model --targets`` on commit c9de2fc:

============  ==============  =============  ==========  ====================
Corner        Settling,       Settling,      Droop (mV)  Ripple (mV)
              worst (cycles)  mean (cycles)
============  ==============  =============  ==========  ====================
typ           7               4.81           59.9        1.5, 14.7, 0.0
slow          6               4.75           63.6        13.2, 0.0, 0.0
fast          never (21)      7.00           54.4        10.9, 15.6, 16.9
slow_cold     5               4.31           68.3        0.3, 0.0, 0.0
fast_hot_low  5               4.19           63.3        0.6, 0.0, 0.0
fast_wcs      never (21)      6.00           59.6        11.5, 15.8, 18.1
slow_bcs      6               4.25           58.6        12.8, 0.0, 0.0
============  ==============  =============  ==========  ====================

``python3 -m ldo.model --search-targets 1500`` (seed ``target-search-1``) and
``--search-targets 2000 --seed target-search-2`` drew the four levels, the four b shares and a
(0.75 to 1.25) with α_s held at 1/3, whose weight of 512 the RTL applies as a shift, screened
each set on 4 phases and ranked the best 40 on 16. No set settles within 6 cycles at every
corner. The best (a 1, levels 100, 48, 20 and 6 mV, b shares 2, 4, 5 and 7 eighths), from
``python3 -m ldo.model --targets --fast-set 1.0:100,48,20,6:2,4,5,7`` on the same commit:

============  ==============  =============  ==========  ====================
Corner        Settling,       Settling,      Droop (mV)  Ripple (mV)
              worst (cycles)  mean (cycles)
============  ==============  =============  ==========  ====================
typ           7               4.12           59.9        1.5, 14.7, 0.0
slow          5               4.50           63.6        13.2, 0.0, 0.0
fast          8               5.38           54.4        10.9, 15.6, 16.9
slow_cold     5               4.06           68.3        0.3, 0.0, 0.0
fast_hot_low  4               3.31           63.3        0.6, 0.0, 0.0
fast_wcs      8               4.38           59.6        11.5, 15.8, 18.1
slow_bcs      5               4.06           58.6        12.8, 0.0, 0.0
============  ==============  =============  ==========  ====================

The droop and the steady ripple are the same for both sets, because the first answer comes
from the outer levels' table, which the lag and update fix, and the steady state rides the
inner levels, which both sets share. The ripple at typical, fast and fast_wcs (14.7 to
18.1 mV) is over the architecture's 10 mV, and a step that lands in that limit cycle needs 7
or 8 cycles to stay inside the band, or never does. The new set turns the two never-settling
corners into 8 cycles and lowers the worst mean from 7.0 to 5.4 cycles, but misses 6 cycles at
typ, fast and fast_wcs as today's does. It is therefore not taken. Taking it would change
``level_mv(0)`` from 80 to 100, ``b_eighths(0)`` from 3 to 2 and ``b_eighths(1)`` from 5 to 4
in ``rtl/solver.sv``, and the fast mode of ``CHOSEN`` in the model. The RTL's level and b
tables serve both modes, so economy mode would change with them unless the tables are split,
and the outer level of 100 mV is the one that attempt 3 lowered against a limit cycle at slow
and vref 0.8 V. The limit cycle of the inner levels, not the constants, is the next thing to
mend at these targets.
