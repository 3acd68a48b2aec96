Bench run times
===============

Every loop bench simulates each analog block at transistor level with the solver
co-simulated, so its cost is set by the simulated time at 100 MHz. The targets below are the
architecture's CPU budget a run. The measured times are wall minutes of single runs on the
8-core machine, from the time each run's deck was written to the time its raw file was, with
three to eight simulations going at once. Those marked (8) come from the last CI run on the
current tree, where eight simulations ran at once, and the others from earlier trees, each
named with its runs below. With the regulator include's trapezoidal KLU options a loop
bench now costs about 0.15 to 0.3 s a simulated nanosecond.

==================  =========  =========  =============  =================  =======
Bench               Simulated  Runs a CI  Target, a run  Measured, a run    Made by
==================  =========  =========  =============  =================  =======
step_fast           1047 ns    4          12 min         4.7 to 6.8 min     (8)
step_eco            2187 ns    3          8 min          3.7 to 4.2 min     (8)
regulation          290 ns     27         1.5 min        1.2 to 1.8 min     (8)
ripple              420 ns     3                         1.8 to 2.7 min     (8)
startup             905 ns     3          12 min         3.6 to 5.1 min     (8)
mode_change         1351 ns    3          10 min         4.1 to 4.8 min     (8)
release             1100 ns    3                         5.8 to 6.9 min     (8)
comparator_offset   a sample   30 + 30    0.5 min        0.5 to 0.8 min     (8)
delay_line          251 ns     2 (+11)    (build)        about 0.9 min      (8)
strongarm_decision  162 ns     (block)    (block)        about 0.4 min      (4)
unit_current        16 ns      (block)    (block)        under 0.1 min      (4)
model               (command)  3          15 min         4.8 to 5.3 min     (8)
quiescent           (command)  2                         4.9 and 7.0 min    (8)
==================  =========  =========  =============  =================  =======

mode_change runs at the three corners, because its rows name no corner, where the
architecture's table counted one run. The sign-off runs the delay line twice, at the slow
corner at -40 C and 125 C for the row update_clock_slow_cold, its planted fault twice more,
and the build nine times, at each corner plain and at both temperatures.

The runs were made on the tree recorded in commit 55944fc, except where a run names another:

1. ``signoff sim build/crossings/crossings.toml step_fast --corner slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 3 --out build/crossings/step``,
   twice (3.3 to 4.6 min), and three ``signoff sim signoff/ldo.toml step_fast --corner C`` runs at
   typ, slow and fast (3.2 to 4.1 min).
2. ``signoff sim signoff/ldo.toml startup --corner typ,slow,fast -j 3`` with the 905 ns deck,
   in four sets of runs (2.5 to 4.9 min; the longest with the extracted bank and eight
   simulations going at once). The 1105 ns deck took 3.2 to 4.1 min.
3. ``signoff sim signoff/ldo.toml mode_change --corner typ,slow,fast -j 3``, in four sets of
   runs, and the wrong-order runs (3.0 and 3.5 min).
4. ``make crossings``, 12 runs in 88 s with three at once.

5. ``signoff run signoff/ldo.toml -j 8`` on the tree recorded in commit ce30d80 (schematic bank), from the times
   each run's deck and raw file were written. Its spec check took 643 s and its two planted
   faults 173 s. In the same run step_fast took 3.1 to 4.5 min, startup 2.8 to 3.6 min and
   mode_change 2.5 to 3.0 min. The offset bench on the extracted bank, in
   ``signoff run signoff/comparator_bank.toml -j 6``, took about 0.7 min a sample (206 s for
   30 samples on six cores).
6. ``signoff sim signoff/ldo.toml model --corner C`` at typ, slow and fast, two runs at once
   (8.6, 8.2 and 8.5 min), on the tree recorded in commit 98d044c. About 4 minutes of each is the transistor step and 2.7 minutes the
   threshold bench.
7. ``signoff sim signoff/ldo.toml model --corner typ --out build/runs/model_parallel`` on
   commit cc2e781, which runs the threshold deck's 100 MHz section and the step deck's first
   step (3.6 min). The section on the model bench below compares it with the earlier bench.
8. ``.ci/run`` on a fresh clone of commit 1d7c333, from the time at which each run's deck
   (for the model and quiescent commands, its first file) and its last file were written in
   its sign-off folder (``build/signoff/ldo/spec``). The comparator_offset figure is the
   regulator's 30 samples. The architecture's CPU budget names no target for the release,
   ripple and quiescent benches.
9. ``signoff sim signoff/ldo.toml regulation --corner C --at vref_pos=0 --at iload_ma=I`` at
   slow and fast for 0.1 and 4.5 mA and at slow for 1 mA, and ``signoff sim signoff/ldo.toml
   ripple --corner C`` at the three corners, with three simulations going at once, on the
   benches that start with the load present (commit 36d747a). The regulation bench took 0.6
   to 0.9 min with 170 ns before.

The whole ``.ci/run`` on a fresh clone of commit 55944fc, with an empty HOME, took 1,119 s
(18.7 minutes) of wall time on the 8-core machine, within the architecture's aim of 30
minutes. It ended ``SIGNOFF OPEN`` for the regulator and ``SIGNOFF PASS`` for the bank.

That clone had no model bench. The model bench adds three runs of about 8.5 minutes to the
spec check, and its planted fault (delay_line_outputs_swapped) reruns it at every corner,
which adds three more to the fault check. No CI run has been made with them yet.

The solver's place and route
----------------------------

``make build`` runs the stock OpenROAD flow on the solver (``make flow``) before the
routed STA that gives the co-simulation its en delays. On three cores the flow took 747 to 955 s
in four runs of ``flow/flow.sh`` on the tree recorded in commit a2ed063, of which detailed routing took about ten minutes
and the flow's KLayout DRC 43 s. It runs once a build, ahead of the sign-off, so on three cores a
CI run would grow by about 14 minutes, to about 33 minutes from the 18.7 above, over the
architecture's aim of 30 minutes. ``.ci/run`` therefore gives the flow every core of the
machine (``NUM_CORES``). The flow has not been timed on eight cores here. The flow's own make does not follow a change of its configuration, so
``flow/flow.sh`` clears its folders and starts from the netlist each time.

The merged tree
---------------

``.ci/run`` on a fresh clone of commit 353392c, with an empty HOME, took about 51 minutes of
wall time on 8 cores (09:29 to 10:20 by its log; the run ended on the regulator's failing spec
check before it printed its own wall time). The solver's flow took 421 s, the regulator's spec
check 1117 s and its fault check 1218 s, in which the model bench's fault reruns the model bench
at every corner. This is over the 40 minutes allowed, and is listed in ``signoff/pending``. The
model bench on the extracted bank and that fault are the first places to cut.

The last ``.ci/run`` on a fresh clone of commit 23a69f5, with an empty HOME, took 3,507 s (58.5
minutes) of wall time on the 8-core machine, over the 40 minutes allowed. The flow took 423 s,
the regulator's spec check 1,293 s and its four planted faults 1,461 s, and the bank's sign-off
about 3 minutes. The model bench runs at three corners in the spec check and again in the
fault that swaps the delay line's outputs, and it is the largest share of both checks. It
ended ``SIGNOFF OPEN`` for the regulator and ``SIGNOFF PASS`` for the bank.

The latency tree
----------------

``.ci/run`` on a fresh clone of commit 5ccb1b6, with an empty HOME, took 4,192 s (69.9 minutes)
of wall time on the 8-core machine. The regulator's spec check took 1,333 s and its six
planted faults 2,030 s, and it ended ``SIGNOFF OPEN`` for the regulator and ``SIGNOFF PASS``
for the bank. The fault check grew with the two measurement faults, which are short, and with
the model bench that delay_line_outputs_swapped reruns at every corner. The spec check holds
one step_fast run more than before, at slow and -40 C for the row update_delay_slow_cold.

The model bench
---------------

In the ``.ci/run`` of commit 5ccb1b6 above, the model bench set the length of both checks.
Its three runs in the spec check took 655 to 746 s and were the last to end. The fault check
was the fault delay_line_outputs_swapped alone. Its run of the row model_droop took 2,024 s,
while bank_strings_swapped took 206 s, the two measurement faults 6 s each and the two solver
faults 2 s or less. No fault has a build step, and each runs in a copy of the built tree, so
no patch rebuilds the solver or its flow (the solver faults run Icarus only). Sign-off shares
the cores among the six faults, which leaves one core each, so the model bench ran at typ,
slow and fast in turn, about 11 minutes a corner. In those runs the threshold deck took 318
to 339 s and the transistor step 212 to 285 s of each.

The bench now runs the threshold deck's 100 MHz section only and the step deck's first step
only (Model note, Running the model). It runs the threshold deck beside the other decks,
which takes two simulations at once where sign-off counts one. Each column below is one
``signoff sim signoff/ldo.toml model --corner typ --out build/runs/NAME`` on the commit named,
with other simulations running on the machine at a load average of about four. The times of
the decks run from the time each deck was written to the time its log was.

=====================  ==============  ==============  ==============
Part of the run        model_before    model_after     model_parallel
=====================  ==============  ==============  ==============
commit                 28b145c         88fea6c         cc2e781
threshold deck         356 s           248 s           210 s
transistor step        358 s           65 s            65 s
other five decks       132 s           136 s           132 s
whole bench            854 s           453 s           214 s
model_droop at typ     4.26 %          0.66 %          0.66 %
=====================  ==============  ==============  ==============

The model_droop figures differ because the bench now compares the first step's droop, where it
compared the worst of three (Model note, Results). The fault's own run, ``signoff run
signoff/ldo.toml --only =spec --items=model_droop -j 1`` on a patched copy of commit cc2e781,
took 568 s and failed model_droop at every corner, with 29.7 to 43.9 %. The other five
faults, each run in the same way on its own row on a patched copy of commit 4eae98e, were
caught as before: bank_strings_swapped failed regulates_typical in 246 s, and the two solver
and two measurement faults failed their rows in 7 s or less.

``.ci/run`` on a fresh clone of commit 0b6f539, with this bench and the inv_16 clock buffer,
with an empty HOME, took 2,867 s (47.8 minutes) of wall time on the 8-core machine. The
solver's flow took 538 s, the regulator's spec check 1,268 s and its six planted faults 674 s,
and the bank's spec check 183 s. It ended ``SIGNOFF OPEN`` for the regulator and ``SIGNOFF
PASS`` for the bank. A second run on a fresh clone of commit 11a8e9a, which changed the
configuration's cell list and text only, printed the same figures in 3,139 s (52.3 minutes):
flow 629 s, spec check 1,356 s, faults 703 s and the bank's spec check 209 s. Both are within
55 minutes and still over the 40 minutes allowed.

Note that ``signoff run signoff/ldo.toml --only faults`` alone also reruns the whole spec
check without the faults, because the fault check compares with a clean run, and it gives that
run one core (the machine's cores shared among the six faults). From the spec check's CPU
time that would take over two hours, so check a single fault with the run above on a patched
copy instead.

Where the CI time goes
----------------------

``.ci/run`` runs ``make check``. The last run on a fresh clone (commit 11a8e9a, 3,139 s) spent
629 s in the build, 1,356 s in the regulator's spec check, 703 s in its six planted faults and
209 s in the bank's sign-off, one after the other. Three things set those times.

- The flow leaves most cores idle. Its detailed routing took 1,204 s of CPU in 320 s of wall
  time on eight cores, 3.8 cores on average, and its other steps use one or two
  (``build/solver/flow/logs``, ``make build`` with ``NUM_CORES`` of 8), so about 2,100
  core-seconds lie idle during a flow of about 460 s.
- The fault check lasts as long as its longest fault, and sign-off gives each fault one core.
  delay_line_outputs_swapped reran the model bench at three corners in turn (568 s), while
  bank_strings_swapped reruns one startup run (246 s) and the other four take seconds.
- Sign-off starts its runs in the order of the rows, the locked ones first. In a sign-off run
  of the circuits of commit 554c8d6 (``signoff run signoff/ldo.toml`` with five jobs, from the
  times each run's first and last files were written), the runs of the spec check
  took 9,000 CPU-seconds, and the last to start was step_fast at slow and -40 C, at 1,680 s,
  which ended the check at 1,985 s.

The following changes cut the time without easing any row, bench, corner, sample or fault.

==========================================  =====================================================
Change                                      Effect
==========================================  =====================================================
the bank's sign-off starts when its         its 30 offset samples and its DRC, LVS and extraction
layout is drawn and runs beside the build   take about 1,400 CPU-seconds with six jobs, less
and the regulator's sign-off (``make        than the cores that the flow leaves idle
check``, ``make signoff``)
the delay-line fault is a slip in the       ``signoff run signoff/ldo.toml --only =spec
line, caught by its own run at slow and     --items=update_clock_slow_cold -j 1`` on a patched
cold (Model note, Planted fault)            copy: 80 s, against 568 s for the model bench
the project's own rows with the longest     a list schedule of the recorded runs on eight
runs come first in ``signoff/ldo.toml``     cores ends about 25 s earlier
the offset deck probes the search bounds    8 transients a sample instead of 10, the same
only when the bisection never left them     offsets (11.125 and 6.625 mV, ``signoff sim
                                            signoff/ldo.toml comparator_offset --corner typ
                                            --samples 2``), 32 s a sample with two at once, and
                                            the same message when the trip lies outside
the build's nine delay-line runs go in one  three rounds took 120 s in ``make build`` (08:50:57
round in CI (``DELAY_JOBS``), and ``make    to 08:52:59 by the run logs of
check`` builds with four jobs, so the       ``build/delay_line/sim``), one round of nine on eight
environment, the Verilator model and        cores about 50 s, not measured
synthesis run beside those runs
==========================================  =====================================================

The bank's sign-off runs at a lower priority (``nice``), so that the delay-line runs and the
flow's serial steps, which hold up everything after them, keep their cores. The first whole run
of the parallel build failed in the flow: the parent make handed its job server to the stock
flow's make, whose goals then raced (no rule for ``2_1_floorplan.sdc``). ``flow/flow.sh`` now
runs the stock flow's make serially, its tools threaded by ``NUM_CORES``.

KLU in the offset deck was tried and not adopted: two samples of ``signoff sim
signoff/ldo.toml comparator_offset --corner typ --samples 2`` took 68 and 34 s with it and 75
and 37 s without, with the same offsets (11.125 and 6.625 mV), which is within the spread
of runs that share the machine.

``.ci/run`` on a fresh clone of commit 3f93dda, with an empty HOME, took 1,846 s (30.8
minutes) of wall time on the 8-core machine, within the 40 minutes allowed and just over the
aim of 30. The flow took 421 s, the regulator's spec check 1,167 s and its six planted faults
190 s, and the bank's sign-off (285 s for its spec check in the run before) ran beside the
build. The run before it, on commit 419a0db with the same circuits, took 1,776 s, with 407 s
for the flow, 1,106 s for the spec check and 196 s for the faults. The regulator ended
``SIGNOFF OPEN`` and the bank ``SIGNOFF PASS``.
``.ci/run`` on a fresh clone of commit 1d7c333, whose circuits and benches are those of
3f93dda, took 2,332 s (38.9 minutes), within the 40 minutes allowed. The flow took 547 s, the
regulator's spec check 1,453 s and its six planted faults 230 s, and the bank's spec check
374 s beside the build. Every stage took 20 to 30 % longer than in the run of 3f93dda, which
points at the machine rather than the tree. The per-bench times in the table at the top are
from this run.
