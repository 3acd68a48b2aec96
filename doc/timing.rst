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
load of the whole array and the real edges of the solver's outputs. A figure marked (CI) is
from the last CI run, because step_fast at slow was not rerun here.

.. latency table begin

.. Written by python3 -m ldo.latency from the runs listed below.

Made on commit c40adb1 (circuits of commit 23a69f5).

=========================================== ================== ================== ================== ================== =============================
Stage                                       typ                slow               fast               ss, 1.08 V, -40 C  Target
=========================================== ================== ================== ================== ================== =============================
clock buffer (kit cells), ns                0.13               0.20               0.10               0.20
StrongARM decision, latch set (1 mV), ns    0.29, 0.38         0.49, 0.62         0.19, 0.24         0.66, 0.80         latch at most 0.9 at slow
clk_cmp, ns                                 1.21               1.59               0.99               2.00
solve window / routed path, ns              2.00 / 1.48 = 1.35 2.40 / 2.34 = 1.02 1.87 / 0.98 = 1.92 2.79 / 2.34 = 1.19 ratio at least 1.1
clk_upd to en at the driver, ns             0.94               1.47               0.63               1.47               at most 0.7 at slow
header driver                               32 ps              45 ps              26 ps              45 ps
update, sum of the blocks, ns               4.32               5.70               3.61               6.50
headers updated (update_ns), ns             4.52               6.06 (CI)          3.77               not run            at most 5.3 at slow, 5.7 cold
sensing time constant, worst comparator, ns 4.36               5.21               3.65               5.09               at most 1.0 at slow
=========================================== ================== ================== ================== ================== =============================

.. latency table end

Runs
----

The table is written by ``python3 -m ldo.latency --write`` (``make latency``) from these runs.
``make latency`` runs them first, two simulations at a time.

- Block benches at the three corners: ``signoff sim signoff/ldo.toml delay_line
  strongarm_decision ladder_lag unit_current --corner typ,slow,fast -j 2 --out
  build/latency/corners``. The delay line's rows in this configuration hold it at -40 and
  125 C, so its plain corners come from the build's own run (``make build`` runs ``signoff
  sim build/delay_line/windows.toml delay_line --corner typ,slow,fast``).
- The same four benches at the cold crossing: ``signoff sim build/latency/cold/crossings.toml
  delay_line strongarm_decision ladder_lag unit_current --corner slow_cold -j 2 --out
  build/latency/cold/sim``, where the configuration holds the slow_cold corner of ``make
  crossings`` alone.
- The routed solver's STA from the build (``build/solver/timing_routed_CORNER.rpt``).
- The step bench at typ and fast: ``signoff sim signoff/ldo.toml step_fast --corner typ,fast
  -j 2 --out build/latency/step``. At slow the update is the figure of ``.ci/run`` on a fresh
  clone of commit 23a69f5, whose circuits are those of the table's commit. The model bench's
  own transistor step at slow (``signoff sim signoff/ldo.toml model --corner typ,slow,fast -j 2
  --out build/model_runs`` on commit 015e230) gave the same 6.06 ns.

What the table shows
--------------------

The clock buffer, the decision and clk_cmp meet their targets with room. Four stages do not.
The solve window is 1.02 times the routed path at slow, against at least 1.1. clk_upd to en
takes 1.47 ns at slow, about twice its 0.7 ns, because the routed clock tree and the clock
gate of the en group add about a nanosecond to the register's own delay. The headers switch
6.06 ns after the edge at slow, against 5.3 ns. The comparators see vout through a time
constant of 5.2 ns at slow, five times its 1.0 ns, set by the ladder's vout string and arms
(ladder-lag note). The update at the cold crossing has not been run on the step bench, and
its sum of the blocks alone is 6.5 ns against 5.7 ns. Refill the table with ``make latency``
after any change to the threshold network, the comparators, the delay line or the solver.
