Threshold offset of the twin-string bank
========================================

What failed
-----------

With the twin-string ladder the first latch set of every comparator lies within 4.5 mV of
its nominal threshold, but the latch does not hold from that level on. In the threshold
testbench it sets and clears again for the next 2.5 to 3.5 mV of the ramp, at both clock
rates, and holds only above that. The held thresholds sit about 3.5 mV above nominal, and
the ±64 mV pair is drawn in by another 1 to 2.5 mV. The offset testbench, which reads the
latch after the fourth decision, gives comparator 4 a mean offset of +4.6 mV over its 30
samples.

Cause
-----

Two effects add up, and the second is not explained yet.

- A slow decision pulls both regenerating nodes down to about 0.5 V before they part, so
  both output buffers pulse low together and the NAND latch sets for about 0.3 ns before the
  losing side clears it. With the ladder replaced by ideal sources, the schematic bank read
  every first set 7.5 mV early, while the decision itself was right after 0.9 ns. On the
  drawn bank the pulse lasts longer and can outlast clk_cmp (0.24 ns after it at typical, in
  the run of the note on the economy quiescent current on the drawn bank), and the solver
  then reads the comparator as above its threshold. So the loop does not read the held
  decision: the thresholds it acts on lie below the held ones, by an amount that moves with
  process, supply and temperature, and that the threshold testbench, which reads the latch
  after it settles, does not measure.
- The held decisions sit 3 to 6 mV high on the schematic bank too. At typical and 0.9 V it
  holds from -61.0, -28.5, -11.5, -0.5, +12.0, +21.0, +36.0 and +67.0 mV at 100 MHz, and its
  first sets lie 6 to 12 mV below nominal (``signoff sim signoff/ldo.toml thresholds --corner
  typ --schematic``). The drawn wiring is therefore not the cause. The ports now carry about
  30 fF against the former 150 fF, so the kick at the clock edge is larger on both inputs,
  and how it splits between them during a decision is the next thing to measure.

Results
-------

The runs are ``signoff sim signoff/ldo.toml thresholds --corner CORNER --at vref_v=LEVEL``
on the extracted bank. The testbench prints the first set (th0_mv to th7_mv, which the model
takes) and the held decision (th0_held_mv to th7_held_mv). The README lists every threshold.

Fix
---

None yet. Closing both needs a latch that ignores a pulse of both outputs (or buffers that
switch below the common dip of the regenerating nodes), and inp and inn wiring drawn to the
same capacitance. It is listed in ``signoff/pending``.
