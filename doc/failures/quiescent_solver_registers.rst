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

Not made yet. The tables change only with the words and the mode, so they can be loaded
only then, and the clamp limits can be formed where they are used if the history path keeps
its setup slack (0.28 ns at slow). The solver's share is to be measured on the routed
netlist with its clock tree (finding R19), where clock gating and the flow's own clock
buffering also count.
