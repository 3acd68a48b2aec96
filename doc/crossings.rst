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

The delay line at the crossings comes from ``signoff sim build/crossings/crossings.toml
delay_line --corner slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 2 --out build/crossings/sim85``
(the configuration that ``make crossings`` writes), the line at the three corners from ``make
build``, and the solve path from ``signoff sim build/crossings/crossings.toml solver_path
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
typ             0.38   1.269    2.643    1.374   1.199       1.15          36.2
slow            0.62   1.722    3.964    2.243   1.892       1.19          31.3
fast                   0.991    1.886    0.895   0.797       1.12          41.9
slow_cold       1.02   1.915    4.141    2.226   1.903       1.17          31.2
fast_hot_low    0.71   1.229    2.556    1.327   1.184       1.12          33.9
fast_wcs        0.42   1.144    2.039    0.895   0.797       1.12          41.5
slow_bcs        1.03   1.562    3.804    2.242   1.892       1.19          31.6
==============  =====  =======  =======  ======  ==========  ============  =========

The solve paths at typ, slow and fast are OpenSTA's on the routed netlist. At slow_cold and
fast_hot_low they are scaled by the deck (1.889 and 1.175 ns against 1.878 ns at slow). fast_wcs
and slow_bcs have the transistors and supply of the fast and slow corners, and the deck gives
the same delay there, so their paths are those corners' own.

The window is made of minimum-length inverters and no resistor (Delay line spread over the
corners), so the bcs passives leave it unchanged at slow_bcs, where the resistor-biased line
fell 0.2 ns short of the path. Every window is at least 1.12 times its path, which the fast
corner and the crossings at ff bind. clk_cmp stays at least 0.52 ns after the latch at every
crossing, and clk_upd at ss and 1.08 V moves by 0.18 ns from 125 C to -40 C. The line draws
41.9 uA at the fast corner and 41.5 uA at fast_wcs, over its 40 uA, with clk_cmp loaded by
85 fF now that the solver's comparator registers sit on the pin without a tree.

.. crossing results begin

The load step at slow_bcs, the crossing where the resistor-biased window fell short, was rerun
with the inverter line and the routed delays of the flow run before the last (1.478 ns at
1.08 V), with clk_cmp still loaded by 58 fF at the top level
(``signoff sim build/crossings/crossings.toml step_fast --corner slow_bcs -j 2 --out
build/crossings/step``, which also runs it at -40 C for the row update_delay_slow_cold). The
comparator bank is extracted, as the regulator configuration runs it. Droop and settling are
the worst of the three steps.

======================  ===========  ==============  =============  ===============
Crossing                Droop (mV)   Settling        Update (ns)    Path error (ns)
======================  ===========  ==============  =============  ===============
slow_bcs                75.1         9 cycles        6.00           0.076
slow_bcs at -40 C       67.8         7 cycles        6.14           0.103
======================  ===========  ==============  =============  ===============

At slow_bcs the output overshoots to about 920 mV after the second step and returns to its
band only after 9 cycles. The update meets the 6 ns of the specification there and misses the
5.7 ns of update_delay_slow_cold at -40 C. The path error at -40 C passes 0.1 ns, because the
co-simulation keeps the STA delay of 125 C there. The other three crossings were last stepped with
the resistor-biased line and the pre-layout STA delay of 0.335 ns (``signoff sim
build/crossings/crossings.toml step_fast --corner
slow_cold,fast_hot_low,fast_wcs,slow_bcs -j 2 --out build/crossings/step``). They
settled in 8, 5 and 10 cycles at slow_cold, fast_hot_low and fast_wcs, and they were not rerun.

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
