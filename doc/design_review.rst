Design review
=============

The architecture was reviewed before any design work, from the requirements and the
architecture alone. Every finding is a concrete case, worked by hand on the architecture's own
equations, that shows the fault. The table keeps each finding, its severity, the fix taken into
the architecture, and the test or run that covers it. A test marked *later* does not exist yet,
and the pending row it names stands in ``signoff/pending``.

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
       must not raise k), run by ``make test`` and by the solver_bench row, and the
       release bench with the project's row release_error at every corner: 4.5 mA released
       to 0.1 mA at vref_top, mean error over the last 80 ns of an 1100 ns run (3.2 mV at
       the fast corner, ``signoff sim`` of the release bench; vout back inside 10 mV about
       400 ns after the release).
   * - R5
     - XSPICE bridges default to 1 ns, which moves the update to about 6.5 ns at slow and
       raises the benched α_t at typical to about 0.53, hiding R1.
     - Serious
     - Every bridge delay written out: 1 ps on inputs, the corner's STA clk_upd to en delay
       on the d_cosim outputs.
     - Now: ``tests/cases/solver_cosim_order.sp`` (run by ``make solver-cosim-check``)
       shows the written delay lands, ``tests/test_cosim.py`` checks the library cycle by
       cycle against the reference model, and step_fast prints update_ns at every
       corner, split at clk_upd and at the enable into delay line, solver and driver. The
       project's row update_path_error holds the solver part within 0.1 ns of the STA delay
       that the deck printed (42 ps at slow: 0.377 ns against 0.335 ns, of which about 25 ps
       is the output bridge's edge; ``signoff sim signoff/ldo.toml step_fast --corner slow``).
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
   * - R10
     - step_fast at typical and fast gave 11 and 12 cycles, the count for a step that never
       settled inside its 10-cycle hold, and at 2 mA vout wandered from 0.893 to 0.906 V
       with k still.
     - Fatal
     - The structure chosen with the sampled-loop calculation. step_fast holds each step 20
       cycles and takes the final value as the mean of the last 10.
     - settle_fast at the three corners in every sign-off run; the calculation's table in
       the solver note; ``tests/test_measure.py`` has a wave that settles in a known number
       of cycles inside a 20-cycle hold and a dead-zone wander that never settles.
   * - R11
     - One typical word over r from 0.78 to 1.35 and α_t from 0.31 to 0.49 left about 7
       cycles in the worst case of every set tried.
     - Fatal
     - A wider search in the calculation, three recorded attempts on transistors, the row
       pending with its best figure if it stays above 6 cycles. The calculation with the
       ladder's lag added found the comparators' view of vout, not the spread of r and
       α_t, to be the larger limit (see the ladder-lag note).
     - The solver note's tables (2,500 sets with the lag, seed ``structure-search-4``);
       settle_fast at the three corners; the attempts in the settling note. The margins
       calculation (``python3 -m ldo.margins``) over 20 offset draws at the three corners and
       four crossings, and 3,300 drawn sets of thresholds and levels (seeds
       ``margin-search-1`` to ``-3``), found no set whose median draw settles within 6 cycles
       at every corner (settling note, Offsets and the output range).
   * - R12
     - At 0.5 and 1 mA the output rested 10 to 15 mV below vref at typical.
     - Serious
     - After a clamp at 0 the b term returns what the clamp let through (``b_limit_q``), and
       R4's case still leaves k at 0.
     - mean_error at 0.1 mA at the three corners in every sign-off run; the calculation's
       mean error at 0.1 and 0.5 mA; the solver testbench's windup and light-load cases.
   * - R13
     - A start from reset at typical and 2 mA peaked at 1.088 V.
     - Serious
     - A soft start of a fixed step a cycle, smaller once q leaves 0 and in economy mode.
     - The project's startup_overshoot row at the three corners; ``make startup-sweep``
       with no load and at vref_top, recorded in the start-up note.
   * - R14
     - Ending the ramp only on a sample inside the dead zone lets a sample jump over it.
     - Fatal
     - The ramp ends on the first sample with q of at least 4.
     - The startup bench at the three corners, the no-load sweep over vref, and the solver
       testbench's soft_start_skip case.
   * - R15
     - The fractional accumulator adds a one-unit ripple and doubles the economy ripple at
       the fast corner.
     - Serious
     - The accumulator is left out, because the calculation showed no gain for the chosen set.
     - The calculation's ripple at 0.5, 2 and 4.5 mA in both modes (solver note).
   * - R16
     - At ss, 1.08 V and -40 C clk_upd came near 5.6 ns and the update after 6 ns.
     - Serious
     - The delay line's bias reworked for the cold corner (delay-line note).
     - The crossings table (crossings note) and the project's row on the cold crossing.
   * - R17
     - The first landing's CI took 57 minutes before the bank, model and flow were added.
     - Serious
     - Loop benches start settled and measure at once, one regulator include, and the
       start-up and crossing sweeps as make targets.
     - The run-time note and the wall time of ``.ci/run`` in each closing note.
   * - R18
     - ldo/spice.py wrote its own corner headers beside the lock, and the co-simulation
       picks its STA delay from the supply alone.
     - Moderate
     - ldo/spice.py is gone. The build's delay-line windows come from ``signoff sim``
       (``flow/delay_windows.py``), and the crossings table states the STA delay of each run.
     - The build from a clean clone; the crossings table.
   * - R19
     - The solver's switching power takes most of the quiescent margin.
     - Serious
     - The solver's share measured on the routed netlist.
     - iq_fast and iq_eco with the solver's share replayed on the routed netlist with its
       clock tree, hold buffers and SPEF, and the clock roots' loads at the analog top level
       (solver 557 and 95 uA in fast and economy mode).
   * - R20
     - Setting fast before the clock rises applies the fast word to 40 ns cycles.
     - Fatal
     - The order of a mode change is specified in the README's pin table.
     - The mode_change bench both ways at 1 mA with the project's rows at the three
       corners; the wrong order run once outside CI (mode-change note).
   * - R21
     - Clocking the 64 en registers every cycle without a clock gate costs about 1.59 pJ a
       cycle (20.8 fJ of internal clock energy a register with D equal to Q, plus 4 fJ for
       its pin), 132 uA in fast mode and 33 uA in economy mode, so iq_fast would reach about
       1,031 uA and iq_eco about 342 uA.
     - Serious
     - The en registers keep a clock gate, split into small gates straight on clk_upd (for
       example eight gates of eight registers), one gate deep.
     - iq_fast and iq_eco on the routed solver. The split gates were built three times and
       did not shorten the update: with eight en gates on the clk_upd pin clk_upd to en fell
       to 0.79 to 0.94 ns, but the history path, which takes about 9.7 ns of the cycle at
       slow, lost 0.6 to 1.0 ns to the new skew, and nineteen gates of four registers rewired
       after CTS gave 1.00 ns with the solve path 0.89 ns short. An earlier en clock returns
       its time to the window that the solve path needs (update-delay note). The en group
       stays behind its gate in the tree, and clk_upd to en is 1.56 ns at slow in the latency
       table (Latency note); the top level's faster clock buffer brings the update to 5.93 ns
       at slow, within the specification's 6 ns (clock buffer note); pending rows
       ldo:spec:update_delay_slow_cold and update_targets.
   * - R22
     - Two of the three remedies for the economy step fail on their own numbers. 128 half-width
       units double the fast words to about 1,710, beyond 10 bits. A dead zone widened to the
       21 mV step lets vout wander across the whole zone (at least 21 mV, 32 mV with the ±6 mV
       pair ignored) against the 20 mV ripple criterion. A second update edge halves the step
       to about 12 mV at vref 0.8 V, where the dead zone shrinks to 10.7 mV.
     - Serious
     - The widened dead zone is dropped. In economy mode k's first fractional bit turns header
       unit 63 on from the fall of clk_upd to its next rise, half a unit a cycle, from a
       register on the fall of clk_cmp and a gate on en[63]. 128 half-width units were
       calculated too and are not built: a little better at the fast corner, at the cost of a
       new array, 64 more en registers and a 128-bit output vector (economy step note). At the
       fast corner no form of the step, not even the whole fraction of k, brings the
       calculated ripple within 20 mV or settles the change to economy mode at every load.
     - The calculation's economy-mode ripple, mean error and settling at every corner and at
       vref 0.8 V, 0.9 V and vref_top, and its fast-mode ripple (``python3 -m ldo.model
       --economy``); the solver bench's check of en[63] in both halves of the cycle;
       mode_change_settle_eco at the three corners; the row transistor_ripple at 2 mA in
       fast mode.
   * - R23
     - A window that tracks the logic cannot keep a fixed 0.2 ns margin. The routed path is
       2.26 ns at slow and 0.95 ns at fast, so a window scaled to 2.475 ns at slow (the most
       that a 5.3 ns update allows) leaves 0.21 ns at slow but 0.09 ns at fast.
     - Moderate
     - The window is at least 1.1 times the routed path at every corner and crossing.
     - flow_setup_slack with each corner's own window; the solve window against the routed
       path in the latency table (Latency note) and in the crossing note. The window is now
       eleven minimum-length inverters and holds at least 1.12 times the path at every corner
       and crossing (solver_path deck at the crossings).
   * - R24
     - With the positive comparators comparing a vout tap against vref and the negative ones
       taking vout directly, the inputs sit at 1.0 V at vref_top with vin 1.15 V, above the
       0.95 V top of the comparator's common-mode budget and 0.15 V below vin.
     - Moderate
     - The budget is 0.74 to 1.0 V, up to 0.15 V below vin.
     - strongarm_decision and thresholds at vref_top with vin 1.08 and 1.15 V at slow, at
       125 C and -40 C (``make common-mode``), recorded in the crossing note: every decision
       within 0.72 ns, every threshold within 8.5 mV of nominal (pending row thresholds_2mv).
   * - R25
     - A current-starved delay line biased from a self-biased MOS reference has a state with
       no current, in which clk_upd never toggles and every header stays off.
     - Moderate
     - None needed as built. The window is a chain of kit-sized inverters, and clk_cmp's
       stages take their bias from an rppd into an NMOS diode, which has no zero-current
       state. A self-biased reference would need its start-up from a vin ramp shown at every
       corner.
     - The delay_line bench at the three corners, whose line runs from its first clock edge.
       Later, if the reference changes: a start-up bench of the delay line with a row of the
       project's own at the three corners.

Review of later changes
-----------------------

Two changes to the architecture were reviewed in the same way after they were made: the
threshold ladder with a vout string twice as wide as the vref string, and the solver's
registers loaded only when their values change. Each case was worked in numbers from the
specification, the architecture, the earlier findings and the two changes (the kit's resistor
equations, the model, OpenSTA on the netlists and Icarus runs of the solver). The ratio match of the two strings over the corners and mismatch, the port
resistance of each pair, kickback, the input common mode, tap settling in both modes, light
load, reset release, ld_en changes and gated-clock glitches were worked and held.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The level table was reloaded only when the stored word, mode or ld_en differed from
       the pins. Those registers capture a pin change within 0.8 to 2.3 ns at slow, but
       the table comes through the multiplier in 4.7 to 7.1 ns, so an edge stored the new
       mode with the old table and never reloaded. After a change from fast to economy
       mode the fast table (634, 380, 159, 48) stayed in use, 5.07 times the economy gain.
     - Fatal
     - fast and ld_en pass one register at clk_upd before the table, so the multiplier
       works from a register for a whole cycle, and the table, the mode and the history
       clearing switch on the same edge one cycle later. The gain words must hold still
       while the solver runs, as the pin table says.
     - The routed setup slack at slow and fast (flow_setup_slack) on the register-to-register
       path through the multiplier; the solver testbench's directed and model-recorded mode
       changes with the extra cycle; the mode_change bench (at the fast corner 20.7 mV and 3
       cycles after the change to fast mode, ``signoff sim signoff/ldo.toml mode_change
       --corner fast`` on the schematic bank).
   * - S2
     - The 64 enables were clocked through one clock gate that synthesis may not resize,
       which adds 0.93 ns at slow to the update that the ideal-clock STA delay does not
       carry, about 6.9 ns at the slow, cold crossing.
     - Serious
     - The enables are clocked every cycle, and the co-simulation's delay comes from the
       routed netlist's STA with its clock tree.
     - The project's row update_path_error and update_delay at slow, on the routed STA
       delays.
   * - S3
     - The pre-layout STA ran with ideal clocks. With the clock gates' latency, hold was
       -0.08 ns at fast and -0.16 ns at slow on paths into gated registers.
     - Moderate
     - Hold is judged on the routed netlist with its clock tree.
     - flow_hold_slack at the slow and fast corners.
   * - L1
     - The 4 um vout string draws 44.6 uA at 0.9 V and typical against the 25 uA a string
       of the architecture, which raises the analog share to 292 and 126 uA in the two
       modes against budgets of 250 and 100 uA.
     - Moderate
     - Kept, because the lag sets the settling. The quiescent rows are met with the routed
       solver (0.857 and 0.224 mA in fast and economy mode with the schematic bank,
       ``signoff sim signoff/ldo.toml quiescent --corner typ``); switching half the vout
       string off in economy mode is left as a margin, if the drawn bank's share needs it.
     - iq_fast and iq_eco with the routed solver, each run printing the analog share.
   * - L2
     - The calculation used the typical 20.1 kOhm string load at every corner, and one
       phase at the fast corner flips between settling in 5 cycles and never settling for
       string loads between 15 and 40 kOhm.
     - Minor
     - The model bench uses each corner's own string load from its ladder_lag run; the
       calculation's typed-in corners keep the typical value, which the model note states.
     - The model bench at the three corners.
   * - L3
     - The ladder's comment blamed the 30 mV shift of an 8 um string on contact heads that
       do not scale with width. In the kit's model they do; with the arms unchanged the
       positive ports fall to 4.02 kOhm against 5.00 kOhm.
     - Minor
     - The comment states the rule: a wider string needs its arms solved again for 5.0 kOhm.
     - The thresholds bench at the three corners after any change of width.
   * - L4
     - At the fast corner the vref string is 35.9 kOhm, so at 1.0 V it draws 27.9 uA against
       the 25 uA of the pin table. This predates the change.
     - Minor
     - The pin table states 25 uA at typical and 28 uA at the fast corner.
     - The ladder's resistance printed by ladder_lag at the three corners.

Found at sign-off
-----------------

The first sign-off of the tree with the drawn bank and the routed solver showed two faults
that no review case had named, the sensing arrangement of the Margins section a third, and
the update in the loop a fourth. The loop's margins under offsets and over the output range (M5 and M6) were
found by the runs that the architecture's Margins section asks for.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The routed en delay raised α_t to 0.60 at slow, and a start into 4.5 mA at vref 0.8 V
       rang with k swinging between 0 and 64, 44.5 mV of mean error against 15.
     - Serious
     - α_s is 1/3 in fast mode (alpha weight 512), which still lies below the smallest α_t of
       the mode (0.38 at fast). The mean-error note holds the runs.
     - mean_error and settle_fast at the three corners on the routed delays.
   * - M2
     - On the drawn bank a comparator near its threshold holds both outputs low for about
       0.65 ns, so its latch settles up to 0.24 ns after clk_cmp at typical and the solver
       registers a stale bit. The no-load cycle in economy mode grows and iq_eco reads
       0.335 mA against 0.3 mA.
     - Serious
     - Not fixed. The comparators' output stage must recover before clk_cmp; a later clk_cmp
       would cost update time, which is already at its limit. iq_eco is met since the half
       unit (M7); the late latch stands in pending row crossings.
     - iq_eco on the drawn bank; the quiescent note.
   * - M3
     - With vout straight on the gates of the lower comparators against a vref tap behind
       150 fF, every rising clock edge kicked that tap by about 0.1 V while vout, behind
       1 nF, did not move, so the thresholds moved by tens of millivolts.
     - Serious
     - Each string has a twin with both ends on the other pin, so that each comparator
       compares a string tap with a twin tap of the same network and kickback stays common
       mode. The slowest input follows vout with 0.86 ns at slow (ladder-lag note). The
       thresholds still sit 3.6 to 4.6 mV from nominal at the first latch set and 6.2 to
       8.9 mV when held, against the 2 mV of the sensing budget (threshold-offset note).
     - ladder_lag and thresholds at the three corners, at vref 0.8 V and vref_top; pending
       row thresholds_2mv.
   * - M4
     - The top level's clock buffer, a buf_2 into a buf_16, took 0.52 ns at slow into the
       comparators' clock pins, where the delay-line bench's unloaded buffer took 0.20 ns, so
       the update in the loop ran 0.4 ns past the blocks' sum (6.28 ns at slow).
     - Moderate
     - An inv_16 into two more in parallel (0.22 ns at slow), and the delay-line bench
       buffers its clock with the same cells into 0.9 pF (clock buffer note).
     - update_delay at slow (5.93 ns, within 6 ns) and the clock buffer row of the latency
       table, now from the loaded bench.
   * - M5
     - With the extracted bank's offsets (4.91 mV sigma) the ±6 mV inner thresholds lie
       inside about one sigma of the difference of two offsets, so the dead zone's width and
       place change from die to die. Three fixed-seed samples of step_fast at typical settled
       in 4, 6 and 10 cycles against 8 without mismatch, one resting 10 to 16 mV below vref
       and one riding a limit cycle of about 19 mV peak to peak. At the fast corner they
       settled in 10, 9 and never, and at slow in 5, 5 and 6.
     - Serious
     - Not fixed. Over 20 offset draws the calculation puts the median draw at 7.5 cycles
       at typical and 21 at the fast corner, with ripple up to 109 mV, and no set of
       thresholds and levels searched keeps the median within 6 cycles and every draw's
       ripple within 20 mV. A per-comparator offset trim is the remaining way, beyond the
       specification. Pending row loop_offsets.
     - The offset table of ``python3 -m ldo.margins``; step_fast with three mismatch samples
       at typical and slow (``make mismatch-step``); the settling note.
   * - M6
     - At the fast corner and vref 0.8 V the first step overshoots to +51 mV and the output
       then wanders from -3 to +14 mV through the 20-cycle hold, so it never settles, and at
       vref 1.0 V the calculation leaves a ripple of 26 mV without offsets.
     - Serious
     - Not fixed; the same inner structure as M5 sets it. Pending row loop_output_range.
     - step_fast at vref 0.8 V and vref_top at slow and fast; the calculation's output-range
       table (``python3 -m ldo.margins --range``).
   * - M7
     - The quiescent bench's replay of the solver started from reset just before its window
       and read the drawn bank's late latch outputs with a hysteresis, so it never switched
       the headers that the co-simulated solver switched (6 times in 40 fast-mode cycles).
       It reported iq_eco 0.2976 mA where the corrected replay gives 0.341 mA on the same
       solver.
     - Serious
     - The analog run dumps the co-simulation's own digital events, the replay applies them
       over the whole run, and the bench fails unless the replay's en matches the
       co-simulation's word for word (solver replay note). With the half unit of economy mode
       k moves less often at no load, and iq_eco reads 0.2768 mA in ``.ci/run`` on commit
       419a0db.
     - iq_eco and iq_fast; the replay tests in tests/test_quiescent.py.
   * - M8
     - The planted fault that had to move a figure of the model (the delay line's outputs
       swapped at the analog top) reran the model bench at every corner, 568 s of the CI
       time.
     - Moderate
     - The fault is now one PMOS of the delay line's solve window drawn 1.3 um long. The row
       update_clock_slow_cold catches it in the line's own run (80 s), and the model moves
       with it (update 3.68 to 4.63 ns and model droop 54.3 to 58.5 mV at typical). A swap of
       the delay line's outputs at the analog top is no longer a planted fault, and
       model_droop has no planted fault of its own.
     - The fault check of ``signoff run signoff/ldo.toml`` (delay_line_window_length).
   * - M9
     - README and datasheet called the step bench's droop worst, marked mean_error met despite
       fast_hot_low, and said the loop reads held decisions.
     - Moderate
     - Claims narrowed; late latch named as the cause (pending row crossings).
     - No bench. step_fast at the crossings shows the offset (crossing note).
