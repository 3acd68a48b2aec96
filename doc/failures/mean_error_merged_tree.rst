Mean error at full load on the merged tree
==========================================

What failed
-----------

The first sign-off of the tree with the drawn bank in the loop, the routed solver's en delays
and the registered mode pins (``.ci/run`` on commit 353392c) gave a mean error of 44.5 mV at
the slow corner and 22.4 mV at typical, both at 4.5 mA and vref 0.8 V, against the
specification's 15 mV. The same runs had given 10.5 and 5.5 mV on the schematic bank with the
pre-layout delays, and 14.8 mV at slow on the extracted bank with the pre-layout delays. In the
same sign-off settle_fast rose to 10, 10 and 11 cycles.

Cause
-----

The routed en delay. At slow, 4.5 mA and vref 0.8 V the regulation bench gave 44.5 mV on the
drawn bank and 24.2 mV on the schematic bank with the routed delay of 1.46 ns, and 10.5 mV on
both with the pre-layout 0.335 ns (``signoff sim signoff/ldo.toml regulation --corner slow
--at vref_pos=0 --at iload_ma=4.5``, with and without ``--schematic`` and with the delay
typed into build/solver/delays_slow.inc). The sampled words show k swinging between 0 and 64
with a period of about seven cycles. The corrections land 0.6 of a cycle late at slow, and
the comparators see vout through the ladder's lag of 2.5 to 5.2 ns, so a loop-delay term of
α_s = 0.25 no longer damps the large steps. The figure is not monotonic in the delay (0.6,
0.9 and 1.2 ns gave 19.1, 9.8 and 44.4 mV), so a shorter clock tree alone is no cure.

Fix
---

α_s is 1/3 in fast mode (alpha weight 512, table scale 393), which the model showed to damp
the ringing at slow (ramp error 24.6 to 16.7 mV with the corners' measured lags). On
transistors, with the same routed delays, the worst mean error fell to 6.4, 12.2 and 3.9 mV
at typ, slow and fast for the points that had failed, and the full regulation bench at slow
gave 14.4 mV at worst (1 mA, vref 0.8 V, the same as before the change). step_fast settled in
4, 8 and 7 cycles against 10, 10 and 11.
