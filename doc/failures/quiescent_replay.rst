Solver replay of the quiescent bench
====================================

What failed
-----------

The quiescent bench takes the solver's share from a gate-level replay of the routed netlist,
driven with the inputs that the co-simulated solver saw in the analog run. The replay did not
reproduce that solver. It started from its own reset one cycle before the measured window,
and it read the latch outputs from the raw file with a hysteresis at 30 and 70 % of vdd. With
``en`` saved in a copy of the fast-mode analog deck, the co-simulated solver switched header
units on or off six times in the 40 cycles. A replay of the whole run from the recorded reset,
with the same hysteresis, never did.

Cause
-----

Two things differ from the co-simulation. A replay that starts from reset inside the run
counts the load of the level tables and the soft start, which never happen at no load, and it
enters the window with a different k. More important, the drawn bank's late outputs (Economy quiescent current on the
drawn bank) make a latch output cross half supply
within picoseconds of clk_cmp, and in some cycles at the same femtosecond. The co-simulation's
bridges switch at half supply and the solver takes every input of a time step before it
evaluates, so it registers such a latch as low. The hysteresis and the 20 ps grid of the raw
file moved those crossings. Where a latch output and clk_cmp change in the same time step, the
gate-level netlist kept the old level through the edge, and the co-simulated solver took the
new one.

Fix
---

The analog deck writes the co-simulated solver's digital inputs and its 64 en outputs with
ngspice's ``eprvcd`` (``cosim.vcd`` in the run folder, in femtoseconds). The replay applies
those events over the whole run, reset included, and moves a clock edge that shares its
femtosecond with an input change 1 fs later. It dumps only the measured window. The bench
then compares the replay's sequence of en words with the co-simulation's and fails on any
difference, so a replay that drifts from the loop can no longer give a figure.

Each figure below is from ``signoff sim signoff/ldo.toml quiescent --corner typ --at
fast_mode=MODE``. The analog share is the same in every run (141.1 uA in economy mode and
422.8 uA in fast mode).

==========================================  ==========  ==========  ==========  ==========
Replay                                      Solver,     iq_eco      Solver,     iq_fast
                                            economy                 fast
==========================================  ==========  ==========  ==========  ==========
from reset, hysteresis (commit 2a9b700)     156.6 uA    0.2976 mA   482.3 uA    0.905 mA
whole run, hysteresis (commit 6dc4435)      143.0 uA    0.2840 mA   293.4 uA    0.716 mA
co-simulation's events (commit 56d43c4)     194.2 uA    0.3353 mA   495.8 uA    0.919 mA
co-simulation's events (commit 4439873)     199.9 uA    0.341 mA    527.3 uA    0.950 mA
co-simulation's events (commit 419a0db)     135.3 uA    0.2768 mA   535.7 uA    0.9585 mA
==========================================  ==========  ==========  ==========  ==========

The first row is the quiescent bench of ``signoff run signoff/ldo.toml`` on commit 2a9b700.
The second and third ran on the routed netlist of commit 93a5790, whose mode registers were
gated (Gated mode registers and the solve path), and the fourth on the netlist of today's
solver, which is that of commit 554c8d6. Only the last two give the co-simulation's en, word
for word (5 words in economy mode, 7 in fast mode), and both put iq_eco over the
specification's 0.3 mA. The last row is the quiescent bench of ``.ci/run`` on a fresh clone of
commit 419a0db, with the half unit of economy mode, which holds k still more often at no load
(economy step note). The second run's en differed in four of the 40 fast-mode cycles.
