Crossings
=========

The three signed-off corners pair slow transistors with a low supply and heat, and fast
transistors with a high supply and cold, with the passives on the same side. The
specification's ranges also allow the crossings below, which are run once outside CI. Each
block's shortest testbench and the fast-mode load step run there.

==============  =======  ======  ======  ===================  ==================================
Crossing        Process  Supply  Temp.   Passives             STA delay in the co-simulation
==============  =======  ======  ======  ===================  ==================================
slow_cold       ss       1.08 V  -40 C   wcs                  slow (1.555 ns, 1.08 V, 125 C)
fast_hot_low    ff       1.08 V  125 C   bcs                  slow (1.555 ns, 1.08 V, 125 C)
fast_wcs        ff       1.32 V  -40 C   wcs                  fast (0.669 ns, 1.32 V, -40 C)
slow_bcs        ss       1.08 V  125 C   bcs                  slow (1.555 ns, 1.08 V, 125 C)
==============  =======  ======  ======  ===================  ==================================

The co-simulation picks the solver's clk_upd to en delay from the supply alone
(``benches/solver_cosim.inc``), so every crossing at 1.08 V runs with the slow corner's routed
STA delay, and fast_hot_low is timed more pessimistically than its transistors are. The delays
are those of ``make build`` on the routed solver (``build/solver/delays_CORNER.inc``).

The kit's standard-cell library has no view at ss and -40 C or at ff and 1.08 V, so OpenSTA
cannot time the solve path there. ``make build`` therefore writes the routed solver's worst
solve path at slow as a transistor deck (``build/solver/solver_path.sp``, from
``flow/solver_path.py``): the launching comparator register, every cell of the path with its
side inputs held so that the path passes, and each net as its routed capacitance. The
solver_path bench runs it at any corner. At the three corners it gives 1.177, 1.878 and
0.773 ns (typ, slow, fast) where OpenSTA's routed path, the window less its setup slack, is
1.199, 1.892 and 0.797 ns. At a crossing the path is taken as the slow corner's routed path
scaled by the deck's delay at the crossing over its delay at slow. The net capacitances stay
those of the extraction, so the wires do not follow the passives' corner.

Running them
------------

``make crossings`` writes a configuration with the four corners under ``build/crossings/``
(it includes ``signoff/ldo.toml``, so the corners never join the sign-off rows) and runs
strongarm_decision, delay_line and unit_current there. Set ``CROSSING_BENCHES=step_fast``
for the load step, which takes about 4 minutes a crossing, and ``CROSSING_FLAGS=--schematic``
to simulate the comparator bank from its schematic.

Results
-------

The delay line and the latch at the crossings come from ``make crossings`` on the tree of
this note's commit, with the clock buffer of inv_16 cells (``build/crossings/sim``), the line
at the three corners from ``make build``, and the solve path from ``signoff sim build/crossings/crossings.toml solver_path
--corner typ,slow,fast,slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 1 --out
build/crossings/path``. The configuration's row update_clock_slow_cold runs the delay line at -40 and
125 C at every corner, and the table takes the run at each crossing's own temperature. The
latch times are strongarm_decision's from the earlier crossing runs
(``make crossings CROSSING_OUT=build/crossings``), since the comparators did not
change. Times are in ns after clk.

==============  =====  =======  =======  ======  ==========  ============  =========
Corner or       Latch  clk_cmp  clk_upd  Window  Solve path  Window over   Line (uA)
crossing                                                     the path
==============  =====  =======  =======  ======  ==========  ============  =========
typ             0.38   1.274    2.648    1.374   1.199       1.15          36.2
slow            0.62   1.742    3.985    2.243   1.892       1.19          31.3
fast                   0.993    1.888    0.895   0.797       1.12          41.9
slow_cold       0.81   1.934    4.160    2.226   1.903       1.17          31.2
fast_hot_low    0.35   1.244    2.570    1.326   1.184       1.12          33.9
fast_wcs        0.23   1.146    2.041    0.895   0.797       1.12          41.5
slow_bcs        0.61   1.587    3.829    2.242   1.892       1.19          31.6
==============  =====  =======  =======  ======  ==========  ============  =========

The solve paths at typ, slow and fast are OpenSTA's on the routed netlist. At slow_cold and
fast_hot_low they are scaled by the deck (1.889 and 1.175 ns against 1.878 ns at slow). fast_wcs
and slow_bcs have the transistors and supply of the fast and slow corners, and the deck gives
the same delay there, so their paths are those corners' own.

The window is made of minimum-length inverters and no resistor (Delay line spread over the
corners), so the bcs passives leave it unchanged at slow_bcs, where the resistor-biased line
fell 0.2 ns short of the path. Every window is at least 1.12 times its path, which the fast
corner and the crossings at ff bind. clk_cmp stays at least 0.89 ns after the latch at every
crossing, and clk_upd at ss and 1.08 V moves by 0.17 ns from 125 C to -40 C. The line draws
41.9 uA at the fast corner and 41.5 uA at fast_wcs, over its 40 uA, with clk_cmp loaded by
85 fF now that the solver's comparator registers sit on the pin without a tree.

.. crossing results begin

The load step ran at every crossing on the tree of this note's commit, with the inv_16 clock
buffer, the extracted comparator bank and the routed solver's STA delays of ``make build``
(``signoff sim build/crossings/crossings.toml step_fast --corner
slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 3 --out build/crossings/step``). The
co-simulation's en delay is the routed STA's clk_upd to en at the corner whose supply the
crossing shares: 1.555 ns (slow) at the three crossings at 1.08 V and 0.669 ns (fast) at
fast_wcs. The run also steps each crossing at -40 C for the row update_delay_slow_cold, and
those runs are listed where their temperature differs. Droop and settling are the worst of the
three steps, and the steady offset is the range of the output against vref at the sampling
edges of the last cycles of the three 4.5 mA holds.

==========================  ===========  ==========  ===========  ===============  =============
Crossing                    Droop (mV)   Settling    Update (ns)  Path error (ns)  Steady offset
==========================  ===========  ==========  ===========  ===============  =============
slow_cold                   65.9         6 cycles    6.04         0.049            +1 to +9 mV
fast_hot_low                69.8         5 cycles    4.39         0.049            -12 to -18 mV
fast_hot_low at -40 C       54.3         5 cycles    4.27         0.039
fast_wcs                    53.8         8 cycles    2.91         0.061            -5 to +3 mV
slow_bcs                    65.6         5 cycles    5.78         0.092            -2 to +8 mV
slow_bcs at -40 C           67.2         6 cycles    5.83         0.044
==========================  ===========  ==========  ===========  ===============  =============

Every crossing keeps its droop within the 95 mV of droop_fast. At fast_wcs the second step
rings by about 10 mV from sample to sample for eight cycles, as at the fast corner. At
fast_hot_low the output holds 12 to 18 mV below vref through each 4.5 mA hold, around the -16
mV threshold, and the settling measure, which takes the hold's last cycles as the final value,
counts it settled. With vout that far below vref, mean_error's 15 mV is missed at this
crossing, although the regulation bench, which measures that row, has not been run here. The
cause of the offset is the comparators' late latch (Comparator thresholds in the README), which
puts the thresholds that the loop acts on below the held decisions, further here than at slow.
That shift was found by stepping vout 1 mV a cycle and reading the word at clk_cmp, which no
bench of the project does yet. The update misses the 5.7 ns of update_delay_slow_cold only at
slow_cold (6.04 ns), and it meets the specification's 6 ns at every crossing but that one.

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
