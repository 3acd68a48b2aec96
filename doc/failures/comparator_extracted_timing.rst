Extracted bank answers after clk_cmp
====================================

What failed
-----------

With the drawn bank in the loop (its layout key in ``signoff/ldo.toml``), step_fast at typical
never settled and drooped 241.9 mV (``signoff sim signoff/ldo.toml step_fast --corner typ``).
vout swung between -90 and +190 mV, and the solver answered each error one cycle late.

Cause
-----

A copy of step_fast that also saves comp[7:0], clk_cmp and clk_upd shows the comparator
outputs changing 2.06 to 2.13 ns after each clk edge, while clk_cmp rises 1.50 ns after it.
The solver registers the word of the cycle before. On the schematic bank the same outputs
settle about 1.3 ns after clk, so the schematic loop had about 0.2 ns to spare.

The drawn bank carried 2.02 pF of wiring (the figure wiring_fF of ``signoff run
signoff/comparator_bank.toml``). Every device had its own column, and its source, drain and
gate rose or dropped on Metal2 to one Metal3 track a net across a channel of 15 tracks. The
two tracks of each differential pair were nested about the input pair, so a stub of xn, bn
or outn ran up to 13 um past its own track to the track of its partner. The waveforms of
comparator 0 in the held-vout deck described below showed where the time went. dn and dp
fell about 0.1 ns later than in the schematic, but the first buffer took 0.47 ns to pull bn
up after xn had fallen (0.12 ns in the schematic) and the second took 0.3 ns to pull outn
down (0.05 ns). Both inverters drove about 20 fF of wiring, a third of it coupled to their
own inputs.

Fix
---

The bank was redrawn and the output buffers and the tail resized, one change at a time. Each
step was judged on the wiring from ``signoff extract signoff/comparator_bank.toml``, on the
trip of comparator 4 without mismatch (the offset testbench run on the extracted netlist with
the kit's nominal models), and on a deck that holds vout 10 mV above vref and clocks the
extracted bank through the regulator's clock buffer, with the delay line and the latches in
place.

- Neighbouring tracks. The two tracks of every pair lie side by side, with a supply track on
  either side of each pair, so no stub runs more than one track past its own.
- Mirrored latch. The n-side latch, precharge and buffer devices lie left of a centre tap and
  their p-side twins are drawn mirrored right of it, so every net of a pair sees its partner's
  surroundings. With the twins side by side the extracted trip of comparator 4 was 8.6 mV
  above its nominal +6 mV, and taking the coupling of xn and xp to vss out of the netlist moved
  it down by 7.5 mV. The mirrored cell trips 2.1 mV above.
- Inputs under the row. The input gates are contacted below their devices, and inp and inn
  run under the NMOS row between two ground tracks. In the channel each input coupled
  4.5 fF to its own drain.
- Clock spine on Metal5. One Metal5 track runs the row, and the two Metal3 clk tracks serve
  only their own stubs. The upper one meets the spine at the centre tap.
- Buffers sized for the wiring. The PMOS that pulls b up is 1.5 um by 0.13 um (was 0.75 um by
  0.26 um) and the NMOS that pulls out down 3 um in two fingers (was 0.5 um). Only these two
  are on the timed edge.
- A 2 um tail. With 1 um the extracted outputs came 1.74 to 2.21 ns after clk at the slow
  corner, where clk_cmp rises at 2.07 ns. 2 um moved them 0.3 to 0.4 ns earlier.
- The tap channel under the strings has its tracks 1.2 um apart instead of 0.6 um.

Wiring of each net of one comparator from the extraction (the mean of the two sides of a
pair), and of the clock and the c tap of the vout string for the whole bank:

==================  ===========  ==========
Net                 first drawn  now
==================  ===========  ==========
xn, xp              29.9 fF      19.0 fF
dn, dp              28.9 fF      18.3 fF
bn, bp              23.1 fF      14.9 fF
outn, outp          18.1 fF      12.1 fF
inp, inn            24.8 fF      13.9 fF
tail                13.1 fF      12.5 fF
clk, whole bank     174 fF       122 fF
oc, whole bank      25.0 fF      25.6 fF
all wiring          2.02 pF      1.52 pF
==================  ===========  ==========

Output edges of the extracted bank with vout 10 mV above vref, after the clk edge:

=======  ===========  ===============  ===============
Corner   clk_cmp      first drawn      now
=======  ===========  ===============  ===============
typ      1.51 ns      1.65 to 2.01 ns  0.83 to 1.01 ns
slow     2.07 ns      not run          1.39 to 1.71 ns
=======  ===========  ===============  ===============

The SR latch adds about 0.15 ns. A comparator whose input is within a millivolt or two of
its threshold still resolves after clk_cmp, as in the schematic.

Results
-------

The loop now runs on the extracted bank. ``signoff sim signoff/ldo.toml step_fast --corner
CORNER`` gives the figures below, and the same command with ``--schematic`` gives those of
the schematic bank with the same sizes.

=======  =============  ============  =============  ===============  ==============
Corner   droop_fast     settle_fast   update_delay   schematic droop  schematic settle
=======  =============  ============  =============  ===============  ==============
typ      77.6 mV        5 cycles      3.77 ns        68.4 mV          7 cycles
slow     70.0 mV        7 cycles      4.87 ns        61.3 mV          6 cycles
fast     56.3 mV        10 cycles     3.28 ns        59.5 mV          10 cycles
=======  =============  ============  =============  ===============  ==============

Settling is still missed, on either bank. The extracted bank settles one cycle later at the
slow corner, where its ladder lag is 17 % longer than the schematic's (see the ladder lag
note). The offset row of ``signoff run signoff/comparator_bank.toml -j 2`` gives a sigma
of 4.32 mV over 30 samples of the extracted bank, every one tripping, and that run ended
``SIGNOFF PASS``.

The other loop benches on the extracted bank (``signoff sim signoff/ldo.toml regulation``
and ``signoff sim signoff/ldo.toml step_eco startup mode_change -j 2``) meet their rows
except the settling after a change of mode. After the change to economy mode the fast corner
takes 23 cycles, and the schematic bank with the same sizes does too, so that miss follows
the resized comparator or the smaller clock wire estimate rather than the drawn wiring. The
worst mean error, 14.8 mV at slow, is close to its 15 mV limit.
