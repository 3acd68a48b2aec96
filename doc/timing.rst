Latency
=======

In fast mode every cycle runs the same chain after the rising clk edge. The kit-cell clock
buffer drives the comparator bank, whose StrongARMs evaluate and set their SR latches. The
delay line gives clk_cmp, at which the solver registers the comparator word, and clk_upd, at
which it registers the new enables. The enables reach the header drivers through the solver's
clock tree, clock gate, register and output wire, and the headers switch. The comparators
see vout through the threshold ladder, so what they sample lags vout by the ladder's time
constant. The architecture sets a target on each stage at the slow corner, and on the update
also at ss, 1.08 V and -40 C, the cold crossing that the slow corner does not reach.

Latency table
-------------

Each column is one corner: typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V, 125 C), fast (ff, 1.32 V,
-40 C) and the cold crossing slow_cold (ss, 1.08 V, -40 C, worst-case passives). The routed
path is the solve path of the routed solver's STA, with its clock tree and the 5 % derate,
and the solve window is clk_upd less clk_cmp from the delay line at the same corner. The kit
has no slow library at -40 C, so the cold column takes the slow corner's STA for the path and
for clk_upd to en. The sum of the blocks is the clock buffer, clk_upd, clk_upd to en and the
header driver. The headers-updated row is the step bench's update_ns, which also carries the
load of the whole array and the real edges of the solver's outputs.

.. latency table begin

.. Written by python3 -m ldo.latency from the runs listed below.

Made on commit 2a9b700 with changes not committed.

=========================================== ================== ================== ================== ================== =============================
Stage                                       typ                slow               fast               ss, 1.08 V, -40 C  Target
=========================================== ================== ================== ================== ================== =============================
clock buffer (kit cells), ns                0.14               0.20               0.10               0.20
StrongARM decision, latch set (1 mV), ns    0.28, 0.37         0.47, 0.61         0.18, 0.23         0.67, 0.81         latch at most 0.9 at slow
clk_cmp, ns                                 1.27               1.74               0.99               1.93
solve window / routed path, ns              1.37 / 1.20 = 1.15 2.24 / 1.89 = 1.19 0.89 / 0.80 = 1.12 2.23 / 1.89 = 1.18 ratio at least 1.1
clk_upd to en at the driver, ns             1.00               1.55               0.67               1.55               at most 0.7 at slow
header driver                               32 ps              45 ps              26 ps              45 ps
update, sum of the blocks, ns               3.82               5.79               2.68               5.96
headers updated (update_ns), ns             3.93               5.93               2.76               6.04               at most 5.3 at slow, 5.7 cold
sensing time constant, worst comparator, ns 0.77               0.86               0.69               0.85               at most 1.0 at slow
=========================================== ================== ================== ================== ================== =============================

.. latency table end

Runs
----

The table is written by ``python3 -m ldo.latency --write`` (``make latency``) from these runs.
The table above was made with ``python3 -m ldo.latency --run --steps build/signoff/ldo -j 3
--write`` after the sign-off run named below. The changes not yet committed then were to
documents only.

- Block benches at the three corners: ``signoff sim signoff/ldo.toml delay_line
  strongarm_decision ladder_lag unit_current --corner typ,slow,fast --out
  build/latency/corners``. The delay line's rows in this configuration hold it at -40 and
  125 C, so its plain corners come from the build's own run (``make build`` runs ``signoff
  sim build/delay_line/windows.toml delay_line --corner typ,slow,fast``).
- The same four benches at the cold crossing: ``signoff sim build/latency/cold/crossings.toml
  delay_line strongarm_decision ladder_lag unit_current --corner slow_cold --out
  build/latency/cold/sim``, where the configuration holds the slow_cold corner of ``make
  crossings`` alone.
- The routed solver's STA from the build (``build/solver/timing_routed_CORNER.rpt``).
- The update: with ``--steps DIR`` the step_fast runs of a sign-off run folder, here
  ``signoff run signoff/ldo.toml --only spec`` on commit 2a9b700, whose slow run at -40 C
  (row update_delay_slow_cold) gives the cold column. Without it, ``make latency`` runs
  ``signoff sim signoff/ldo.toml step_fast --corner typ,fast --out build/latency/step``.

What the table shows
--------------------

The sensing path meets its target. The twin-string ladder lets every comparator follow vout
with at most 0.86 ns at slow (ladder-lag note), against 5.2 ns with the earlier ladder. The
solve window now holds at least 1.12 times the routed path at every corner and at the
crossings (crossing note), because it is a chain of minimum-length inverters that tracks the
logic. clk_upd moves only 0.17 ns from 125 C to -40 C at slow. The clock buffer row comes
from the delay-line bench, whose buffer is the top level's inv_16 cells loaded with the
comparators' 0.9 pF, and the blocks' sum now lies within 0.15 ns of the update in the loop
(clock buffer note).

Two stages miss. clk_upd to en takes 1.55 ns at slow against 0.7 ns, because the en group
stays behind its clock gate in the routed tree. Moving the en clock earlier would only return
its time to the window that the solve path needs (update-delay note), so the headers switch
5.93 ns after the edge at slow and 6.04 ns at the cold crossing, against 5.3 and 5.7 ns. The
update now gains only from a shorter solve path, an earlier clk_cmp or a faster register
output.

Refill the table with ``make latency`` after any change to the threshold network, the
comparators, the delay line or the solver.
