Clock buffer under the bank's load
==================================

What failed
-----------

The update at the slow corner was 0.4 ns longer in the loop than the blocks' sum. step_fast at
slow split it into 4.56 ns from the bench clock to clk_upd, 1.62 ns of solver and 0.04 ns of
driver (``signoff run signoff/ldo.toml --only spec`` on commit 6ea5e9c), while the delay-line
bench gave 0.20 ns of clock buffer and 3.96 ns to clk_upd.

Cause
-----

The delay-line bench drove the line from a buf_2 and a buf_4 that carried nothing else, so its
0.20 ns was not the top level's buffer. At the top level a buf_2 drove a buf_16, which drives
the clock pins of the eight comparators as well as the line. A copy of the slow step_fast deck
with the solver taken out and vout held at 0.9 V (ngspice at ss, 1.08 V, 125 C) gave 0.52 ns
from clk to the buffer's output, and the buf_2's weak drive into the buf_16 took most of it.
Every comparator decision and both delay-line edges came that much later.

Fix
---

The buffer is now an inv_16 into two more in parallel. In the same deck it takes 0.22 ns at
slow, and clk to clk_upd falls from 4.59 to 4.26 ns. The delay-line bench now buffers its
clock with the same cells and loads the buffer with 0.9 pF for the comparators, so its t_buf
(0.20 ns at slow) stands for the top level's buffer. step_fast at slow now updates in 5.93 ns,
4.24 ns of it to clk_upd (``signoff sim signoff/ldo.toml step_fast --corner slow,fast -j 2
--out build/runs/step_clkbuf``).
