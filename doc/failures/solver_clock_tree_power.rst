Solver clock tree power
=======================

What failed
-----------

The first pass of the solver through the flow drew about 2.0 mW in the quiescent replay at
typical in fast mode, twice the pre-layout estimate. OpenSTA put 996 µW of it in the clock
network alone.

Cause
-----

With no buffer list, the flow's clock tree synthesis built every tree of sg13g2_buf_16
(74 tree buffers and 7 delay buffers for about 160 sinks), and each of them drew about 20 µW
at 100 MHz.

Fix
---

``CTS_BUF_LIST`` in ``flow/config.mk`` limits the tree to sg13g2_buf_2 and sg13g2_buf_4.
The figures of the tree that the flow now builds are in the solver note (Layout).

With clk_cmp left without a tree (update-delay note), the clock network in the flow's own
power report (``build/solver/flow/reports/ihp-sg13g2/solver/base/6_finish.rpt``, OpenSTA with
the flow's default activity at the 10 ns period) fell from 0.399 to 0.394 mW at slow and from
0.622 to 0.614 mW at fast. The registers' share (1.79 and 2.69 mW) did not change, because the
five clock gates and their groups are as before. The quiescent rows' solver share comes from a
replay of the loop instead, which was not rerun.
