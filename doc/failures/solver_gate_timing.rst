Solver clock-gate and history timing
====================================

What failed
-----------

1. With the tables loaded only when their next value differed, the table's clock gate
   missed setup at the slow corner after the clock tree was built (-0.117 ns in the flow's
   repair after CTS), because its enable compared the products of the gain multiplier.
2. In the same run the history path from the mode registers ended 0.019 ns from failing
   at slow after repair, with the launching register on a gated clock 0.12 ns later than
   the capturing one.
3. Registering the history-clear flag with the soft-start exit folded in put at_least[4]
   on two more loads and cost the solve path 0.2 ns (-0.012 ns at slow, pre-layout).
4. A gated clock on ``at_least_last_q`` missed setup by 0.257 ns at slow, pre-layout,
   because the sorted word reaches its compare late through the select's buffers.
5. A gated clock on the header enables missed setup in the flow (below).

Cause
-----

A clock gate's enable must settle before the gate's own clock pin, which sits ahead of the
tree below it, so a long enable costs more than the same logic into a register. The
history path started with a compare of the mode against the mode before it.

Fix
---

1. The table compares the gain word and the mode it was made from (``gain_word_q``, mode_q,
   ld_q) and reloads the b shares a cycle later (``b_pending_q``).
2. ``mode_changed_q`` registers a change of mode or ld_en a cycle ahead, and the history
   clear is its OR with ``starting_q``, so only one gate is left in the history path.
   ``mode_last_q`` and ``ld_last_q`` are gone.
3. The soft start stays out of the registered flag (fix 2).
4. ``at_least_last_q`` is clocked every cycle, as before.
5. The header enables are clocked every cycle, as before.

The pre-layout STA (``make build``) meets setup and hold at slow, typical and fast after
these changes. The least setup slack at slow is given in the solver note (Timing).

A gated clock on the header enables, loaded only when the integer part of k moves, saved
about 90 µW in the pre-layout replay. Its enable compared each candidate with k_q and was
picked with the one-hot count, so it met setup pre-layout (0.117 ns at slow). In the flow the
gate's clock pin sat 0.72 ns ahead of the registers that launch the history path, because
the tree delays the free-running registers to match the gated ones, and repair after CTS
ended at -0.225 ns. The header enables are clocked every cycle again.
