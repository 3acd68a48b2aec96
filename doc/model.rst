Model
=====

The model is the regulator's sampled loop in Python (``ldo/model.py``). It steps the
loop one clock cycle at a time and integrates the load domain inside each cycle, so it
runs a 16-phase step sweep in well under a second where the step bench on transistors
takes about four minutes. Its parameters come from block runs at the same corner, which
the model bench makes itself, and it is held to the transistors on one figure: the droop
of the fast-mode load step.

What the model contains
-----------------------

Each cycle starts at a sampling edge and runs these steps:

1. The eight comparators compare what they see of vout with vref plus their thresholds.
   Each comparator sees vout through its own first-order lag of the ladder. Each comparator adds its own offset, one fixed draw per
   comparator, and a fresh noise sample at every decision. The count q of comparators
   that see vout above their threshold is the decision word.
2. If the latches set later than clk_cmp, the solver takes the word of the cycle before.
3. The solver (the ``Solver`` class, the integer arithmetic of ``rtl/solver.sv`` bit
   for bit, in sixteenths of a unit) turns q and the pins into k and the number of
   units that are on.
4. The headers change α_t = t_update / T into the cycle. Before that the old units
   conduct, after it the new ones, each with the unit current at the present vout
   (linear in vout around 0.9 V).
5. The units charge 1 nF behind 0.5 Ω of grid against the load current and the vout
   string of the ladder, integrated in 40 sub-steps a cycle in fast mode and 80 in
   economy mode.

Steps, settling and droop are measured with ``ldo.measure``, the step bench's own
measure: each step held 20 cycles, the final value the mean of the hold's last 10
cycles, the droop taken from the mean of the three cycles before the step.

The loop equations themselves are in ``linear_response`` and ``characteristic``, which
the tests use for the cases with known answers: a deadbeat loop (a = 2, b = 1 and
α_s = α_t at r = 1 answers a load step in one cycle), the root at z = -1 where
r (a + b)(1 - 2 α_t) = 4 (1 - 2 α_s), and a loop held at the clamp at 0.

Where each figure comes from
----------------------------

The model bench runs the project's own block decks at the corner that sign-off gives it,
through ``$SIGNOFF_HEADER`` and the sign-off netlist. The comparator bank is simulated
from its extraction, as the loop benches simulate it.

======================  ===================================================  ==========================
Model figure            Block run                                            Printed by the block as
======================  ===================================================  ==========================
unit current, slope     ``benches/unit_current.sp`` at vout 0.85, 0.9, 0.95  id_ua_0p85 ... id_ua_0p95
update time             ``benches/delay_line.sp`` (clk_upd after the         t_upd_ns
                        buffered clock), STA clk_upd to en from the build,
                        and the unit's own driver from
                        ``benches/unit_current.sp``                          gate_delay_ns
clk_cmp                 ``benches/delay_line.sp``                            t_cmp_ns
latch delay             ``benches/strongarm_decision.sp``, 1 mV input        latch_ns
sampling edge           the bench clock's half swing plus the clock buffer   t_buf_ns
                        of ``benches/delay_line.sp``
thresholds              ``benches/thresholds.sp``, 100 MHz section           th0_mv ... th7_mv
ladder lag, string      ``benches/ladder_lag.sp``                            lag0_ns ... lag7_ns,
                                                                             string_kohm
comparator noise        ``benches/comparator_noise.sp``, with the            comparator_noise.txt,
                        integration time from ``strongarm_decision.sp``      comparator_transfer.txt
comparator offsets      sigma 4.91 mV, typed in                              (see below)
======================  ===================================================  ==========================

The offset sigma is the extracted bank's, 30 fixed-seed samples of ``signoff run
signoff/comparator_bank.toml`` on commit 554c8d6 (4.91 mV, 4.94 mV in the regulator's own
run). It is typed in once, as ``OFFSET_SIGMA_MV`` of ``ldo/margins.py``. The eight offsets are one draw from it with the seed
``comparator-offsets``. The G_S word at each corner is the one ``benches/gs_words.inc``
gives for that corner's vin at vref 0.9 V, as in the loop benches.

The block figures of the current tree are below, from the bench's own block runs
(``signoff sim signoff/ldo.toml model --corner CORNER --out build/runs/model_CORNER`` on
commit 53f7b8e, whose circuits are those of commit 554c8d6), with the en delay from the
build's routed STA (``build/solver/delays_CORNER.inc``).

==============================  ===============  ===============  ===============
Figure                          typ              slow             fast
==============================  ===============  ===============  ===============
unit current at 0.9 V           269.7 µA         119.7 µA         534.2 µA
unit current slope              -2.27 /V         -4.32 /V         -1.46 /V
r (unit over the word's unit)   1.00             0.78             1.35
update after the buffered clk   3.68 ns          5.59 ns          2.58 ns
clk_cmp                         1.27 ns          1.74 ns          0.99 ns
latch set                       0.37 ns          0.61 ns          0.23 ns
clock buffer                    0.14 ns          0.20 ns          0.10 ns
ladder lag, lower and upper     0.77, 0.74 ns    0.86, 0.84 ns    0.69, 0.66 ns
vout string                     40.0 kΩ          45.0 kΩ          35.7 kΩ
integration time (decision)     0.279 ns         0.473 ns         0.180 ns
comparator noise, rms           1.75 mV          2.07 mV          1.47 mV
==============================  ===============  ===============  ===============

The update time is clk_upd (2.65, 3.99 and 1.89 ns) plus the routed STA delay to en (0.997,
1.555 and 0.669 ns) plus the unit's driver (0.032, 0.045 and 0.026 ns).

Comparator noise
----------------

ngspice has no periodic noise analysis, so the comparator noise is an estimate from a
``.noise`` run of one comparator, not a simulation of the clocked circuit. The deck holds
clk at 0.45 vdd, where the precharge devices release and the tail conducts, with both
inputs at 0.9 V behind a 2.9 kΩ rppd ladder port and its 30 fF MIM capacitor. There the
integrating nodes (dn, dp) sit 0.1 to 0.2 V below vin (1.069, 0.969 and 1.109 V at typ, slow
and fast, printed as node_v) and the input pair is in saturation. At half swing, the bias of
the earlier deck, the tail had already pulled the nodes to 0.37 V at typical, the pair was in
triode and the gain to the nodes was 0.06, so the input-referred density rose steeply with
frequency and its integral (3.9 mV at typical) described no decision.

The deck writes the output noise density at the nodes and, from an ``.ac`` run of the same
circuit, the transfer from the input to the nodes. The bench takes the integration time T
as the decision time of ``benches/strongarm_decision.sp`` and refers the nodes' noise over
that time to the input:

- The noise the nodes carry at the decision is the change of their noise over T, whose
  variance is the output density weighted by 4 sin²(πfT).
- The signal they carry is the step response of the transfer at T, computed from the
  transfer's real part.
- The estimate is the ratio of the two.

For a node behind one pole with white noise, this gives the closed form that
``tests/test_model_bench.py`` checks, and for an ideal integrator it gives the
input-referred density over the noise bandwidth 1/(2T). The bench stops with an error if a
spectrum is missing, short, garbled or negative, if the two spectra do not span the same
frequencies, or if the input density falls under the ports' own floor (12.8 nV/√Hz at 25 C),
which would mean the rppd resistors make no noise.

A hand estimate at the same bias, from the deck's operating point at typical (input devices
at 10.2 µA with a gm of 0.247 mS, the nodes loaded by 60 µS of precharge device and output
conductance, which with the measured gain of 4.1 and its pole near 400 MHz gives about 24 fF
a node) and T = 0.279 ns:

=====================================  ==================  ====================
Source                                 Input density       rms over 1/(2T)
=====================================  ==================  ====================
input pair, 2 · 4kT/gm                 11.6 nV/√Hz         0.49 mV
ports, 4kT · 5.8 kΩ                    9.8 nV/√Hz          0.41 mV
kT/C of both nodes over gm T/C = 2.9                       0.20 mV
sum                                    15.2 nV/√Hz         0.67 mV
=====================================  ==================  ====================

The deck's input density at 10 MHz is 16.9 nV/√Hz, within 11 % of the hand sum. The pair
alone scales as 1/√gm and would reach 0.2 mV at a gm of about 1.5 mS. The estimate from
``.noise`` is 1.75 mV at typical (``signoff sim signoff/ldo.toml comparator_noise --corner
typ,slow,fast -j 1 --out build/runs/noise_corners`` on commit 53f7b8e, referred with the
decision times of the last sign-off run), 2.6 times the hand sum, because at this bias the
precharge devices still load the nodes. Their pole lies near 1/T, so in 0.279 ns the signal
builds only 1.16 of the transfer's low-frequency 4.1 while the nodes' noise over the same
time keeps its wideband part. The estimate is therefore pessimistic, and the model takes it
as it is.

Running the model
-----------------

``make model`` prints the calculation's table and then runs the bench at typical. The
bench alone is::

   signoff sim signoff/ldo.toml model --corner typ

It runs the six block decks and the transistor step, each in its own folder, prints the
block figures, replays the step on the model, sweeps the model and prints the comparison. It
exits non-zero if a simulation fails or a figure is missing.

The bench runs only the parts of two decks that the model and the comparison read:

- The threshold deck (``benches/thresholds.sp``) stops at 3400 ns, the end of its 100 MHz
  ramp, and its 25 MHz reads are left out. The model takes only th0_mv to th7_mv, which
  the 100 MHz section prints.
- The transistor step is ``benches/step_fast.sp`` with the regulator and the co-simulated
  solver, stopped at 240.34 ns, where the hold of the deck's first step ends (one step of
  0.5 to 4.5 mA, 0.3 ns after a sampling edge, held 20 cycles).

The threshold deck runs beside the other five decks and the transistor step, so the bench
has two simulations going at once. The threshold deck alone takes about as long as the rest,
so the bench takes about half the time of running them in turn. This matters most in the
planted fault below, which sign-off runs on one core at the three corners in turn.

``python3 -m ldo.model`` prints the calculation with the figures typed into
``CORNERS`` (``--startup``, ``--error``, ``--margin`` and ``--search`` print the start
from reset, the mean error, the large-signal margin and the structure search).

Results
-------

The bench replays the step deck's first step (0.3 ns after an edge, after a start 8 mV above
vref) on the model without offsets or noise, because the transistor run has neither, and
compares its droop with the transistor run's droop of the same step at the same corner. The
replay and the transistor run both end where the step's hold ends, so both measure the step
over the same 20 cycles. The architecture (Benches and rows) names this phase the worst. In
the ``.ci/run`` of commit 5ccb1b6 it gave the transistors' largest droop at slow and fast,
and at typ the third step drooped 2.5 mV more.

At typ the model droops 54.3 mV and the transistors 54.66 mV, so droop_error_pct is 0.66 %
(``signoff sim signoff/ldo.toml model --corner typ --out build/runs/model_parallel`` on
commit cc2e781). The bench with the whole three-step deck, on commit 28b145c, printed the same
54.3 and 54.66 mV for the first step, and 4.26 % from the worst droop of each (54.71 and
57.14 mV, both the third step), in the same command with ``--out build/runs/model_before``.
In the ``.ci/run`` of commit 5ccb1b6, whose circuits are those of commit 28b145c, the first
step drooped 66.49 mV on the model and 67.39 mV on transistors at slow, and 47.96 and 47.27 mV
at fast, which would give 1.3 and 1.5 %.

With the top level's inv_16 clock buffer (clock buffer note) the sign-off run ``signoff run
signoff/ldo.toml --only spec`` on commit 2a9b700 gave droops of 54.32, 66.52 and 47.96 mV on
the model against 53.81, 66.09 and 46.97 mV on transistors at typ, slow and fast, so
droop_error_pct is 0.96, 0.65 and 2.09 %.

With the noise referred over the integration time and the bank's 4.91 mV offset sigma, the bench
(``signoff sim signoff/ldo.toml model --corner CORNER --out build/runs/model_CORNER`` on commit
53f7b8e, three runs in turn) printed:

==========================================  ============  ============  ============
Figure                                      typ           slow          fast
==========================================  ============  ============  ============
droop, model and transistors (mV)           54.32, 53.81  66.52, 66.09  47.96, 46.97
droop_error_pct (at most 15 %)              0.96          0.65          2.09
settling, model and transistors (cycles)    8 and 8       5 and 5       5 and 8
noise estimate, rms (mV)                    1.75          2.07          1.47
mean_settle_cycles (stretch, 3.5 cycles)    4.75, missed  4.88, missed  13.4, missed
ripple_mv at 2 mA (stretch, 20 mV)          21.5, missed  0.008, met    25.7, missed
no noise or offsets: mean settling, ripple  5.31, 13.5    4.81, 0.008   6.81, 17.4
16-phase droop and worst settling           67.3, 8       70.6, 6       63.2, 21
random loads, worst and mean error (mV)     46.2, 7.2     45.5, 7.9     44.5, 7.8
==========================================  ============  ============  ============

The droop rows are those of the last sign-off, because the circuits are. The stretch rows moved
with the noise, which fell from 2.8 to 3.9 mV at the half-swing bias to 1.5 to 2.1 mV. At slow
the loop rests on a fixed point at 2 mA, where the headers' current, falling with vout, meets
the load inside a zone, and neither the offsets nor 2 mV of noise move it off, so the ripple is
8 µV. signoff takes so small a figure in mV for a missing prefix unless the bench lists it in
as_printed, which the model bench in ``signoff/ldo.toml`` does. At typ and fast the offset draw
leaves a limit cycle just over the 20 mV of the ripple row. The Fast-mode settling note
(Offsets and the output range) gives the spread over 20 offset draws.

The tables below come from the bench before it was cut to the first step, and compare the
worst droop of the three steps (0.3, 3.5 and 6.8 ns after an edge, each from a settled output).

``signoff sim signoff/ldo.toml model --corner typ,slow,fast -j 2 --out build/model_runs``
on commit 015e230 (circuits of commit 23a69f5, the bank extracted and the
routed solver's en delays) printed the figures below. Its three rows agree with the sign-off of
commit 23a69f5 (``.ci/run``) to the last digit printed there.

==========================================  ============  ============  ============
Figure                                      typ           slow          fast
==========================================  ============  ============  ============
droop, model, steps 1 to 3 (mV)             61.5          69.0          56.6
                                            45.2          52.7          42.2
                                            62.8          46.3          59.2
droop, transistors, steps 1 to 3 (mV)       61.4          70.0          55.5
                                            51.7          79.2          38.1
                                            71.9          60.4          54.1
droop_error_pct (at most 15 %)              12.6          13.0          6.59
settling, model and transistors (cycles)    5 and 4       8 and 8       8 and 7
update, model and transistors (ns)          4.18, 4.52    5.50, 6.06    3.52, 3.77
noise estimate, rms (mV)                    11.75         10.99         9.44
mean_settle_cycles (stretch, 3.5 cycles)    14.6, missed  12.7, missed  13.3, missed
ripple_mv at 2 mA (stretch, 20 mV)          53.3, missed  62.2, missed  55.4, missed
mean settling and ripple without noise      4.19, 15.9    5.25, 0.003   6.19, 16.6
==========================================  ============  ============  ============

The droop row is met at every corner. The model's worst step droops 12.6 and 13.0 % less than
the transistors' at typ and slow, and 6.6 % more at fast. The model's update is the blocks' sum and falls 0.25 to 0.56 ns
short of the step bench's update_ns, which carries the load of the whole array. The stretch
rows are missed because of the noise estimate, which is 9 to 12 mV rms at the current bias of
the ``.noise`` run. The architecture's Margins section gives the reason: that referral is not
the decision's noise, which a hand estimate puts near 0.2 mV rms for the input pair. Without
the noise the mean settling is 4.2 to 6.2 cycles. The 0.003 mV at slow is a fixed point of the
noiseless loop at 2 mA.

The table and the figures after it are from the earlier tree recorded in commit 6810ef7, with
the schematic bank and the pre-layout en delays, and have not been repeated on the current
tree. Each column is one run of ``signoff sim signoff/ldo.toml model --corner CORNER``, and
``make model`` repeated the typical one with the same figures.

==========================================  ============  ============  ============
Figure                                      typ           slow          fast
==========================================  ============  ============  ============
droop, model, steps 1 to 3 (mV)             53.8          60.2          50.7
                                            69.1          55.2          37.6
                                            59.8          63.9          57.3
droop, transistors, steps 1 to 3 (mV)       53.6          60.2          49.6
                                            68.5          55.0          45.1
                                            64.4          61.5          56.2
droop_error_pct (at most 15 %)              0.88          3.98          2.06
settling, model and transistors (cycles)    4 and 8       6 and 6       6 and 6
mean_settle_cycles (stretch, 3.5 cycles)    3.88, missed  4.69, missed  6.81, missed
ripple_mv at 2 mA (stretch, 20 mV)          20.5, missed  0.0, met      24.0, missed
bench run time                              8.6 min       8.2 min       8.5 min
==========================================  ============  ============  ============

The mean settling and the ripple are those of the model with the offsets and the
noise, over 16 phases of the 0.5 to 4.5 mA step. Without them the mean settling is 3.94,
5.00 and 3.06 cycles and the ripple 15.1, 0.0 and 17.2 mV. A ripple of 0.0 mV is a load
at which the unit current's fall with vout gives a fixed point inside the dead zone, and
the noise is too small to leave it. The run times are wall times of single runs, two at
once on the 8-core machine.

The sweeps print, at each corner:

- the 16-phase droop and worst settling (66.2, 69.8 and 60.8 mV, and 5, 6 and 21
  cycles, where 21 is the measure's count for a step that never settles inside its
  hold);
- G_S at half and at one and a half times the word: the worst droop grows to 74.1, 75.8
  and 64.7 mV at half the word, and some phase fails to settle at both ends at every
  corner except slow at 1.5 times;
- 600 cycles of random loads (seed ``random-loads``, 30 levels from 0.1 to 4.5 mA, each
  held 5 to 40 cycles): the worst distance of vout from vref is 48.5, 47.4 and 39.6 mV and the mean
  7.2, 7.6 and 7.2 mV.

Solver vectors
--------------

``tests/solver/model_vectors.py`` records the solver's inputs and k from four model runs
at the typical corner's words and writes ``tests/solver/model_vectors.svh``, which the
Icarus testbench includes after its directed cases: the step deck's run from reset (104
cycles), a start from 0 V into 450 Ω (120 cycles), a change to economy mode and back
in the specified order at 1 mA (84 cycles) and the random loads (300 cycles). ``make
solver-test`` checks that the committed file matches the model before it runs the
testbench, so rerun the script after any change to the model's solver.

Planted fault
-------------

The model takes its update time from the delay line's own run (t_upd_ns of
``benches/delay_line.sp`` plus the routed en delay and the header driver), so a slip inside
the delay line moves a figure of the model. The fault ``delay_line_window_length`` draws one
PMOS of the solve window (XMWP6) 1.3 um long instead of 0.13 um, a slip of the decimal point.
That stage then pulls up about ten times more weakly, and clk_upd rises later. The row
update_clock_slow_cold (clk_upd at most 5.0 ns after clk at slow, 1.08 V, -40 and 125 C)
catches it. ``signoff run signoff/ldo.toml --only =spec --items=update_clock_slow_cold -j 1``
on a patched copy of the tree of this note gave:

=====================  ============  ============
Figure at slow         -40 C         125 C
=====================  ============  ============
t_upd_ns, clean        4.160         3.985
t_upd_ns, with fault   5.318         5.597
=====================  ============  ============

The clean figures are the build's delay-line runs (``build/delay_line/sim``). The row fails at
both temperatures, and the fault's run took 80 s on one core. The model bench at typical on
the patched copy (``signoff sim signoff/ldo.toml model --corner typ``) took t_upd of 3.598 ns
from the line's run, against 2.648 ns, and its figures moved with it: update_ns from 3.677 to
4.627 ns, alpha_t from 0.368 to 0.463 and the model's droop from 54.32 to 58.54 mV. The
transistor step moved alike (53.81 to 57.79 mV), so model_droop stays met (1.30 %). The
clean figures are the model bench's in a sign-off run of the circuits of commit 554c8d6.

The fault it replaces swapped the delay line's two outputs where the analog top places it.
The model's block runs could not see that slip, so only the comparison with the transistor
step caught it (model_droop of 29.7 to 43.9 % at the three corners), and its rerun of the
whole model bench at every corner took 568 s of the fault check. A slip inside a measured
block moves the model's parameters with it and leaves model_droop met, so that row has no
planted fault of its own.

Limits
------

- The comparators sample at the edge through first-order lags. Their aperture, kickback
  and the residue of the last decision are in the thresholds and lags only as far as the
  block runs contain them.
- The offsets are one draw, and the rows judge that draw alone. The margins calculation
  (``ldo/margins.py``) runs 20 draws.
- The noise is an estimate from ``.noise`` at one operating point.
- The model keeps no supply droop, no header gate slew and no clock jitter.
