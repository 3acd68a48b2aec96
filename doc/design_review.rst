Design review
=============

The architecture was reviewed before any design work by reviewers who took no part in it and
saw only the requirements and the architecture. They worked concrete cases by hand on its
own equations and reported only faults they could show. The table keeps each finding, its
severity, the fix taken into the architecture, and the test or run that covers it. A test marked
*later* does not exist yet and stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed loop-delay constant α_s = 0.4 above the fast corner's update fraction
       (α_t about 0.3, r about 1.5) puts a closed-loop root near -1.5, so the fast corner
       oscillates.
     - Fatal
     - α_s at or below the smallest α_t of its mode, a and b chosen for the worst pole
       radius over the measured (r, α_t) box. First cut α_s = 0.25, a = 1.2, b = 0.9 in
       fast mode and α_s = 0.05 in economy mode.
     - Now: the pole-radius table in the solver note, from unit-current and update_ns runs
       at the three corners; step_fast and regulation at the fast corner in every sign-off
       run. Later: the model's sweep over r and α_t.
   * - R2
     - The solve (count, products, history, saturate, decode) takes about 2.6 ns at slow
       against a 1.6 to 2 ns clk_cmp to clk_upd window.
     - Fatal
     - Products G_S a ê(q) in a table, the history term a cycle ahead, and only count,
       select and decode in the window. The nine candidates are decoded ahead, so the
       window holds a sorted count and a 9:1 AND-OR per header bit.
     - Now: pre-layout STA at the kit's slow, typical and fast Liberty with a 5 % derate,
       each corner against its own delay-line window (``make build`` writes
       ``build/solver/timing_CORNER.rpt``); update_delay at slow. Later: the flow's slack
       rows.
   * - R3
     - An inner correction of 8 mV against a ±4 mV dead zone sustains a two-cycle limit
       cycle of about ±20 mV, so vout never settles within 10 mV.
     - Fatal for settle_fast
     - Inner thresholds at ±6 mV and ê(±1) = 4 mV.
     - Now: settle_fast in step_fast at every corner; a never-settling synthetic waveform in
       ``tests/test_measure.py`` must print a failing count.
   * - R4
     - At 0.1 mA k clamps at 0 after an overshoot, and the b term then raises k while vout
       is still high (mean error 14.8 mV at vref 1.0 V, fast corner).
     - Serious
     - After a clamp the next cycle drops the b term, and the α_s term uses applied counts.
     - Now: the R4 case of the Icarus solver testbench (k held at 0, ê from -22 to -4 mV
       must not raise k), run by ``make test`` and by the solver_bench row. Later:
       regulation at 0.1 mA after a release from 4.5 mA. The regulation bench ramps its load
       in from no load, because the overshoot of a release takes about 1 µs to bleed at
       0.1 mA.
   * - R5
     - XSPICE bridges default to 1 ns, which moves the update to about 6.5 ns at slow and
       raises the benched α_t at typical to about 0.53, hiding R1.
     - Serious
     - Every bridge delay written out: 1 ps on inputs, the corner's STA clk_upd to en delay
       on the d_cosim outputs.
     - Now: ``tests/cases/solver_cosim_order.sp`` (run by ``make solver-cosim-check``)
       shows the written delay lands, ``tests/test_cosim.py`` checks the library cycle by
       cycle against the reference model, and step_fast prints update_ns at every corner.
       Later: an automatic check that update_ns equals delay line plus STA plus driver
       within 0.1 ns.
   * - R6
     - Taps at 0.84 and 0.90 of a 40 kΩ string see 5.0 and 3.6 kΩ, so kickback leaves an
       estimated 4 to 15 mV of systematic threshold shift that the sigma-only offset row
       never sees.
     - Serious
     - Tap resistance equal within 5 % at the two taps of a pair.
     - Now: the thresholds bench prints all eight thresholds of the schematic bank with the
       clock running. Later: the same on the extracted bank, and the model takes them.
   * - R7
     - One step phase per corner understates the droop by up to 40 %.
     - Serious
     - Three phases in one transient, one 0.3 ns after a sampling edge, and the worst one
       printed; update_ns on the first response after each step.
     - Now: step_fast and step_eco apply three phases; phase-dependent synthetic waveforms
       in ``tests/test_measure.py`` must give the worst in any order.
   * - R8
     - The quiescent bench with the synthesized solver in the loop would run for hours.
     - Serious
     - A command bench: the analog blocks with d_cosim to steady state, then the solver
       alone replaying the recorded inputs.
     - Now: the quiescent bench (``ldo/quiescent.py``) and the measured run times in the
       run-time note. The solver's share is a Liberty estimate from a gate-level replay of
       the recorded inputs, because the transistor-level replay ran at about 400 s per
       simulated ns. It stands on the pending list until a transistor-level figure exists.
   * - R9
     - At the slow corner the worst pole radius (0.74 to 0.80) needs about 7 cycles to
       settle, and an array of exactly 5 mA leaves 0.5 mA of recovery.
     - Serious
     - The array gives at least 6.0 mA at the sizing corner, and the outer level is
       ±100 mV.
     - Now: a slow-corner array check (6.62 mA with all units on, 0.93 V out) and step_fast
       at slow with three phases. Later: the model's 16 phases at r = 0.5.
