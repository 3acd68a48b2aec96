Crossings
=========

The three signed-off corners pair slow transistors with a low supply and heat, and fast
transistors with a high supply and cold, with the passives on the same side. The
specification's ranges also allow the crossings below, which are run once outside CI. Each
block's shortest testbench and the fast-mode load step run there.

==============  =======  ======  ======  ===================  ==================================
Crossing        Process  Supply  Temp.   Passives             STA delay in the co-simulation
==============  =======  ======  ======  ===================  ==================================
slow_cold       ss       1.08 V  -40 C   wcs                  slow (0.335 ns, 1.08 V, 125 C)
fast_hot_low    ff       1.08 V  125 C   bcs                  slow (0.335 ns, 1.08 V, 125 C)
fast_wcs        ff       1.32 V  -40 C   wcs                  fast (0.157 ns, 1.32 V, -40 C)
slow_bcs        ss       1.08 V  125 C   bcs                  slow (0.335 ns, 1.08 V, 125 C)
==============  =======  ======  ======  ===================  ==================================

The co-simulation picks the solver's clk_upd to en delay from the supply alone
(``benches/solver_cosim.inc``), so every crossing at 1.08 V runs with the slow corner's STA
delay, and fast_hot_low is timed more pessimistically than its transistors are. The solver's
own timing (``make build``) covers only the three corners, since the kit's standard-cell
library has no view at ss and -40 C or at ff and 1.08 V. Whether the solve path fits the
window at a crossing is therefore judged against the slow corner's path of 2.25 ns (window
2.40 ns less its 0.15 ns of setup slack in ``build/solver/timing_slow.rpt``), and at 1.32 V
against the fast corner's 0.95 ns (1.87 ns less 0.93 ns).

Running them
------------

``make crossings`` writes a configuration with the four corners under ``build/crossings/``
(it includes ``signoff/ldo.toml``, so the corners never join the sign-off rows) and runs
strongarm_decision, delay_line and unit_current there. Set ``CROSSING_BENCHES=step_fast``
for the load step, which takes about 4 minutes a crossing, and ``CROSSING_FLAGS=--schematic``
to simulate the comparator bank from its schematic.

Results
-------

The block figures come from ``make crossings CROSSING_OUT=/tmp/runs/final_crossings``, on
the final comparator (weak tail, 3.6 um2 input pair) and the 4 um vout string. The delay line
is that of the Delay line slow at cold failure note. Times are in ns.

==============  =====  =======  =======  ======  =============  ================  =========
Crossing        Latch  clk_cmp  clk_upd  Window  Unit at 0.15   Unit gate fall    Line (uA)
                                                 V headroom
==============  =====  =======  =======  ======  =============  ================  =========
slow_cold       1.02   2.00     4.79     2.79    117 uA         0.048             32.2
fast_hot_low    0.71   1.15     3.37     2.22    159 uA         0.041             36.2
fast_wcs        0.42   1.18     3.51     2.34    239 uA         0.028             43.9
slow_bcs        1.03   1.41     3.46     2.05    103 uA         0.052             32.9
==============  =====  =======  =======  ======  =============  ================  =========

The latch time is strongarm_decision's (1 mV of input, a static input and short output wires).
clk_cmp comes 0.38 ns after it at slow_bcs and 0.44 ns at fast_hot_low. In the loop the
outputs settle about 0.7 ns later than this figure at typical (the extracted-timing note), so
these two crossings have the least margin. Each header unit
still carries more than the 94 uA that 6.0 mA over 64 units needs. The window checks are:

- slow_cold: 2.79 ns against the slow path of 2.25 ns. The row update_clock_slow_cold of the
  project's own configuration keeps clk_upd within 5.0 ns at ss and 1.08 V at -40 C and 125 C
  (4.79 and 3.99 ns), on the delay_line bench.
- fast_hot_low: 2.22 ns, 0.03 ns short of the slow path. The logic at ff and 1.08 V is faster
  than at the slow corner, so this is a shortfall of the pessimistic delay only.
- fast_wcs: 2.34 ns against the fast path of 0.95 ns.
- slow_bcs: 2.05 ns against the slow path of 2.25 ns. This crossing misses: the bias current
  follows 1/R and the bcs resistors raise it by about 15 %, while the solver's logic stays at
  slow speed. It is listed, not mended.

.. crossing results begin

The load step comes from
``signoff sim /tmp/runs/final_crossings/crossings.toml step_fast --corner slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 2 --out /tmp/runs/final_crossings_step``,
with the comparator bank from its schematic, as the regulator configuration runs it. The post
step was rerun by hand with the project's Python (``python3 -m ldo.measure step --mode fast
--steps 3`` in each run folder), because the runs started without ``.venv/bin`` on the path.
Droop and settling are the worst of the three steps.

==============  ===========  ==============  =============  =====================================
Crossing        Droop (mV)   Settling        Update (ns)    Rows of the specification
==============  ===========  ==============  =============  =====================================
slow_cold       63.7         8 cycles        5.54           droop and update met, settling missed
fast_hot_low    60.7         5 cycles        4.08           droop, settling and update met
fast_wcs        60.3         10 cycles       3.92           droop and update met, settling missed
slow_bcs        62.0         6 cycles        4.26           droop, settling and update met
==============  ===========  ==============  =============  =====================================

The update at slow_cold lands 0.46 ns inside the 6 ns of the specification, where the old
delay line put it near 6.6 ns. Settling misses at slow_cold and fast_wcs, as it does at the
slow and fast corners. An earlier run of fast_wcs, on an intermediate comparator and ladder,
drooped 98.8 mV while the loop rang between -97 and +99 mV. The window at slow_bcs stays short
of the slow path, which the co-simulation cannot show, because Verilator solves in zero time.

.. crossing results end

Comparator inputs at vref_top
-----------------------------

Every comparator input sits at vref or vout, between 0.74 and 1.0 V, and so at most 0.15 V
below vin when vref is at vref_top. ``make common-mode`` writes a configuration with the slow
process at 125 C and at -40 C, each with vin at 1.08 V (vref_top 0.93 V) and 1.15 V (vref_top
1.0 V), under ``build/common_mode/``, and runs strongarm_decision with both the timed
comparator and the banks at vref_top, and the threshold testbench with vref at vref_top. The
timed comparator has 1 mV of input behind two copies of a ladder port (2.9 kOhm and its
capacitor). Times are in ns, and the threshold errors are the largest of the eight against
nominal (scaled with vref) over both clock rates, in mV.

===============  ======  =====  ========  =======  ===========  ============  ========
Corner           vin     Temp.  Decision  Latch    First set    Held          vref pin
===============  ======  =====  ========  =======  ===========  ============  ========
slow_108         1.08 V  125 C  0.49      0.62     4.6          6.5           19.9 uA
slow_cold_108    1.08 V  -40 C  0.72      0.85     6.0          6.0           21.0 uA
slow_115         1.15 V  125 C  0.41      0.53     8.5          7.6           21.6 uA
slow_cold_115    1.15 V  -40 C  0.54      0.66     6.6          6.6           22.6 uA
===============  ======  =====  ========  =======  ===========  ============  ========

Every decision lies within the 0.9 ns that the decision budget allows at the slow corner, the
slowest at -40 C and 1.08 V (0.72 ns to the output edge, 0.85 ns to the set latch). The
thresholds stay in order and inside the ramp at all four points, but they miss the 2 mV goal
by 4.6 to 8.5 mV. At 1.15 V and 125 C the +64 mV comparator first sets at +62.6 mV against
+71.1 mV nominal at 25 MHz and holds from +71.6 mV. At -40 C and 1.08 V the latch holds from
its first set, 1 to 6 mV above nominal. The vref pin takes at most 22.6 uA. The figures come
from the four runs of ``make common-mode``, each started by hand with ``-j 1``, on the ladder
of the ladder-lag failure note.
