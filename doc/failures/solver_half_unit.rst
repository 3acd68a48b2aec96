Half unit on en[63]
===================

What failed
-----------

1. With the half unit formed as ``k_q[3] & !mode_q & !clk_upd`` on en[63], the pre-layout STA
   at slow gave an en delay of 5.173 ns instead of 0.335 ns. The fall of clk_upd counted as a
   launch through the gate into the next rise, and the paths from k_q and mode_q through the
   gate (1.127 ns) counted as well.
2. The same netlist failed in the flow's global routing after timing repair (GRT-0116,
   congestion). Repair after global routing had stopped at -0.206 ns against the flow's
   tightened window and had inserted 158 buffers, where the tree without the half unit
   needed 72 to reach +0.021 ns.

Cause
-----

1. The en delay was the worst path into any en port, and the gate makes clk_upd and the
   wide-fanout registers k_q and mode_q start paths into en[63] that are not clock-to-output
   paths of the header registers.
2. k_q[3] and mode_q feed the solve path's adders and selects, and the extra load and the
   placement it moved left repair short of its target in that run.

Fix
---

1. ``flow/sta.tcl`` takes the en delay from en[62:0] alone and prints en[63]'s own delays
   (top_unit_delay_ns, half_start_delay_ns and half_end_delay_ns).
2. A register takes the bit (``half_q``), so k_q and mode_q load one more flop input only and
   reach en[63] through that register. The flow then completed. On the fall of clk_upd it
   left 0.038 ns of setup slack at fast, so the built form clocks it on the fall of clk_cmp,
   which comes while clk_upd is still high (economy step note).
