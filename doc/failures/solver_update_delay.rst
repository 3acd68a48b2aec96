Update delay with the routed solver
===================================

What failed
-----------

With the co-simulation's en delays taken from the routed solver, step_fast at the slow
corner gave an update delay of 6.10 ns (``signoff sim signoff/ldo.toml step_fast --corner
slow``), over the specification's 6 ns. It had been 4.81 ns with the pre-layout delays.

Cause
-----

The pre-layout STA had ideal clocks, so its clk_upd to en delay at slow (0.335 ns) held only
the register's clock-to-output. The routed solver adds its clock tree: two buffers, the gate
of the k and en group and two more buffers, 1.02 ns at slow, and the flow's output buffer
added 0.2 ns. The delay grew to 1.40 ns with k and en on the free-running clock (update
5.94 ns) and to 1.60 ns once they were gated.

Fix
---

The en pins are placed on one edge of the block (``flow/io.tcl``), which keeps the en
registers and their part of the tree together, and the flow buffers the inputs only
(``BUFFER_PORTS_ARGS``), so each en register drives its pin. The fill cells are placed after routing again, because the
router's antenna repair found no free site for a diode among the decaps. The routed en delay
at slow fell to 1.493 ns and step_fast at slow gave 6.02 ns, still 22 ps over the limit, so
the row is pending. Gating k and en costs about 0.2 ns of it, and a shallower tree for that
group is the next step.

A third attempt moved clk_cmp and clk_upd 0.22 ns earlier at slow, with six PMOS fingers
instead of five on the second stage of the delay line. With α_s at 1/3 step_fast at slow then
gave 5.80 ns (``signoff sim signoff/ldo.toml step_fast --corner slow``), but the regulation
bench at slow rose to 17.1 mV at 4.5 mA and vref 0.865 V, and one step at the fast corner no
longer settled within its hold (22 cycles against 7). An earlier clk_cmp also registers more
comparators whose losing output has not yet recovered on the drawn bank, which the quiescent
note blames for part of the economy-mode current. The delay line was left as it was, and the
row stays pending at 6.05 ns. The cure is in the comparators, whose drawn outputs resolve a
near-threshold decision up to 0.65 ns later than the schematic's.
