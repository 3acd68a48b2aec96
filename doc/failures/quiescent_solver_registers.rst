Fast-mode quiescent current over its limit
==========================================

What failed
-----------

iq_fast rose from 0.876 mA at the first landing to 1.214 mA (``signoff run signoff/ldo.toml``),
over the specification's 1 mA. iq_eco rose from 0.223 to 0.285 mA, still inside 0.3 mA.

Cause
-----

The quiescent bench reports its shares. In fast mode the solver's Liberty estimate grew from
635 to 922 uA and the analog share from 241 to 292 uA. OpenSTA's power report of the replay
(``power.log`` in the bench's run folder) puts 62 % of the solver's power in the flip-flops'
internal power, which every clocked register draws whether its value changes or not. The
new structure adds registers that are clocked every cycle: the b-share table and its clamp
limits (eight 12-bit words), the soft-start flag and the wider history. The analog share
grew with the 4 um vout string (about 22 uA more from vout) and the weak-tail comparator's
larger input and dummy devices.

Fix
---

The solver's share is now measured on the routed netlist of the stock flow, with its clock
tree, its hold and repair buffers and the SPEF of its wires, and the en outputs load the
header drivers' inputs (17 fF). The replay covers the whole window over which the analog
share is averaged (20 cycles in fast mode, 12 in economy mode), because at no load the loop
takes a correction only about every 24 cycles (two in the 40 simulated cycles),
so a 10-cycle replay counted one correction's switching twice. The clock inputs are loaded
with the routed tree root's net at the analog top level (59 fF on clk_upd, 9 fF on clk_cmp)
instead of being charged to the solver.

Each step below is ``signoff sim signoff/ldo.toml quiescent --corner typ --at fast_mode=1``
(and ``fast_mode=0``) on the routed solver of that step.

1. The tables, the clamp limits and the history were loaded only when their next value
   differed, on gated clocks, and the first routed run drew about 2.0 mW in the solver
   because the clock tree was built of sg13g2_buf_16 (Solver clock tree power).
2. With the tree of sg13g2_buf_2 and sg13g2_buf_4: iq_fast 1.014 mA (solver 713.7 µA,
   analog 299.9 µA) and iq_eco 0.257 mA (solver 129.2 µA, analog 128.2 µA). OpenSTA put
   295 µW in the registers, 310 µW in the logic and 252 µW in the clock tree.
3. k and en hold on a gated clock in quiet dead-zone cycles (solver note, Timing).
   With the flow's last settings: iq_fast 0.857 mA (solver 556.9 µA, analog 300.3 µA)
   and iq_eco 0.224 mA (solver 95.3 µA, analog 128.3 µA).
