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
