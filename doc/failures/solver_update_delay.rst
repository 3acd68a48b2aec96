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

The en branch one gate deep
---------------------------

Three further attempts put the en clock gates straight on clk_upd, to bring clk_upd to en under
0.7 ns at slow. Synthesis gave each byte of en its own gate (eight gates of eight registers,
from a copy of hold for each byte) and k a gate of its own. The figures are from OpenSTA on the
flow's post-CTS database with placement parasitics at slow, unless stated.

- The en gates were moved off the tree onto the clk_upd pin after CTS, and the tree kept every
  other register. clk_upd to en fell to 0.94 ns (0.08 ns of wire, 0.39 ns of gate with eight
  registers, 0.46 ns of register into its pin). The history path, which runs from the tables,
  k and the history registers through the carry-save trees and the candidates into en, then
  lost the 0.6 to 1.2 ns by which the tree's registers (up to 1.49 ns after global routing)
  trailed the en registers (0.30 ns). It takes about 9.7 ns of the 10 ns cycle at slow, so
  the repair after global routing ended at -0.75 ns with 324 buffers, and global routing
  stopped on congestion. Two runs failed this way, with the window less 15 % and less 10 %.
- Every register on clk_upd was put behind one cell on the pin: gates of at most eight
  registers (four for en), and buffers of eight for the ungated registers. clk_upd to en was
  0.79 ns, the latencies ran from 0.24 to 0.70 ns and the history path still missed by 0.62 ns.
  The pin's net grew to 0.42 pF, which the delay line would drive at about 50 uA at typical,
  over its 40 uA.

A third attempt left synthesis and CTS as they were and rewired the tree after CTS, in the
flow's post-CTS hook: the gate of k and en gave way to nineteen copies on the clk_upd pin, one
for every four registers and placed among them, with its old subtree removed. In an OpenROAD
session on the flow's CTS database (``4_1_cts.odb``) with the slow Liberty and placement
parasitics, clk_upd to en came to 1.00 ns, not the 0.6 ns that the cells alone give: 0.51 ns in
the gate, which drives 30 fF of registers and wire with the kit's only clock-gate size, and
0.49 ns in the register, which drives 31 fF of wire to its pin. The pin's net grew to 0.23 pF
for the delay line to drive, the hold signal's fanout to nineteen gates along the en edge
took the gates' enable 0.5 ns later, and with the gates clocked at the pin the solve path
missed the window less 15 % by 0.89 ns and the history path the cycle by 1.05 ns. The hook
was not kept.

A first way to leave clk_cmp without a tree, CTS given clk_upd alone as its root
(``-clk_nets``), built no tree under the clock gates, so every gate drove its whole group:
clk_upd to en reached 3.15 ns at slow. ``set_cts_config -skip_nets clk_cmp`` in a hook ahead of
CTS (``flow/pre_cts.tcl``) leaves the gates' trees as they were.

Moving the en registers' clock earlier does not shorten the update either. The window must
hold the solve path, which ends at those registers, so the update is at least

    t_cmp + 1.1 (L_cmp + D + t_setup - L_en) + L_en + t_cq + t_driver

where L_cmp and L_en are the clock latencies at the comparator and en registers, D the logic
and t_cq the register's output delay. L_en enters with a weight of -0.1, and each 0.1 ns taken
off the en branch returns 0.11 ns to the window. The update gains only from L_cmp, D and t_cq.
The flow therefore keeps the en group behind its gate in the tree, and takes clk_cmp's tree out
instead (the comparator registers sit on the pin, 0.03 ns, where the tree took 0.28 ns at slow).

Where the update stands
-----------------------

With clk_cmp on its pin, the flow repairing the solve path to the window less 15 % and the
delay line's window of minimum-length inverters (Delay line spread over the corners), the
routed solve path at slow is 1.892 ns against a window of 2.243 ns, and clk_upd to en is
1.555 ns (1.478 ns in the flow run before, on the same netlist). step_fast at slow gave an
update of 6.23 ns (``signoff sim signoff/ldo.toml step_fast --corner slow``), split into
4.56 ns to clk_upd, 1.62 ns of solver and 0.04 ns of driver, and 6.38 ns at -40 C (the same
run, row update_delay_slow_cold), where it had been 6.76 ns. clk_cmp lands 0.14 ns later at
slow than the old line's, because its place at typical (1.27 ns) is kept for the comparators'
late outputs, its spread over process is a little steeper, and the comparator registers now
load it with 85 fF. The slow update therefore lost about 0.17 ns, while the cold one gained
0.38 ns. At typical the update is 4.12 ns and at the fast corner 2.89 ns, and
the path error stays under 0.08 ns at every corner. The loop settles in 5, 8 and 22 cycles at
typ, slow and fast: at fast the second step leaves vout ringing by about 10 mV for 22 cycles,
where the run before the clk_cmp load was raised to 85 fF settled in 5. Both update rows stay
pending. Under the bound above the update reaches 5.3 ns only with a solve path
about 0.7 ns shorter at slow. The repair cannot find that in today's netlist. A flow run that
repaired the solve path against the window less 45 % instead of 15 % (the same flow with that
margin in ``flow/flow.sdc``, on the tree of commit 28b145c) gained 0.22 ns after CTS and stopped
0.38 ns short, at about the path that the 15 % margin leaves. Its worst part now runs from a
comparator register through the count into the enable of the k and en clock gate (2.06 ns
after clk_cmp, with the gate clocked 0.33 ns after clk_upd,
``build/solver/timing_routed_slow.rpt``), so putting that gate on the clk_upd pin would
lengthen it by the same 0.3 ns.

The loop then gave 0.4 ns more from the bench clock to clk_upd than the delay-line bench, and
the top level's clock buffer was the cause (clock buffer note). With the inv_16 buffer
step_fast updates in 5.93 ns at slow, 4.24 ns of it to clk_upd, and in 6.04 ns at slow and
-40 C, 3.93 ns at typical and 2.76 ns at the fast corner (``signoff sim signoff/ldo.toml
step_fast --corner slow,fast -j 2 --out build/runs/step_clkbuf`` and the same at typ). The
specification's 6 ns is now met at slow. The architecture's 5.3 ns at slow and the project's
5.7 ns at ss, 1.08 V and -40 C are still missed by about 0.6 and 0.35 ns, which only a shorter
solve path can give back.

