Bench run times
===============

The times below are wall minutes of single runs, taken from the run folders of one
``signoff run signoff/ldo.toml`` in the working tree on the 8-core machine, with eight runs
going at once. The step_fast times come from three ``signoff sim`` runs of its final
887 ns deck, made beside that sign-off run. Each loop bench simulates every analog block
at transistor level with the solver co-simulated, which costs about 1.1 to 2 s of wall time
per simulated ns at 100 MHz.

================  ==========  =============  ======================  ===================
Bench             Runs a CI   Plan, a run    Measured, a run         Total (CPU minutes)
================  ==========  =============  ======================  ===================
step_fast         3           15 min         19.6 to 22.9 min        64
step_eco          3           15 min         12.7 to 14.5 min        41
regulation        27          2 min          3.3 to 6.3 min          121
startup           3 (+1)      3 min          9.0 to 10.2 min         29 (+10 for a fault)
comparator_offset 30          1 min          1.4 to 1.8 min          49
quiescent         2           20 min         10.7 (fast), 13.6 (eco) 24
solver_bench      1           1 min          under 0.1 min           0
solver_reset      1 (+1)      1 min          under 0.1 min           0
================  ==========  =============  ======================  ===================

The spec check of that run took 48 minutes of wall time (2,876 s), against the architecture's aim of
30 minutes for the whole of CI. Three benches are over their targets:

- step_fast gives vout 160 ns after each load release to bleed its overshoot, because a
  header array cannot pull the output down and every step must start from a settled output.
- regulation simulates 200 ns a point, of which the first 100 ns take the loop from reset
  to its load, and runs 27 points.
- startup runs 600 ns from reset, against 3 minutes in the architecture's CPU table.

The whole of ``.ci/run`` on a fresh clone of commit a1e2564 took 3,407 s (57 minutes): the
build about 5 minutes, the unit tests under a minute, the spec check 2,604 s and the two
planted faults 461 s. That is within the 120-minute limit and over the 30-minute aim.

The next step to shorten them is to start the loop benches from a settled state rather than
from reset, which needs the solver's registers to start at a given k.
