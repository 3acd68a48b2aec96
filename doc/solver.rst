Solver
======

The solver turns the eight comparator decisions of a cycle into the number k of
conducting header units. It evaluates the loop equation

.. code-block:: text

   k[n] = k[n-1] + ( G_S (a ê[n] - b ê[n-1]) - α_s (k[n-1] - k[n-2]) ) / (1 - α_s)

with ê in volts and G_S in header units per volt. The source is
``rtl/solver.sv`` and the co-simulation wrapper is ``rtl/solver_cosim.sv``.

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
en[63:0]      output     thermometer code of k, en[i] = 1 turns header unit i on
============  =========  ==========================================================

The co-simulation wrapper has one input vector
``din[32:0] = {clk_cmp, clk_upd, rst_n, fast, ld_en, comp[7:0], gs_fast[9:0], gs_eco[9:0]}``
and the output ``en[63:0]``.

Arithmetic
----------

The word is reduced to q, the number of comparators that see vout above their
threshold. A swapped pair of inner thresholds therefore costs one level and never
a sign. The quantized error is

===  ====  ====  ====  ===  ===  ====  ====  ====  =====
q    0     1     2     3    4    5     6     7     8
===  ====  ====  ====  ===  ===  ====  ====  ====  =====
ê    +100  +46   +22   +4   0    -4    -22   -46   -100
===  ====  ====  ====  ===  ===  ====  ====  ====  =====

(ê in mV). k is held in sixteenths of a unit (four fractional bits) and is
saturated to 0 to 1024, so it never wraps. The coefficients are

==========  =====  ====  ====  =============  ==============  ============
Mode        α_s    a     b     Table scale    α_s/(1-α_s)     Alpha weight
==========  =====  ====  ====  =============  ==============  ============
fast        0.25   1.2   0.9   839 / 2^14     1/3             341 / 1024
economy     0.05   1.2   0.9   662 / 2^14     1/19            54 / 1024
ld_en low   0      1.2   0.9   629 / 2^14     0               0
==========  =====  ====  ====  =============  ==============  ============

The table scale is a/(1-α_s) times 2 mV times 16. The table holds four
magnitudes, ``T_j = (G_S scale m_j + 2^13) >> 14`` for m_j = 50, 23, 11 and 2
steps of 2 mV, and its sign follows q. Because b/a is 0.75 in every mode, the
b term is taken from the same table as ``(3 T + 2) >> 2``. The loop-delay term
is ``((k[n-1] - k[n-2]) w + 512) >>> 10`` with the alpha weight w. The integer
model in ``tests/solver/reference.py`` reproduces these steps and stays within
0.25 units of the equation wherever no clamp acts.

en is the thermometer code of the integer part of k, so k = 23.5 turns on
en[0] to en[22].

Anti-windup
-----------

The history always holds what was applied. The α_s term uses the registered
(saturated) values of k[n-1] and k[n-2]. When the request of a cycle falls
outside 0 to 1024, the b term is dropped from the next cycle, because the
proportional step that it would take back was never applied. For example, with
k held at 0 by a light load, a move of ê from -22 to -4 mV leaves k at 0,
where the plain equation would raise it by about 13 units.

Mode changes and reset
----------------------

fast and ld_en are sampled at clk_upd together with the table for the next
cycle, so a change takes effect at the next clk_cmp. In that first cycle the
history terms are cleared and ``k[n] = k[n-1] + T(q)``. A change of ld_en is
handled like a change of mode. The gain words must be held still while the
solver runs.

rst_n low clears k, the history and en at once, without a clock. The table is
cleared as well and is loaded at the first clk_upd after the release, so the
first cycle after reset always gives k = 0.

Timing
------

Only the count and the select sit between clk_cmp and clk_upd. The table, the b
term, the α_s term and the nine candidates k(q) are computed from registers
loaded at clk_upd and have a whole cycle. Each candidate is also decoded to its
own 64-bit thermometer code within that cycle. At clk_cmp only the comparator
word is registered.

The window holds the module ``solver_select``. It sorts the word into
``at_least[j]`` (at least j comparators high), picks k and its clamp flag with
the one-hot count, and forms each en bit as
``en[i] = code(8)[i] | OR over q < 8 of (!at_least[q+1] & code(q)[i])``. This is
exact because the codes never rise with q, which holds as long as the table
magnitudes fall from T_0 to T_3.

The history arithmetic is carried in carry-save form to keep one carry chain per
candidate. k[n-2] w is registered a cycle ahead (``history_q``, with the weight
of the pins' mode), the product k[n-1] w - k[n-2] w + 512 is a tree of full
adders whose rounding carry comes from its ten fraction bits, and the base
k[n-1] - b - α term is never resolved.

==================  ========  ===================================================
Register            Clock     Contents
==================  ========  ===================================================
comp_q              clk_cmp   comparator word of this cycle
k_q                 clk_upd   k[n-1] (applied value)
history_q           clk_upd   k[n-2] times the alpha weight of the coming cycle
clamped_q           clk_upd   last request was saturated
at_least_last_q     clk_upd   sorted comparator word of the last cycle
mode_q, ld_q        clk_upd   mode of the coming cycle, and the mode before it
level_q             clk_upd   table of the coming cycle
en                  clk_upd   thermometer code of k
==================  ========  ===================================================

``flow/synth.tcl`` reads the source with ``--keep-hierarchy``, builds sums as
carry-save trees with Sklansky carry chains, and runs abc with buffering and
sizing against the en load. ``solver_select`` is mapped with a 300 ps target and
the rest with 3 ns, because abc applies one target to every path of a module.
The netlist is flattened afterwards and has 4,483 cells, of which 153 are flops.

``flow/sta.tcl`` times the netlist at the kit's slow, typical and fast Liberty
corners with a 5 % derate. The clocks have the fast-mode period of 10 ns, and
clk_upd follows clk_cmp by the window that ``benches/delay_line.sp`` measures at
the same corner. Each en drives 8 fF (the header driver input and its wire).
The run writes ``build/solver/timing_CORNER.rpt`` with the setup and hold slack
of each path group, and ``build/solver/delays_CORNER.inc`` with the clk_upd to
en delay.

The pre-layout results below come from ``make build`` in a fresh clone, with the windows
of the delay_line runs at each corner.

=======  =======================  ===========  =============  ==========  ==========
Corner   clk_cmp, clk_upd (ns)    Solve setup  History setup  Least hold  en delay
=======  =======================  ===========  =============  ==========  ==========
typ      1.142, 3.163             0.616 ns     3.727 ns       0.043 ns    0.226 ns
slow     1.522, 3.922             0.201 ns     0.275 ns       0.058 ns    0.335 ns
fast     0.868, 2.669             0.863 ns     5.846 ns       0.028 ns    0.157 ns
=======  =======================  ===========  =============  ==========  ==========

The least hold slack is on the input ports (comp at clk_cmp, the mode pins at
clk_upd), which have no input delay. The solve path needs a window of at least
1.41 ns at typical, 2.20 ns at slow and 0.94 ns at fast. The history path has
0.28 ns to spare at slow, and a longer cycle than 10 ns only helps it.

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

Pole radius
-----------

The loop's characteristic equation is

.. code-block:: text

   (z - 1)^2 ((1 - α_s) z + α_s) + r ((1 - α_t) z + α_t)(a z - b) = 0

where r is the unit current at the corner over the typical unit current behind the word,
and α_t is the header update time over the period. The solver's own pole at -α_s/(1 - α_s)
cancels only when α_s equals α_t, and a root crosses z = -1 when r (a + b)(1 - 2 α_t)
reaches 4 (1 - 2 α_s), so α_s must stay at or below the smallest α_t of its mode.
``python3 -m ldo.poles`` gives the worst radius for measured corners.

r comes from the unit_current runs at each corner (vout 0.9 V, the corner's vin) over the
typical-corner current at the same vin and vout in ``benches/gs_words.inc``: 269.7 over
269.65 uA at typical, 119.7 over 153.3 uA at slow and 534.2 over 395.8 uA at fast. The update
times are the step_fast figure update_ns at each corner (``signoff sim signoff/ldo.toml
step_fast --corner CORNER``, schematic).

==========  =====  ===========  =====  ===========  =====  ===========
Corner      r      update (ns)  α_t    radius,      α_t    radius,
                                fast   fast mode    eco    economy mode
==========  =====  ===========  =====  ===========  =====  ===========
typ         1.00   3.76         0.376  0.658        0.094  0.650
slow        0.78   4.91         0.491  0.599        0.123  0.503
fast        1.35   3.11         0.311  0.693        0.078  0.692
==========  =====  ===========  =====  ===========  =====  ===========

Both α_s values sit below the smallest α_t of their mode (0.311 and 0.078). Over the wider
box of r from 0.7 to 1.4 and α_t from 0.30 to 0.50 (fast) or 0.075 to 0.125 (economy) the
worst radius is 0.85 and 0.70. These radii are for the linear loop. The quantizer's levels are
not proportional to the error (4 mV for an error of 6 to 16 mV), so the transistor runs settle
more slowly than the radius alone suggests.

Tests
-----

``make solver-test`` runs the reference model and the Icarus testbench
``tests/solver/solver_tb.sv``. The testbench checks the reset state, saturation
at 0 and 64 without wrap, the held-at-zero case above, a mode change, ld_en low,
economy mode and a fixed random sequence of 20 cycles against k values from the
reference model. The comparator word is rotated every cycle, so the count is
taken from scattered bits. The testbench also checks that en never has an
unknown bit. ``make solver-gate-test`` runs the same testbench on the
synthesized netlist with the kit's cell models and checks en only.
``make solver-cosim-check`` runs the bit-order deck at the three supplies.

Building
--------

============================================  ==========================================
Target                                        Contents
============================================  ==========================================
build/solver/solver_cosim.so                  Verilator model for d_cosim
build/solver/solver_synth.v                   netlist of sg13g2_stdcell cells
build/solver/solver_synth.spice               the same as a SPICE subcircuit (ports, vin, vss)
build/solver/delays_CORNER.inc                clk_upd to en delay, with timing_CORNER.rpt
============================================  ==========================================

The delay targets need ``build/delay_line/CORNER/figures.json``.
