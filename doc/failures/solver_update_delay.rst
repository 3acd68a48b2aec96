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
