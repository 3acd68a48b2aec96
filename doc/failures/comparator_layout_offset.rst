Offset of the extracted bank
============================

What failed
-----------

The first drawn bank passed DRC and LVS, but comparator 4 of the extracted bank tripped
about 15 mV above its schematic. Six mismatch samples gave offsets from +13.9 to +22.9 mV,
and the same comparator without mismatch moved from +1.6 mV (schematic) to +14.1 mV
(extracted).

Cause
-----

The extracted netlist was run without mismatch with groups of its capacitors taken out.

=========================================  ==========
Capacitors left out                        Offset
=========================================  ==========
none                                       +14.1 mV
those on ladder and tap nodes              +21.6 mV
those inside the comparators               -1.6 mV
those on clk                               +1.1 mV
those between clk and a signal net         +0.6 mV
those between clk and a supply net         +14.6 mV
=========================================  ==========

The wiring alone was to blame, and within it the coupling from clk into the two sides of
the comparator. The cell had one clk track in the middle of its Metal3 tracks, next to the
dp track, and the clk stubs of the PMOS precharge gates crossed every track on their way
down from the top of the cell. clk coupled 9.9 fF into dp and 2.1 fF into dn,
5.5 fF into xn and 1.3 fF into xp. Each rising edge therefore lifted one side of the
integrating and regenerating nodes more than the other.

Fix
---

- clk has two tracks at the edges of the cell, one for the tail and dummies at the bottom
  and one for the PMOS precharge gates at the top, joined on Metal4 at the right edge of
  every cell.
- The tracks of each differential pair are nested about the input pair (outn, bn, xn, dn,
  vss, inp, inn, vin, dp, xp, bp, outp), both tracks of a pair span the same length, and
  every stub of a pair runs on to the farther of the two tracks.
- The tracks are 1.2 um apart instead of 0.6 um.

The supply tracks between the inputs and the dn and dp tracks were the last step. With the
inputs next to dn and dp, each input coupled 9.5 fF to its own drain. The fall of dn and dp
at every decision then kicked the taps, whose arms differ on the two sides, and comparator
0 tripped 7.7 mV above its schematic. Leaving the capacitors on dn and dp out of that
netlist brought it back to +0.1 mV.

Without mismatch the extracted comparators now trip at +2.1 mV (comparator 4) and +5.1 mV
above -64 mV (comparator 0), against +1.6 and +1.4 mV for the schematic.

Note that the extracted netlist lists its devices in another order than the schematic, so
a sample of a given seed draws other mismatch in the two and cannot be compared one to one.

Thresholds of the extracted bank
--------------------------------

The threshold testbench was run with the extracted bank through the regulator
configuration (``signoff sim signoff/ldo.toml thresholds --corner CORNER``).

=======================  ===========  ==========  ==============================================
Corner, x precharge      100 MHz      25 MHz      Thresholds at 100 MHz, mV
=======================  ===========  ==========  ==============================================
typ, 0.4 um square       6.93 mV      7.51 mV     -57.1 -27.1 -12.6 -3.1 8.4 17.9 32.4 59.9
fast, 0.4 um square      6.56 mV      5.65 mV     -57.4 -27.9 -12.9 -3.4 8.6 18.1 32.6 59.6
slow, 0.4 um square      25.8 mV      10.4 mV     -38.2 -7.2 7.3 16.3 28.3 38.8 54.8 61.5
slow, 1 um by 0.4 um     6.32 mV      9.39 mV     -57.7 -27.2 -12.7 -3.7 7.8 16.8 31.8 59.3
=======================  ===========  ==========  ==============================================

The 1 um x precharge devices removed the 23 mV shift at the slow corner. The outer
thresholds are still pulled in by 4 to 7 mV and the negative ones shifted up, at every
corner. This is open. The typical and fast corners were not rerun with the 1 um devices.

Redrawn cell
------------

The cell was redrawn with the two tracks of each pair side by side (see the note on the
extracted bank answering after clk_cmp). With the latch devices of both sides side by side,
the extracted trip of comparator 4 without mismatch was 8.6 mV above its nominal +6 mV, and
the threshold testbench read every threshold about 7 mV high at typical. Taking the coupling
of xn and xp to vss out of the netlist moved the trip down by 7.5 mV, and their coupling to
vin up by 5.5 mV, so a fraction of a femtofarad decided it.

The latch, precharge and buffer devices of the p side are now drawn as the mirror image of
the n side about a centre tap, which brought the trip to 2.1 mV above. With the inputs
under the row and the 2 um tail the trip is -0.1 mV. The offset row of
``signoff run signoff/comparator_bank.toml -j 2`` then gives a sigma of 4.32 mV over 30
samples, every one tripping inside the search window.

With the clock running the threshold testbench reads the inner thresholds of the redrawn
bank 2.5 to 3 mV low (-8.9 and +3.6 mV for the -6 and +6 mV comparators at typical, -8.6 and
+2.9 mV at slow, ``signoff sim signoff/ldo.toml thresholds --corner CORNER``), although the
offset testbench without mismatch trips comparator 4 within 0.1 mV. The threshold testbench
drives vout through 1 ohm and the offset testbench through 50 ohm with 1 nF, so the kickback
residue on the taps differs between the two. This is open.

