Start-up
========

After reset every comparator reads low, so the solver would drive k to full scale in two
cycles and vout would overshoot far above vref. The solver therefore starts softly: k rises by
a fixed step a cycle until the first sample with q of at least 4, and the loop then takes over
with its history cleared. The steps and the reason for the hand-over rule are given in the
Soft start section of the solver description.

Testbench
---------

``benches/startup.sp`` starts the whole regulator from reset with vout and the domain at 0 V.
Reset is released at 5 ns, the clock runs at 100 MHz in fast mode, and the domain carries a
450 Ω resistor, which draws 2 mA at 0.9 V and nothing at 0 V, as a logic domain does.
``python3 -m ldo.measure startup`` reads the run and prints:

===============  ==================================================================
Figure           Meaning
===============  ==================================================================
overshoot_mv     highest vout - vref over the whole run
start_cycles     cycles from time zero to the first sample within 10 mV of vref
error_mv         mean of abs(vout - vref) over the last 100 ns (10 cycles)
===============  ==================================================================

The rows on these figures are:

=======================  ===============================  =============================================
Row                      Limit                            Source
=======================  ===============================  =============================================
regulates_typical        error_mv at most 15 mV, typ      the specification
regulates                error_mv at most 15 mV, every    the specification
                         corner
startup_overshoot        overshoot_mv at most 60 mV,      this project, so that a start never lifts the
                         every corner                     domain above its highest voltage
=======================  ===============================  =============================================

A start must also arrive within 100 cycles. No row holds start_cycles, because the deck ends
after 90 cycles, where a start that never arrives would print 92. A start that has not arrived
when the window opens shows up in error_mv instead, and the sweep below records start_cycles.

The slowest corner arrives near cycle 64 and has settled by cycle 80, so the deck runs 905 ns
and measures its last 10 cycles. A run takes about 3 to 4 minutes.

Results
-------

.. startup results begin

The sign-off of commit 0b6f539 (``.ci/run`` on a fresh clone, the drawn twin-string comparator
bank from its extraction, the routed solver's en delays and the inv_16 clock buffer) printed an
overshoot of 45.1, 22.6 and 57.7 mV and an error of 2.42, 5.05 and 6.66 mV at typ, slow and
fast, so every row is met there, with 2.3 mV of margin at the fast corner against the 60 mV
row. That run prints no start time. The sign-off of commit 23a69f5, with the earlier bank and
clock buffer, printed 31.9, 12.4 and 54.7 mV of overshoot.

The table below is from the earlier tree recorded in commit ce30d80 (schematic comparator
bank, with the delay line of the Delay line slow at cold failure note), from ``signoff run
signoff/ldo.toml -j 8``, and the model's figures are from the same tree.

=======  ==============  ============  ==========  ================  ================
Corner   Overshoot (mV)  Start         Error (mV)  Model overshoot   Model start
=======  ==============  ============  ==========  ================  ================
typ      35.4            44 cycles     2.06        33.5 mV           39 cycles
slow     14.9            65 cycles     5.92        13.7 mV           60 cycles
fast     53.5            32 cycles     3.15        44.9 mV           29 cycles
=======  ==============  ============  ==========  ================  ================

Every row was met on the schematic bank. The model's figures are those of
``python3 -m ldo.model --startup`` at vref 0.9 V and 450 Ω. The transistors peak 1 to 9 mV
higher than the model and arrive 3 to 5 cycles later, so the fast corner keeps only 6.5 mV of
margin against the 60 mV row. An earlier run on the extracted comparator bank as it then
stood (6.4 um2 input pair) missed both rows at typical (error 49.6 mV, overshoot
102 mV, ``signoff sim signoff/ldo.toml startup --corner typ``). The start itself matched the
schematic run up to the hand-over, and the loop then swung between -57 and +102 mV about vref
until the end of the run.

.. startup results end

No load and the highest reference
---------------------------------

``make startup-sweep`` runs the same start with no load (the ladder's 40 kΩ only) and at
vref_top, the highest reference that the specification allows at each corner, over the three
corners. It runs each case for 1105 ns, since vref_top arrives later than 0.9 V, and records
every case here, failures too. It is not part of CI. Each case holds the bounds of the rows
startup_overshoot and regulates, read from the regulator's configuration, and its own bound of
100 cycles on the start. signoff sim runs once for each corner, and the Result column is its
verdict on those three rows, read from that corner's ``spec/table.md``.

.. sweep results begin

Made on the tree recorded in commit 55944fc, with the schematic bank, by ``python3 -m ldo.startup -j 3 --schematic``, which ran ``signoff sim build/startup_sweep/sweep.toml startup_no_load startup_no_load_top startup_load_top --corner typ,slow,fast -j 3 --out build/startup_sweep/sim --schematic``.

======================  =======  ==============  ============  ============  ======
Case                    Corner   Overshoot (mV)  Error (mV)    Start         Result
======================  =======  ==============  ============  ============  ======
no load, vref 0.9 V     typ      64.5            33.00         38 cycles     fail
no load, vref 0.9 V     slow     41.0            18.35         50 cycles     fail
no load, vref 0.9 V     fast     81.9            39.63         29 cycles     fail
no load, vref_top       typ      56.8            23.65         41 cycles     fail
no load, vref_top       slow     37.8            15.41         52 cycles     fail
no load, vref_top       fast     70.8            27.50         31 cycles     fail
450 ohm, vref_top       typ      21.6            3.99          50 cycles     pass
450 ohm, vref_top       slow     10.0            5.45          69 cycles     pass
450 ohm, vref_top       fast     52.2            5.28          35 cycles     pass
======================  =======  ==============  ============  ============  ======

.. sweep results end

The start with 450 Ω passes at vref_top at every corner. With no load the peak is 1.35 to 1.9
times the model's figure, and it passes the 60 mV row only at slow and at typical with vref_top
(56.8 mV). It reaches 64.5 mV at typical with 0.9 V and 81.9 and 70.8 mV at fast. With no load only the ladder and leakage (about 50 uA) pull vout down,
so the peak bleeds off at about 5 mV every 100 ns and is still 30 to 40 mV high when the run
ends. The error column of those cases measures that remaining overshoot, not a loop that fails
to regulate. A smaller step below the lowest threshold, or a stronger slowdown once q leaves 0,
is needed for the no-load start. The sweep's 15 mV error limit comes from the regulates rows,
which the specification states at 2 mA.
