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

Offsets and the output range
----------------------------

The calculation in ``ldo/margins.py`` (``make margins``, or ``python3 -m ldo.margins`` and
``python3 -m ldo.margins --range``) runs the fast-mode step with the comparator offsets of the
drawn bank. Each of 20 named draws (``bank-draw-01`` to ``bank-draw-20``) gives the eight
comparators offsets from a normal distribution of 4.91 mV sigma, the extracted bank's figure
(``signoff run signoff/comparator_bank.toml``, 30 fixed-seed samples, commit 554c8d6). The
offsets add to the thresholds that the threshold bench measures without mismatch. The corners
are the current tree's, from the model bench's block runs and the transistor step's update
(``signoff sim signoff/ldo.toml model --corner CORNER --out build/runs/model_CORNER`` on commit
53f7b8e). The four crossings take their unit current, latch, clk_cmp and update from the
crossing runs and scale the lags and string of the corner with the same transistors.

Settling is the bench's measure, each step held 20 cycles, the worst over 16 phases or over the
bench's three (0.3, 3.5 and 6.8 ns after an edge). Ripple is the worst peak to peak of the last
100 of 160 cycles at 0.5, 2 and 4.5 mA. A count of 21 cycles is a step that never settles.
Today's thresholds and levels (±6, ±16, ±32 and ±64 mV, levels 80, 48, 20 and 6 mV, b shares 3,
5, 5 and 7 eighths), from ``python3 -m ldo.margins`` on commit 1a71cb4:

============  ==========  ================  ================  ========  ===========  ================
Corner        Without     16 phases,        3 phases,         Draws     Ripple       Ripple, median
              offsets,    median / worst    median / worst    over 6    without      / worst (mV)
              16 / 3                                          cycles    offsets
============  ==========  ================  ================  ========  ===========  ================
typ           8 / 7       9.5 / 21          7.5 / 21          18        14.6         16.9 / 38.7
slow          6 / 6       6 / 21            6 / 21            9         13.3         12.4 / 21.9
fast          10 / 7      21 / 21           21 / 21           20        17.5         22.2 / 108.9
slow_cold     5 / 5       8 / 21            5.5 / 21          11        13.4         6.4 / 30.5
fast_hot_low  5 / 5       7 / 21            7 / 21            14        7.5          12.0 / 48.6
fast_wcs      9 / 6       21 / 21           9.5 / 21          20        17.0         20.6 / 106.1
slow_bcs      6 / 6       6 / 21            6 / 21            9         13.3         12.6 / 23.4
============  ==========  ================  ================  ========  ===========  ================

The median draw misses 6 cycles at typ, fast and the fast crossings, and draws at every corner
leave a ripple above 20 mV. The worst cases are the fast corners, where one unit moves vout by
about 5 mV a cycle: offsets that widen the dead zone let vout wander across it, and offsets that
bunch the inner comparators make the loop hunt through the outer levels (108.9 mV peak to peak
for ``bank-draw-05``, whose comparators 3 to 5 trip at +0.8, +5.1 and +3.3 mV, so the dead zone
closes and the +16 mV comparator trips inside it).

``python3 -m ldo.margins --search SETS --seed NAME`` draws thresholds (inner ±6 to ±10 mV, the
others non-uniform up to ±72 mV) with levels and b shares, screens each set on 8 or 12 draws at
typ, slow and fast on the bench's three phases, and ranks the best 16 on all 20 draws and seven
corners. Three searches (600, 1500 and 1200 sets, seeds ``margin-search-1`` to
``margin-search-3``) found no set whose median draw settles within 6 cycles at every corner with
no ripple above 20 mV. The two ends of the trade-off, from ``python3 -m ldo.margins --set
THRESHOLDS:LEVELS:B`` on commit 1a71cb4:

========================================  ====================  ====================  ====================
Figure                                    Today's set           ±7, ±20, ±32, ±64 mV  ±6, ±18, ±26, ±72 mV
                                                                levels 112, 56, 18,   levels 120, 56, 8, 3
                                                                6; b 5, 4, 5, 7       b 5, 4, 5, 7
========================================  ====================  ====================  ====================
median settling, 3 phases, worst corner   21 (fast)             8 (fast)              10 (typ)
median settling, 16 phases, worst corner  21 (fast, fast_wcs)   21 (fast, fast_wcs)   21 (typ)
corners with a median over 6, 3 phases    typ, fast,            typ, fast,            typ, slow_cold
                                          fast_hot_low,         slow_cold, fast_wcs
                                          fast_wcs
worst ripple of any draw                  108.9 mV (fast)       53.8 mV (fast)        25.8 mV (fast_wcs)
draws over 20 mV, all corners             43 of 140             40 of 140             20 of 140
========================================  ====================  ====================  ====================

The first set brings the median at the fast corner and fast_wcs down to 8 and 7 cycles, still
over 6, and halves the worst ripple, but its median at typ and slow_cold is 7.5 cycles and it
leaves as many draws over 20 mV as today's set. The second holds every draw within 25.8 mV and halves the number over 20 mV, but its
median at typ rises to 10 cycles. Neither meets both criteria, and each would need the bank
redrawn and the solver rebuilt, so the thresholds and levels stay as they are. A dead zone wide
enough to hold four sigma of two offsets (about ±20 mV) lets vout wander over more than the
20 mV allowed, and a narrow one is closed or bunched by the offsets of a typical die. The
remaining way is a per-comparator offset trim, which the architecture places beyond the
specification.

Output range and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m ldo.margins --range`` runs the same figures over vref at each corner, with the word
that ``benches/gs_words.inc`` gives for the corner's vin and vref, and over the decoupling at
vref 0.9 V, with both words scaled with it (at most 1023). The offsets come from the first five
draws. The mean offset is the largest distance of the mean of vout from vref over the three
loads, without offsets. From commit 1a71cb4:

======  ====  ============  ==============  =============  ===========  ============
Corner  vref  Without       3 phases with   Ripple         Ripple with  Mean offset
        (V)   offsets,      offsets,        without        offsets,     (mV)
              16 / 3        median / worst  offsets (mV)   worst (mV)
======  ====  ============  ==============  =============  ===========  ============
typ     0.80  6 / 5         7 / 10          14.7           42.6         2.8
typ     0.90  8 / 7         6 / 21          14.6           38.7         6.0
typ     1.00  5 / 6         5 / 21          15.3           23.8         4.6
slow    0.80  9 / 9         7 / 8           12.0           27.7         4.7
slow    0.90  6 / 6         5 / 21          13.3           19.2         2.7
slow    0.93  5 / 5         5 / 21          1.9            24.9         6.1
fast    0.80  9 / 9         8 / 21          16.5           106.4        2.0
fast    0.90  10 / 7        9 / 21          17.5           108.9        5.1
fast    1.00  21 / 21       21 / 21         26.0           75.9         5.9
======  ====  ============  ==============  =============  ===========  ============

The run also prints 0.85 V and the crossings. The loop holds its mean within 6.1 mV of vref
over the whole range at every corner and crossing, and without offsets its ripple stays within
20 mV everywhere except at vref_top at the fast corner and fast_wcs (26.0 and 25.6 mV), where
the larger unit current moves vout by about 6 mV a cycle. Without offsets the step settles in 5
to 10 cycles over 16 phases, except at those two points and at the fast corner at 0.85 V, where
some phase never settles.

=========  ============  ==============  =============  ===========
Decap      Without       3 phases with   Ripple         Ripple with
(nF)       offsets,      offsets,        without        offsets,
           16 / 3,       median, worst   offsets,       worst of
           worst corner  corner          worst corner   all (mV)
=========  ============  ==============  =============  ===========
0.50       21 / 21       21              26.3           102.2
0.75       9 / 8         10              18.2           105.1
1.00       10 / 7        9               17.5           108.9
1.25       10 / 8        8               17.5           65.6
1.35       9 / 7         7               16.7           64.5
=========  ============  ==============  =============  ===========

From 0.75 to 1.35 nF the scaled words keep the loop's figures close to those at 1 nF: settling
within 3 cycles of them (the slow corners take 2 to 3 cycles more at 0.75 nF) and a ripple
within 18.2 mV without offsets at every corner and crossing. At 0.5 nF one unit moves vout by twice as much, the fast corner and fast_wcs never
settle and the ripple reaches 26.3 mV. Above 1.35 nF the largest word of
``benches/gs_words.inc`` (755 at vin 1.08 V and vref 0.93 V) leaves the 10-bit range.

Transistor runs
~~~~~~~~~~~~~~~

The step bench ran with three fixed-seed mismatch samples at typical and slow (``make
mismatch-step``, and the same at the fast corner with ``--corner fast -j 2 --out
build/runs/step_mismatch_fast``, which writes a configuration under ``build/margins/`` with a row of three
samples on step_fast and runs ``signoff sim build/margins/mismatch.toml step_fast --corner
CORNER --samples 3 --out build/runs/step_mismatch_CORNER``, here with -j 1), and at vref 0.8 V and
vref_top at slow and fast (``signoff sim signoff/ldo.toml step_fast --corner slow,fast --at
vref_v=0.8 -j 2 --out build/runs/step_vref_0p8``, and ``--corner slow --at vref_v=0.93`` and
``--corner fast --at vref_v=1.0``), all on commit 53f7b8e, whose circuits and solver are those
of commit 554c8d6. signoff sim also ran each case at -40 C for the row update_delay_slow_cold.
Each waveform was read at the sampling edges.

=========================  ==========  ==========  ==============================================
Run                        Droop (mV)  Settling    Waveform
=========================  ==========  ==========  ==============================================
typ, no mismatch           56.6        8           first step rests at -12 mV for six cycles
typ, sample 1              67.5        4           rests 10 to 16 mV below vref through each hold
typ, sample 2              68.8        6           rests about 5 mV below vref
typ, sample 3              54.1        10          swings about ±5 mV from sample to sample
                                                   through the holds, about 19 mV peak to peak
slow, no mismatch          66.1        5
slow, sample 1             77.2        5           rests at +4, -18 and +3 mV in the three holds
slow, sample 2             68.8        5           rests at +8, -10 and +5 mV in the three holds
slow, sample 3             66.3        6           rests 3 to 8 mV below vref
slow, vref 0.8 V           65.9        7           overshoots to +46 mV, then rests at -2 mV
slow, vref 0.93 V          64.9        6           recovers from -59 mV to -4 mV in 6 cycles
slow, -40 C, vref 0.8 V    61.9        7
slow, -40 C, vref 0.93 V   60.6        5           second step creeps from +4 to +11 mV
fast, no mismatch          56.7        8           output drifts from +4 to +14 mV in the first hold
fast, sample 1             50.5        10          rings about ±7 mV from sample to sample, then
                                                   rests 9 to 14 mV away from vref
fast, sample 2             55.2        9           creeps inside ±10 mV for most of each hold
fast, sample 3             47.0        never (22)  limit cycle from -6 to +8 mV every two cycles,
                                                   about 14 mV at the samples
fast, vref 0.8 V           44.7        never (22)  first step overshoots +51 mV, then wanders
                                                   from -3 to +14 mV through the hold
fast, vref 1.0 V           55.7        8           rings ±10 mV from sample to sample, decaying
=========================  ==========  ==========  ==============================================

The transistors agree with the calculation's picture. Against 8 cycles without mismatch, the
three samples settle in 4, 6 and 10 cycles at typical and in 10, 9 and never at the fast corner,
while the slow corner keeps 5 to 6 cycles. Mismatch also leaves the output resting up to 18 mV
from vref, which the mean-error row, judged without mismatch, does not see. The fast corner
fails to settle at the low end of the output range. The misses stand in ``signoff/pending``
(settle_fast, loop_offsets and loop_output_range).
