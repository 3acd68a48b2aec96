Solver share of the quiescent current
=====================================

Transistor-level replay
-----------------------

The quiescent bench was first meant to replay the recorded solver inputs into
the synthesized netlist as kit cells (4,483 cells, about 45,000 PSP devices)
for ten cycles. At the typical corner on one core the following was measured:

=====================================================  ==========================================
Run                                                    Result
=====================================================  ==========================================
``.op``, sparse solver, gear, reltol 1e-4              setup not finished after 5 minutes
``.op``, KLU                                           setup in 2 minutes, then gmin stepping on a
                                                       singular PSP noise node, stopped at 4 minutes
``.tran 20p 10n uic``, KLU, reset held low             setup in 2 minutes, then about 400 s per
                                                       simulated ns (0.64 ns in 4.5 minutes)
=====================================================  ==========================================

With the sparse solver, ``perf`` put about 93 % of the time at one address in
ngspice's setup. At 400 s/ns, ten fast-mode cycles would take about 11 hours,
so the transistor-level replay was dropped. The solver share is now a Liberty
estimate: the recorded inputs are replayed into ``build/solver/solver_synth.v``
in Icarus with the kit's cell models, and OpenSTA reads the VCD and reports the
power at the corner's Liberty. Note that the cell models have no delays, so
glitch power is not counted.

Default internal power in OpenSTA
---------------------------------

The first Liberty estimate gave 5.4 µW for every flip-flop at 100 MHz with only
the clock toggling (832 µW for the 153 flip-flops). The kit's Liberty gives the
clock pin of ``sg13g2_dfrbpq_1`` six ``internal_power`` groups with a ``when``
condition and one without. OpenSTA 3.1 adds the group without a condition at
full weight on top of the others, although the conditions already cover every
state. One ``sg13g2_dfrbpq_1`` was then simulated at transistor level
(``tests/cases/flop_clock_energy.sp``, data low, 100 MHz, typical). It drew
20.7 fJ a clock cycle from its supply, against 21.5 fJ from the ``when`` groups
and 53 fJ from OpenSTA. The bench now reads a copy of the Liberty in which the
default group of such an input pin carries the complement of the other
conditions as its ``when``, so it only counts in states that no other group
covers. For the flip-flops that weight is zero, and the 153 flip-flops come to
392 µW at 100 MHz in the replay.

Unresolved includes
-------------------

The analog run stopped at once with ``Cannot read environmental variable
ROOT``, because the deck included ``ldo_analog.spice`` and
``solver_cosim.inc``, which contain ``$ROOT`` paths of their own. The deck is
now written through the same include expansion as the sign-off decks.

Clock load of the solver
------------------------

``clk_upd`` drives 145 flip-flop clock pins directly (0.37 to 0.46 pF) and
``clk_cmp`` drives 8 (25 fF). The analog blocks load these nets with wire
estimates of 30 fF and 20 fF only, so the delay line's supply current and its
clk_upd edge are both optimistic. The bench adds the pin charge to the solver
share until the analog benches carry the real load.
