Solver
======

The solver turns the eight comparator decisions of a cycle into the number k of
conducting header units. It evaluates the loop equation

.. code-block:: text

   k[n] = k[n-1] + ( G_S (a ê[n] - b_j ê[n-1]) - α_s (k[n-1] - k[n-2]) ) / (1 - α_s)

with ê in volts, G_S in header units per volt and b_j the b share of the level that
ê[n-1] took. The source is ``rtl/solver.sv`` and the co-simulation wrapper is
``rtl/solver_cosim.sv``. Its integer arithmetic is modelled bit for bit by the
``Solver`` class of ``ldo/model.py``, which also carries the sampled loop that chose
the constants below.

Ports
-----

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
clk_cmp       input      samples the comparator word (comp)
clk_upd       input      updates k and en, and samples fast, ld_en and the words
rst_n         input      asynchronous reset, active low
fast          input      1 for fast mode, 0 for economy mode
ld_en         input      1 turns the loop-delay term on (normal use)
comp[7:0]     input      comp[i] = 1 when vout is above threshold i
gs_fast[9:0]  input      G_S for fast mode, LSB 1 unit per volt
gs_eco[9:0]   input      G_S for economy mode, LSB 1 unit per volt
en[63:0]      output     thermometer code of k, en[i] = 1 turns header unit i on, and in economy mode the half unit on en[63]
============  =========  ==========================================================

The co-simulation wrapper has one input vector
``din[32:0] = {clk_cmp, clk_upd, rst_n, fast, ld_en, comp[7:0], gs_fast[9:0], gs_eco[9:0]}``
and the output ``en[63:0]``.

Arithmetic
----------

The word is reduced to q, the number of comparators that see vout above their
threshold. A swapped pair of inner thresholds therefore costs one level and never
a sign. The quantized error and the b share of each level are

=========  ====  ====  ====  ====  ===  ====  ====  ====  =====
q          0     1     2     3     4    5     6     7     8
=========  ====  ====  ====  ====  ===  ====  ====  ====  =====
ê (mV)     +80   +48   +20   +6    0    -6    -20   -48   -80
b_j / a    3/8   5/8   5/8   7/8   0    7/8   5/8   5/8   3/8
=========  ====  ====  ====  ====  ===  ====  ====  ====  =====

A level with b_j = a would be a pure proportional kick that the next cycle takes
back, and b_j = 0 would be pure integral. The inner level keeps 1/8 of its step as
integral, which is enough to pull a static error out of the ±6 to ±16 mV band, and
the outer level keeps 5/8, which carries the recovery from a load step. The outer level
is 80 mV rather than the 96 mV of the search's best set, because 96 mV with 2/8 left a
±60 mV limit cycle at slow, vref 0.8 V and 4.5 mA (see Choosing the structure).

k is held in sixteenths of a unit (four fractional bits) and is saturated to 0 to
1024, so it never wraps. Both modes use a = 1 and the levels above.

==========  =====  =============  ==============  ============
Mode        α_s    Table scale    α_s/(1-α_s)     Alpha weight
==========  =====  =============  ==============  ============
fast        1/3    393 / 2^14     1/2             512 / 1024
economy     0.05   276 / 2^14     1/19            54 / 1024
ld_en low   0      262 / 2^14     0               0
==========  =====  =============  ==============  ============

The table scale is a/(1-α_s) times 1 mV times 16. The table holds four magnitudes,
``T_j = (G_S scale m_j + 2^13) >> 14`` for m_j = 80, 48, 20 and 6 mV, and its sign
follows q. The b shares are a second table, ``B_j = (T_j n_j + 4) >> 3`` with n_j
the eighths above, registered a cycle after T_j so that no multiplication sits in
the history path. The loop-delay term is ``((k[n-1] - k[n-2]) w + 512) >>> 10``
with the alpha weight w.

en is the thermometer code of the integer part of k, so k = 23.5 turns on
en[0] to en[22]. In economy mode k's first fractional bit also turns en[63] on from the
fall of clk_upd to its next rise, half a unit on average, so k = 23.5 adds that pulse
(economy step note).

Anti-windup
-----------

The history always holds what was applied. The α_s term uses the registered
(saturated) values of k[n-1] and k[n-2]. When the request of a cycle falls below 0,
only k[n-2] was actually taken away, so the next cycle's b term returns at most
k[n-2] (``b_limit_q``, formed a cycle ahead as the lesser of each B_j and k). A
request above 1024 keeps its b term. For example, with k held at 0 by a light
load, a move of ê from -20 to -6 mV leaves k at 0, where the plain equation would
raise it by several units. The first cut dropped the b term after every clamp,
which lost the b share of a correction that was partly applied and left the
output low at light load.

Soft start
----------

From reset every comparator reads low, and the outer level alone would drive k to
full scale within two cycles. A soft start therefore follows reset. While
``starting_q`` is set, k rises without the table by a fixed step a cycle, and the
step is smaller once vout is above the lowest threshold.

==========  ===================  =======================
Mode        q = 0                q = 1 to 3
==========  ===================  =======================
fast        6/16 unit a cycle    2/16 unit a cycle
economy     2/16 unit a cycle    1/16 unit a cycle
==========  ===================  =======================

The first sample with q of at least 4 ends the ramp. That cycle runs with the
history cleared (k[n] = k[n-1] + T(q)), and the loop takes over from the next one.
Ending on q = 4 alone would fail, because near vref the ramp raises vout by more
than the dead zone's width in a cycle and a sample can jump over it. The mode
register clears with reset, so the first cycle after reset always takes the
economy step. A loop bench that starts with vout at vref hands over in its first
cycle.

The steps were chosen with ``python3 -m ldo.model --startup`` for an overshoot of
at most 60 mV above vref and a start within 100 cycles at every corner, with the
startup bench's 450 Ω and with no load (the ladder's 40 kΩ only).

==========  ===========  ================  =================  ================  =================
Corner      vref (V)     450 Ω, peak (mV)  450 Ω, cycles      no load, peak     no load, cycles
==========  ===========  ================  =================  ================  =================
typ         0.80         27.6              34                 48.2              30
typ         0.90         27.2              39                 43.7              33
typ         1.00         19.4              46                 41.0              36
slow        0.80         18.7              49                 33.8              40
slow        0.90         9.9               60                 28.9              44
slow        0.93         8.0               66                 27.1              46
fast        0.80         43.8              26                 46.1              23
fast        0.90         44.7              29                 42.5              25
fast        1.00         34.8              32                 52.6              28
==========  ===========  ================  =================  ================  =================

Cycles count from reset to the first sample within 10 mV of vref. A q = 0 step of
4/16 peaks at 31 mV at most but needs 93 cycles at slow and vref_top, and 8/16
peaks at 64 mV at the fast corner with no load, so 6/16 is the middle. The model's
unit current below 0.8 V is a linear extrapolation limited to three times its value
at 0.9 V, so the start times are rougher than the peaks.

Mode changes and reset
----------------------

fast and ld_en are sampled at clk_upd together with the table for the next
cycle, so a change takes effect at the next clk_cmp. In that first cycle the
history terms are cleared and ``k[n] = k[n-1] + T(q)``. A change of ld_en is
handled like a change of mode. The gain words must be held still while the
solver runs.

rst_n low clears k, the history, the tables and en at once, without a clock, and
sets ``starting_q``. The table is loaded at the first clk_upd after the release.

Timing
------

Only the count and the select sit between clk_cmp and clk_upd. The tables, the b
term, the α_s term and the nine candidates k(q) are computed from registers
loaded at clk_upd and have a whole cycle. Each candidate is also decoded to its
own 64-bit thermometer code within that cycle. At clk_cmp only the comparator
word is registered.

The window holds the module ``solver_select``. It sorts the word into
``at_least[j]`` (at least j comparators high), picks k and its clamp flag with
the one-hot count, and forms each en bit as
``en[i] = code(8)[i] | OR over q < 8 of (!at_least[q+1] & code(q)[i])``. This is
exact because the codes never rise with q, which holds as long as the table
magnitudes fall from T_0 to T_3 and the soft-start steps fall from q = 0 to q = 3.

The history arithmetic is carried in carry-save form to keep one carry chain per
candidate. k[n-2] w is registered a cycle ahead (``history_q``, with the weight
of the pins' mode), the product k[n-1] w - k[n-2] w + 512 is a tree of full
adders whose rounding carry comes from its ten fraction bits, and the base
k[n-1] - b - α term is never resolved. The history is cleared in the first cycle of a
new mode or ld_en (``mode_changed_q``, set a cycle ahead) and during the soft start.

===================  ========  ==========  ===================================================
Register             Clock     Loaded      Contents
===================  ========  ==========  ===================================================
comp_q               clk_cmp   every edge  comparator word of this cycle
clamped_q            clk_upd   every edge  last request was below 0
starting_q           clk_upd   every edge  soft start still running
at_least_last_q      clk_upd   every edge  sorted comparator word of the last cycle
mode_q, ld_q         clk_upd   every edge  mode of the coming cycle
mode_changed_q       clk_upd   every edge  the coming cycle is the first of a new mode or ld_en
b_pending_q          clk_upd   every edge  the b shares follow a new level table
k_q, en_q            clk_upd   gated       k[n-1] (applied value) and its thermometer code
half_q               clk_cmp   every fall  k's first fractional bit in economy mode, for the pulse on en[63]
history_q            clk_upd   gated       k[n-2] times the alpha weight of the coming cycle
level_q, gain_word_q clk_upd   gated       level table T_j of the coming cycle, and the word it came from
b_level_q            clk_upd   gated       b shares B_j
b_limit_q            clk_upd   gated       lesser of B_j and k[n-2], used after a clamp at 0
===================  ========  ==========  ===================================================

Registers that hold their value between changes of the words, the mode or k are written with
an enable, and synthesis gates their clocks with the kit's sg13g2_lgcp_1 (``clockgate`` in
``flow/synth.tcl``), one gate for each group below. No enable changes the function: each is
false only in a cycle in which the group would load the value it already holds.

=====================  =====  ===========================================================
Gated group            Flops  Loaded unless
=====================  =====  ===========================================================
k_q, en_q              75     q = 4 in a quiet cycle (below)
level_q, gain_word_q   49     the selected gain word, fast and ld_en match the stored ones
b_level_q              42     neither this cycle nor the last loaded the level table
b_limit_q              42     every clamp limit keeps its value
history_q              19     k[n-1] w keeps its value
=====================  =====  ===========================================================

With q = 4 the request is k[n-1] less the b and α_s terms. A cycle is quiet when both are
zero: the b term is off or its magnitude is 0, and the α_s term is off or k[n-1] w - k[n-2] w
lies in [-512, 511], which rounds to 0. That difference is taken from ``history_d`` and
``history_q`` rather than from the carry-save tree, so the test stays off the history path,
and a change of mode is never quiet because ``history_d`` carries the pins' weight. Only
the count (``hold`` in ``solver_select``) lies between clk_cmp and this gate. At no load the
loop sits in the dead zone with k at rest for most cycles, so k, en and their part of the
tree are then idle. The header enables were first gated on a change of k's integer part,
picked from all nine candidates, but that enable ends the history path and missed setup in
the flow (Solver clock-gate and history timing).

``flow/synth.tcl`` reads the source with ``--keep-hierarchy``, builds sums as
carry-save trees with Sklansky carry chains, and runs abc with buffering and
sizing against the en load. ``solver_select`` is mapped with a 300 ps target and
the rest with 3 ns, because abc applies one target to every path of a module.
Then ``clockgate`` puts an sg13g2_lgcp_1 ahead of every group of at least four
registers that share an enable. The netlist is flattened afterwards.

``flow/sta.tcl`` times a netlist at the kit's slow, typical and fast Liberty
corners with a 5 % derate, early and late, on cells and wires. The clocks have the
fast-mode period of 10 ns, and clk_upd follows clk_cmp by the window that
``benches/delay_line.sp`` measures at the same corner. Each en drives 8 fF (the header
driver input and its wire). The synthesized netlist is timed with ideal clocks
(``build/solver/timing_synth_CORNER.rpt``). The routed netlist is timed with its clock
tree, its SPEF and propagated clocks (``build/solver/timing_routed_CORNER.rpt``), and that
run writes ``build/solver/delays_CORNER.inc`` with the clk_upd to en delay for the
co-simulation. Once the tree is built the input delays count from the clocks' mean arrival
at the registers (``at_mean_arrival`` of the sign-off's SDC helper), because the analog side
delivers comp and the mode pins against the clock at the registers, while en counts from
the clk_upd pin, so that its delay includes the tree.

The figures below come from ``make build`` on this source, with the windows of the
delay_line runs at each corner. Every slack is the worst over all path groups, including
the clock gates' setup and hold.

==============  =======================  ===========  =============  ==========  ==========
Netlist, corner clk_cmp, clk_upd (ns)    Solve setup  History setup  Least hold  en delay
==============  =======================  ===========  =============  ==========  ==========
pre-layout typ  1.274, 2.648             -0.077 ns    4.117 ns       0.043 ns    0.226 ns
pre-layout slow 1.742, 3.985             -0.033 ns    0.902 ns       0.058 ns    0.335 ns
pre-layout fast 0.993, 1.888             -0.071 ns    4.907 ns       0.028 ns    0.157 ns
routed typ      1.274, 2.648             0.209 ns     3.803 ns       0.128 ns    0.982 ns
routed slow     1.742, 3.985             0.408 ns     0.187 ns       0.182 ns    1.542 ns
routed fast     0.993, 1.888             0.119 ns     4.464 ns       0.087 ns    0.654 ns
==============  =======================  ===========  =============  ==========  ==========

The pre-layout netlist has ideal clocks, so its en registers lose the 0.9 ns at slow by which
their gate and tree trail the comparator registers, and its solve slack at typ and fast is
slightly negative. Only the routed figures count. The window is 1.18, 1.22 and 1.15 times the
routed solve path (window less setup slack) at typ, slow and fast.

The en delay is that of en[62:0]. en[63] passes one more gate, the one that adds the
economy-mode half unit (economy step note), and is reported on its own:

=======  ====================  ======================  ====================
Corner   en[63] in fast mode   Half unit, from the     Half unit, from the
                               fall of clk_upd (on)    rise of clk_upd (off)
=======  ====================  ======================  ====================
typ      1.063 ns              0.796 ns                0.901 ns
slow     1.678 ns              1.248 ns                1.439 ns
fast     0.711 ns              0.536 ns                0.608 ns
=======  ====================  ======================  ====================

In fast mode en[63] turns on only at full scale, 0.14 ns after the others at slow.

The least hold slack is on the input ports (comp at clk_cmp, the mode pins at clk_upd). The
solve path starts at comp_q and runs through the count and the select into en and k_q, and
through the count into the k and en gate. The history path starts at the registers loaded at
clk_upd and runs through the tables, the carry-save trees and the nine candidates into the
select. It has the least margin at slow, and a longer cycle than 10 ns only helps it. The
routed en delay holds the clock tree, 1.0 ns at slow, and the update delay grows with it
(Update delay with the routed solver).

Layout
------

``make flow`` (part of ``make build``) runs ``flow/flow.sh``, which takes the kit's stock
OpenROAD flow from the synthesized netlist (``SYNTH_NETLIST_FILES``) through routing, the
final SPEF and the flow's KLayout DRC, in ``build/solver/flow``. ``flow/config.mk`` holds the
settings below. The flow repairs timing at the slow and fast corners in one session, with
the slow corner's delay-line window less 15 %, in ``flow/flow.sdc``, so that the window
stays 1.1 times the path where the line shrinks a little more than the logic. Each corner is
then timed on its own window by ``flow/sta.tcl``. clk_cmp gets no clock tree
(``flow/pre_cts.tcl``). Its eight comparator registers sit on the pin, 0.03 ns after it at
slow, where a tree took 0.28 ns off the window.

=========================  =====================================================================
Setting                    Value and reason
=========================  =====================================================================
CORNERS                    slow and fast, with the kit's slow and fast Liberty
CORE_UTILIZATION           45 %, place density 0.62; 55 % failed global routing with congestion
CTS_CLUSTER_SIZE           8, the Liberty fanout limit, which binds the clock tree too
CTS_BUF_DISTANCE           200 um
CTS_BUF_LIST               sg13g2_buf_2 and sg13g2_buf_4 (Solver clock tree power)
SKIP_CTS_REPAIR_TIMING     1, with ``flow/post_cts.tcl`` reading the SDC again once the tree exists
HOLD_SLACK_MARGIN          0.05 ns (setup 0.02 ns)
MAKE_TRACKS, FASTROUTE     tracks at 0.48 um by 0.42 um on Metal1 to Metal5, layer adjustment 0.3
FILL_CELLS                 decaps and fill cells, placed ahead of detailed routing
USE_FILL                   1, the flow's metal fill
OR_SEED                    7
NUM_CORES                  3 (``NUM_CORES`` in the environment overrides it)
=========================  =====================================================================

The routed solver of ``make flow`` has 5,383 cells besides fill (251 registers, 5 clock gates
and 84 clock-tree buffers and loads, all on clk_upd) in 62,749 um2 of cells (50 % of the core).
The solver_flow bench (``signoff sim signoff/ldo.toml solver_flow``) gave 0 routing, antenna
and DRC violations, a worst setup slack of 0.098 ns and hold slack of 0.111 ns over the slow
and fast corners with the 5 % derate. The flow's KLayout deck also reports 10 violations of
the global density rules (Activ and Metal1 to Metal5 density, filler coverage of 800 um
windows), which hold over the whole chip and which a 400 um block cannot meet alone. The
bench prints them as density_violations and leaves them out of violations. The flow took
891 s on two cores.

Co-simulation
-------------

``benches/solver_cosim.inc`` wraps the Verilator model in the subcircuit
``solver_cosim``. Inputs pass through adc_bridge elements with 1 ps delays and a
threshold of half the corner supply. The gain words come from the bench
parameters ``gs_fast_word`` and ``gs_eco_word`` as DC straps. The d_cosim
element lists every vector most significant bit first, and its own ``delay``
parameter carries the clk_upd to en delay from STA. The include picks
``en_delay_slow`` for a 1.08 V supply, ``en_delay_fast`` for 1.32 V and
``en_delay_typ`` otherwise. The dac_bridge outputs add no delay of their own and
have 50 ps edges, so en crosses half supply 25 ps after the STA delay.

``tests/cases/solver_cosim_order.sp`` checks the bit order and the delay. With
q = 2 and a word of 667, en[22] must be on and en[23] and en[63] off.

=======  ==================  ==================  ====================
Supply   STA en delay (ns)   Measured (ns)       en22, en23, en63
=======  ==================  ==================  ====================
1.2 V    0.226               0.255               on, off, off
1.08 V   0.335               0.363               on, off, off
1.32 V   0.157               0.185               on, off, off
=======  ==================  ==================  ====================

Choosing the structure
----------------------

``ldo/model.py`` runs the sampled loop cycle by cycle. It holds the solver's
integer arithmetic, the eight thresholds of the bank, the unit current and update
time of each corner, the ladder's lag, the integer header count, and 1 nF behind
0.5 Ω with the headers switching α_t into the cycle. The comparators see vout through
a first-order lag, one for comparators 0 to 3 and one for 4 to 7. Its corner figures are
typed in with the runs that made them.

==========  =====  =========  ===========  =====  =========  ==============================================
Corner      vin    I_D (µA)   update (ns)  r      lag (ns)   Thresholds (mV)
==========  =====  =========  ===========  =====  =========  ==============================================
typ         1.20   269.7      3.66         1.00   2.0, 3.8   -62.7 -30.7 -15.2 -5.2 +7.3 +17.8 +33.3 +63.8
slow        1.08   119.7      4.67         0.78   2.3, 4.5   -60.9 -29.4 -14.4 -4.4 +7.6 +17.1 +32.6 +62.6
fast        1.32   534.2      3.05         1.35   1.8, 3.2   -64.1 -31.6 -16.1 -5.6 +7.4 +17.9 +34.4 +64.4
==========  =====  =========  ===========  =====  =========  ==============================================

I_D is ``signoff sim signoff/ldo.toml unit_current --corner CORNER`` at vout 0.9 V,
the update time is step_fast's update_ns, the lag is ``signoff sim signoff/ldo.toml
ladder_lag --corner CORNER`` and the thresholds are ``signoff sim signoff/ldo.toml
thresholds --corner CORNER`` at 100 MHz, all on the bank with the 4 um vout string and
the first-landing comparator. The word at each corner is the one ``benches/gs_words.inc``
gives for that corner's vin (371, 652 and 253 in fast mode), so r is the corner's unit
current over the typical one at the same vin. The model applies each step at 16 phases
of the cycle and measures it with ``ldo.measure``, the bench's own measure (each step
held 20 cycles, the final value the mean of the hold's last 10 cycles).

``python3 -m ldo.model`` prints the table below for the chosen structure, and
``python3 -m ldo.model --structure first`` for the first cut. Ripple is peak to
peak over 100 cycles at 0.5, 2 and 4.5 mA (economy 0.1, 0.5 and 1 mA), and the mean
error is mean |vout - vref| at 0.1 and 0.5 mA.

=========  =======  ======  =============  ==========  =====================  ================
Structure  Mode     Corner  Settle (mean)  Droop (mV)  Ripple (mV)            Mean error (mV)
=========  =======  ======  =============  ==========  =====================  ================
first cut  fast     typ     9 (7.50)       72.7        15.9 / 14.7 / 0.0      3.7 / 3.9
first cut  fast     slow    9 (6.31)       74.0        13.5 / 0.0 / 0.0       2.3 / 3.6
first cut  fast     fast    21 (10.3)      69.0        15.9 / 17.1 / 18.8     4.5 / 3.8
chosen     fast     typ     5 (3.94)       69.6        7.7 / 14.7 / 0.0       3.4 / 3.5
chosen     fast     slow    6 (5.06)       70.1        13.4 / 0.0 / 0.0       2.3 / 3.3
chosen     fast     fast    6 (3.50)       65.1        15.7 / 19.7 / 18.8     3.3 / 3.5
chosen     economy  typ     21 (6.94)      52.1        23.6 / 10.3 / 17.2     5.5 / 3.7
chosen     economy  slow    5 (4.00)       49.1        4.8 / 15.5 / 13.6      2.8 / 3.8
chosen     economy  fast    21 (16.9)      56.1        45.4 / 28.4 / 21.0     6.8 / 6.4
=========  =======  ======  =============  ==========  =====================  ================

A settling count of 21 is the measure's count for a step that never settled inside
its hold. A ripple of 0.0 mV is a load at which the unit current's fall with vout
gives an exact fixed point inside the dead zone. The specification sets no settling
limit in economy mode. At the fast corner one unit moves vout by about 21 mV a cycle
there, three times the dead zone, so the output walks across it and never meets the
10 mV band of the fast-mode measure, and at typical the same happens in some phases.

That table was made with the vout string typed in as 40 kΩ, the load of the 2 µm string.
The 4 µm string measures 20.0 kΩ at typical (model string load note), and with it the same
command gives the figures below. The structure was not searched again.

=========  =======  ======  =============  ==========  =====================  ================
Structure  Mode     Corner  Settle (mean)  Droop (mV)  Ripple (mV)            Mean error (mV)
=========  =======  ======  =============  ==========  =====================  ================
first cut  fast     typ     10 (7.06)      65.9        1.4 / 14.9 / 0.0       3.4 / 3.1
first cut  fast     slow    8 (6.00)       77.3        13.2 / 0.0 / 0.0       3.4 / 3.6
first cut  fast     fast    21 (9.62)      64.6        16.2 / 18.1 / 18.8     4.3 / 3.8
chosen     fast     typ     5 (4.00)       62.9        1.4 / 15.3 / 0.0       3.2 / 3.1
chosen     fast     slow    6 (5.06)       73.2        13.5 / 0.0 / 0.0       2.8 / 3.4
chosen     fast     fast    21 (4.44)      58.7        11.1 / 17.1 / 17.1     3.7 / 3.1
chosen     economy  typ     7 (4.88)       51.0        20.0 / 0.2 / 18.7      4.6 / 4.1
chosen     economy  slow    9 (6.94)       47.5        14.7 / 13.8 / 13.9     3.1 / 4.6
chosen     economy  fast    21 (14.00)     53.3        41.3 / 28.7 / 21.3     6.6 / 6.3
=========  =======  ======  =============  ==========  =====================  ================

The model with the block figures that the model bench measures at each corner, and its
comparison with the transistor step, are in the model note.

The levels and b shares came from ``python3 -m ldo.model --search 6000`` (seed
``structure-search-3``) before the lag was in the model, and the set found there,
with an outer level of 96 mV and a b share of 2/8, ranked first among 6,000. Once the
lag was added, ``python3 -m ldo.model --search 2500`` (seed ``structure-search-4``, which
also draws a from 0.75 to 1 and α_s from 0.125 to 0.25) found no set that settles every
corner in fewer than 7 cycles on 16 phases, and the same set came out first again.

Two changes to that set came from transistor runs that the steps alone do not show.
A start into a 4.5 mA load at vref 0.8 V showed a ±60 mV limit cycle at the slow corner,
where the comparators answer later than the model's lag alone. The model shows the same
cycle once the update or the lag is made a little longer, and an outer level of 80 mV
with a b share of 3/8 removes it without changing any step figure. The regulation bench
at the slow corner then left 15.6 mV of mean error at vref_top and 1 mA, because vout
crawled through the 7 to 17 mV band for many cycles, and a b share of 5/8 on the 20 mV
level halves that. ``python3 -m ldo.model --margin`` prints both tables.

==========================  ===========  ==============  ================
Structure                   As measured  Update 5.5 ns   Lag 4 and 6 ns
==========================  ===========  ==============  ================
chosen                      2 mV         7 mV            7 mV
outer level 96 mV, b 2/8    2 mV         73 mV           76 mV
==========================  ===========  ==============  ================

The figure is the worst |vout - vref| over the last 15 of 50 cycles of a start into a
30 ns ramp to 4.5 mA at vref 0.8 V, slow corner.

==========================  ===============  ==============  ===============
Structure                   0.80 V, 4.5 mA   0.93 V, 1 mA    0.93 V, 0.1 mA
==========================  ===============  ==============  ===============
chosen                      6.2 mV           6.0 mV          2.8 mV
b 4/8 on the 20 mV level    7.0 mV           13.6 mV         2.8 mV
==========================  ===============  ==============  ===============

The figure is the mean |vout - vref| from 90 to 170 ns at the slow corner, the regulation
bench's window when these shares were chosen, with the load ramped in from 10 to 40 ns. That
window held part of the recovery from the load's arrival. The bench now starts with the load
present and measures from 210 ns.

Both tables were made with the 40 kΩ string load. With 20 kΩ, ``--margin`` gives 3, 7 and
7 mV for the chosen set and 4, 72 and 75 mV for the wider outer level, and 5.9, 2.9 and
3.2 mV (chosen) against 6.7, 2.5 and 3.2 mV (b 4/8) in the window, so the model no longer
shows the benefit of the 5/8 share at vref_top and 1 mA that the transistors showed.

On transistors the chosen set gave the figures below. The first row is ``signoff sim
signoff/ldo.toml step_fast --corner CORNER`` with the first-landing comparator, and the second
``signoff run signoff/ldo.toml -j 8`` with the weak-tail comparator that meets the offset
limit, both on the schematic bank with the 4 um vout string.

======================  ==================  ==================  ==================
Comparator              typ                 slow                fast
======================  ==================  ==================  ==================
first landing           4 cycles, 65.6 mV   7 cycles, 63.3 mV   7 cycles, 61.3 mV
weak tail (final)       8 cycles, 68.4 mV   6 cycles, 61.4 mV   6 cycles, 56.2 mV
======================  ==================  ==================  ==================

Each entry is step_fast's worst settling over its three steps and its worst droop.

The routed solver moved the en delay from 0.34 to 1.46 ns at slow (0.93 ns at typical), which
raised α_t to 0.45, 0.60 and 0.38 at typical, slow and fast. With α_s at 0.25 the loop then
rang after a start into 4.5 mA at vref 0.8 V. The sampled words show k swinging between 0 and
64 with a period of about seven cycles, because the comparators see vout through the ladder's
lag and the corrections land more than half a cycle late. Raising α_s to 1/3 in fast mode
(alpha weight 512, a single shifted copy of k) brought the loop back, on the same routed
delays. The figures below are ``signoff sim signoff/ldo.toml regulation --corner CORNER
--at vref_pos=0 --at iload_ma=I`` and ``signoff sim signoff/ldo.toml step_fast --corner
CORNER``, on the drawn bank.

==========================  =========  =========  =========
Figure                      typ        slow       fast
==========================  =========  =========  =========
mean error, α_s 0.25        22.4 mV    44.5 mV    13.6 mV
mean error, α_s 1/3         6.4 mV     12.2 mV    3.9 mV
settling, α_s 0.25          10         10         11
settling, α_s 1/3           4          8          7
==========================  =========  =========  =========

The mean error is at vref 0.8 V and 4.5 mA (typ, slow) and 1 mA (fast). The regulation
bench's en delay was varied at slow with α_s at 0.25 (0.6, 0.9 and 1.2 ns gave 19.1, 9.8 and
44.4 mV), so a shorter tree alone does not cure the ringing.

The fractional accumulator is left out of the RTL. With it the chosen set settles in 5,
6 and 21 cycles and its ripple at 0.5 mA grows to 21.2 and 26.6 mV at typical and fast,
because the inner corrections are already several units at every corner and each carry
adds a unit of its own (the model with ``accumulator=True`` in fast mode, 16 phases).

Pole radius
-----------

The loop's characteristic equation is

.. code-block:: text

   (z - 1)^2 ((1 - α_s) z + α_s) + r ((1 - α_t) z + α_t)(a z - b) = 0

where r is the unit current at the corner over the typical unit current behind the word,
and α_t is the header update time over the period. The solver's own pole at -α_s/(1 - α_s)
cancels only when α_s equals α_t, and a root crosses z = -1 when r (a + b)(1 - 2 α_t)
reaches 4 (1 - 2 α_s), so α_s must stay at or below the smallest α_t of its mode.
``ldo.model.radius`` gives the worst radius for one set of constants. These radii are
for the linear loop and only screen a set. Both α_s values sit below the smallest
α_t of their mode (0.38 and 0.078, the fast corner's routed update).

Tests
-----

``make solver-test`` runs ``tests/solver/reference.py``, which checks the integer
model against the loop equation and prints every directed case, and the Icarus
testbench ``tests/solver/solver_tb.sv``. The testbench checks the reset state,
the soft start, saturation at 0 and 64 without wrap, the held-at-zero case above,
a light-load clamp, a mode change, ld_en low, economy mode and a fixed random
sequence of 20 cycles against k values from the model. Its directed cases are the
output of ``python3 tests/solver/reference.py --sv``. The comparator word is
rotated every cycle, so the count is taken from scattered bits. The testbench
also checks that en never has an unknown bit. ``make solver-gate-test`` runs the
same testbench on the synthesized netlist with the kit's cell models and checks en
only. ``make solver-cosim-check`` runs the bit-order deck at the three supplies,
and ``tests/test_cosim.py`` runs the Verilator library over 40 cycles against the
model. ``tests/test_model.py`` checks the model on cases with known answers.

Building
--------

================================================  ================================================
Target                                            Contents
================================================  ================================================
build/solver/solver_cosim.so                      Verilator model for d_cosim
build/solver/solver_synth.v                       netlist of sg13g2_stdcell cells
build/solver/solver_synth.spice                   the same as a SPICE subcircuit (ports, vin, vss)
build/solver/timing_synth_CORNER.rpt              pre-layout STA
build/solver/flow/flow.done                       the flow's run (``make flow``), results under flow/results
build/solver/delays_CORNER.inc                    clk_upd to en delay, with timing_routed_CORNER.rpt
================================================  ================================================

The timing targets need ``build/delay_line/CORNER/figures.json``. ``make solver-gate-test``
runs the Icarus testbench on the synthesized and on the routed netlist.
