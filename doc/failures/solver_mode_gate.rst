Gated mode registers and the solve path
=======================================

What failed
-----------

The six mode registers (fast_pin_q, ld_pin_q, mode_q, ld_q, mode_changed_q and b_pending_q)
were loaded only when one of them would change, behind a seventh clock gate whose enable
starts at the mode pins and at registers. ``make solver-test`` passed and the flow's rows were
met (``signoff sim signoff/ldo.toml solver_flow``: 0 violations, setup slack 0.061 ns, hold
slack 0.042 ns), but the routed solve path grew at every corner. ``make build`` with
``NUM_CORES`` of 2 on commit 93a5790 gave, against the netlist of commit 554c8d6:

==========  =====================  =====================  ====================
Corner      Solve setup slack      Window / routed path   clk_upd to en
==========  =====================  =====================  ====================
typ         0.175 to 0.097 ns      1.15 to 1.08           0.997 to 0.960 ns
slow        0.351 to 0.234 ns      1.19 to 1.12           1.555 to 1.507 ns
fast        0.098 to 0.061 ns      1.12 to 1.07           0.669 to 0.643 ns
==========  =====================  =====================  ====================

The window must be at least 1.1 times the routed path at every corner (timing note), and the
typical and fast corners fell below it.

Cause
-----

The gate itself is off the solve path, which runs from comp_q through the count into the k and
en gate. The extra gate changed the clock tree and the placement that the flow built, and the
flow closed the solve path with less margin. The flow repairs against the slow corner's window
less 15 %, so it does not hold the typical and fast ratios by itself. The clock arrival at the
k and en gate in the two netlists was not compared.

Fix
---

The mode registers are back on the bare clk_upd. The gate saved 5.8 uA of the solver's share
in economy mode and 31.7 uA in fast mode (the replay of the co-simulation's events of commit
56d43c4 on both netlists, with OpenSTA's power report of each instance), too little for the
solve path's margin. A gate that is placed with the tree's timing held, or a flow run that
keeps the window ratio, can bring it back.
