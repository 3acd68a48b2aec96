Economy quiescent current on the drawn bank
===========================================

What failed
-----------

With the drawn bank taken from the extraction, the quiescent testbench at typical gave
0.3352 mA in economy mode against 0.3 mA, and 0.7566 mA in fast mode against 1.0 mA
(``signoff sim signoff/ldo.toml quiescent --corner typ``). The schematic bank gives
0.2828 mA and 0.9007 mA in the same tree (the same command with ``--schematic``).

Cause
-----

Two things changed. The bank's wiring costs current at every clock, and the loop's no-load
cycle is longer, which changes how often the solver switches.

A copy of the analog deck with zero-volt sources on the supply pins of the clock buffer, the
bank, the latches and the delay line, and on the bank's clock pin, splits the analog share
as follows (averages over the measured window, in uA, the clock pin as the charge drawn on
rising edges):

=====================  =========  =========  =========  =========
Share                  fast,      fast,      economy,   economy,
                       drawn      schematic  drawn      schematic
=====================  =========  =========  =========  =========
Bank supply            194.3      118.7      48.9       29.9
Clock buffer supply    124.4      102.1      31.2       25.6
Bank clock pin         113.9      89.0       32.3       24.4
Delay line             26.8       26.8       9.0        9.0
Latches                0.7        2.6        0.3        0.7
Reference (ladder)     22.4       22.4       22.4       22.4
Analog share           413.2      317.2      156.4      132.2
Solver (Liberty)       343.4      583.5      178.9      150.7
=====================  =========  =========  =========  =========

The bank's own supply carries most of the wiring's cost (76 uA in fast mode, 19 uA in
economy mode), and its clock pin adds 25 and 8 uA through the clock buffer. The solver's
share moves with the loop's cycle at no load, which the drawn bank changes.

On the drawn bank a comparator within a few millivolts of its threshold pulls both outputs
low for about 0.65 ns after the clock (outp3 and outn3 fall at 161.06 and 161.09 ns, and
outn3 recovers at 161.73 ns). Its latch rises at 161.19 ns and settles low at 161.83 ns,
after clk_cmp at 161.59 ns, so the solver registers the pulse as a pass. The schematic
bank's dip lasts 0.2 ns and its latch settles before clk_cmp. The loop therefore holds
until the next comparator trips, and vout at no load in economy mode swings from 882 to
910 mV instead of 894 to 904 mV.

Fix
---

None yet. The bank's layout, the comparators' timing and the loop stay as they are. No bias
or buffer in the analog share has 35 uA of slack that is off the comparators' timed path.
The clock buffer's own current is about 9 uA in fast mode, and the delay line and the
ladder set loop figures. Two proposals remain open. A comparator whose losing output
recovers before clk_cmp (or a clk_cmp later by the 0.25 ns it misses by) would restore the
short no-load cycle. A solver clock gated in the cycles in which the comparator word does
not change would cut its economy-mode share.

Twin-string ladder
------------------

The twin-string ladder gives back the 22 uA of the wide vout string, but the economy row
still misses. ``signoff sim signoff/ldo.toml quiescent --corner typ --at fast_mode=MODE`` on
the drawn twin-string bank gives:

==========  ===========  ===========  ==========
Mode        Analog       Solver       Total
==========  ===========  ===========  ==========
fast        400.5 uA     473.8 uA     0.874 mA
economy     135.7 uA     203.9 uA     0.340 mA
==========  ===========  ===========  ==========

The analog share in economy mode fell by 20.7 uA against the 156.4 uA of the earlier run,
and the solver's share rose by 25 uA against its 178.9 uA, so k moves more often at no load.
The cause of that is not established. The comparators' held thresholds, which now sit 2 to
6.5 mV above their first sets (see the note on the threshold offset of the twin-string bank),
change the no-load cycle and are the first suspect.

Split at typical in economy mode
--------------------------------

The analog share was split with a copy of the quiescent bench's analog deck (the run of
``signoff run signoff/ldo.toml`` on commit 2a9b700) with zero-volt sources on the supply
pins of the clock buffer, the bank, the latches, the delay line and the header array, on the
bank's clock pin and on the array's vout pin, averaged over the same 12 cycles. It gave the
same 141.1 uA as the bench. The solver's share was split by cell from OpenSTA's power report
of each instance (``report_power -instances``) with the bench's replay of the co-simulation's
events (Solver replay of the quiescent bench) on the routed netlist of commit 554c8d6.

=============================================  ============  ============
Analog share                                   uA            Budget
=============================================  ============  ============
bank supply (eight StrongARMs and the wiring)  50.9
bank clock pin, charged by the clock buffer    29.7
vref string, from the vref pin                 22.4
vout string, through the headers               22.3
delay line                                     11.3
clock buffer, its own                          4.1
latches                                        0.3
header drivers                                 0.0
total                                          141.1         120
=============================================  ============  ============

The header array drew 45.2 uA from vin and passed 45.2 uA to vout. The 22.8 uA that charged
the decap over the window are left out of the share, as the bench leaves them out.

==========================================  ============  ============
Solver share, cells                         uA            Budget
==========================================  ============  ============
clk_upd tree up to the gates                22.4
registers on the bare clk_upd               8.1
comparator registers (clk_cmp)              4.0
k and en: registers, gated tree             25.9, 20.9
b-share clamp limits: registers, tree       19.7, 11.4
history: registers, tree                    10.4, 6.2
level and b-share tables                    0.0
clock gates                                 2.9
logic and buffers                           67.9
total                                       199.8         150
==========================================  ============  ============

The economy budget is missed by the switching of the loop itself. At no load k moves in 8 of
the 12 cycles and en in 4, so the k and en group, the clamp limits and the history load in
most cycles, and the candidates' logic recomputes with them. Their gates already open only in
those cycles. A gate on the six mode registers took 5.8 uA but moved the solve path (Gated
mode registers and the solve path). The count's own registers (at_least_last_q, clamped_q)
stay on the bare clock, because their enable would start at comp_q, and the enable of the k
and en gate from comp_q is already the worst path of the routed solver (0.098 ns at fast).
For the same reason the en registers share the k gate, although en changes in fewer cycles
than k.

``signoff sim signoff/ldo.toml quiescent --corner typ --at fast_mode=0`` on commit 4439873
gives iq_eco 0.341 mA (analog 141.1 uA, solver 199.9 uA), over the specification's 0.3
mA, and ``fast_mode=1`` gives iq_fast 0.950 mA (analog 422.8 uA, solver 527.3 uA). What
was left to cut was the loop's activity at no load: every comparator word that the late
outputs of the drawn bank turn into a pass or a miss moves k, and the economy output and its
levels, not the gating, set how often.

The half unit of economy mode (economy step note) gave that back. With the finer step the
output holds inside the dead zone at no load, so k moves less often, and the solver's share in
economy mode fell to 135.3 uA. In ``.ci/run`` on a fresh clone of commit 419a0db, iq_eco reads
0.2768 mA (analog 141.5 uA, solver 135.3 uA) and meets the specification's 0.3 mA with 23 uA
to spare. iq_fast reads 0.9585 mA there (analog 422.8 uA, solver 535.7 uA), within the 1 mA
limit but over the architecture's 0.9 mA aim.

Fast mode is different. At no load vout rests just above the dead zone (905 to 911 mV), and
with k clamped at 0 the k and en gate opens in 14 of the 20 cycles while k changes in 4, so
about 130 uA of the k and en group's 186 uA (registers and tree) clock values that do not
change. A hold for a request that stays clamped at 0 would take it back, but that enable comes
from the candidates, whose path already sets the history slack (0.316 ns at slow), and from
the count, whose path to the same gate is the worst of the routed solver.
