Kickback on the ladder taps
===========================

What failed
-----------

The first bank tripped tens of millivolts away from its nominal thresholds, and some
comparators never tripped inside the -82 to +82 mV sweep. Every comparator then got its own
taps, mirrored between the strings, and a 150 fF MIM capacitor on each tap. All eight then
tripped in order, but the thresholds stayed compressed towards +2 mV with the clock running at
100 MHz: -46.2, -24.3, -8.3, -2.4, 7.6, 13.6, 31.6 and 53.6 mV at the typical corner (error up
to 17.8 mV).

Cause
-----

A short run held vout at vref and compared every tap pair with its value at the operating
point, once 20 ps before a sampling edge and once averaged over the 300 ps after it.

================  ===================  =====================
Clock             before the edge      after the edge
================  ===================  =====================
100 MHz           -13.7 to +13.0 mV    -13.3 to +12.6 mV
25 MHz            -0.5 to +0.4 mV      -2.8 to +2.5 mV
================  ===================  =====================

The disturbance was already there before the edge and almost vanished at 25 MHz, so it is a
residue that depends on the clock period, not the charge drawn during the decision itself.
The input devices form their channel (about 20 fC each) at the rising edge and return it
after the falling edge, partly while the tail floats up through the input pair in weak
inversion. Eight 150 fF capacitors on one string recover through its common upper part with
a time constant near 6 ns, so that charge is not gone by the next edge at 100 MHz. How much
is left at a tap depends on the network behind it. The disturbance was largest on the pairs
with the longest series chain (-13.3 and +12.6 mV for the +-64 mV pair, -1.3 and +0.6 mV for
the +-6 mV pair), and it had opposite signs on mirrored pairs.

The 50 ohm reference source was ruled out, because a drop at vref would move every vref tap
the same way and shift all pairs alike.

Fix
---

Two changes were needed together.

- Every strongarm input drives a copy of its input device (6 um by 0.6 um) with source and
  drain on clk. The dummy holds a channel while clk is low and releases it as clk rises,
  so each tap exchanges almost no net charge at either edge.
- Every comparator input has the same arm: one series rppd that makes the port resistance
  5.0 kOhm at typical, and its own 150 fF capacitor. The string nodes carry no capacitor.

Arms alone, without dummies, were worse at 100 MHz (-18.8 mV for the -32 mV threshold), since
the arms slow the common recovery further. Dummies of 4 um removed about two thirds of the
error, and dummies of 7 um expanded the thresholds by up to 2.9 mV at typical. Capacitors of
50 fF instead of 150 fF left the -64 mV threshold outside its window.

Larger input devices
--------------------

The offset fix made the input devices 16 um by 0.4 um (6.4 um2), with dummies of the same
size. Each input device then forms almost twice the channel charge of the 3.6 um2 device,
and the part that the dummies do not cancel grows with it. With 150 fF arm capacitors the
-64 mV comparator no longer tripped inside its window at 100 MHz at the typical corner
(above -61.25 mV), and neither did the -32 mV comparator. With 300 fF capacitors the
same run read every threshold within 1.34 mV at 100 MHz.

Results
-------

Largest error of the eight thresholds of the schematic bank in the threshold testbench,
which ramps vout across every threshold in 0.5 mV steps at 100 MHz and 1 mV steps at
25 MHz. The typical and slow runs were made before the vout string was widened to 4 um.

=======  ===========  ==========  ==================================================
Corner   100 MHz      25 MHz      Note
=======  ===========  ==========  ==================================================
typ      1.59 mV      2.58 mV     the +-64 mV pair reads -61.4 and +61.6 mV at 25 MHz
slow     2.06 mV      4.45 mV     the +-64 mV pair reads -59.5 and +60.5 mV at 25 MHz
fast     1.22 mV      2.69 mV
=======  ===========  ==========  ==================================================

The runs came from ``signoff sim signoff/ldo.toml thresholds --corner CORNER`` with the
bank still schematic. At 25 MHz the outer pair is pulled in by 2.5 to 4.5 mV at every
corner, against 1.3 to 1.7 mV for the 3.6 um2 input devices. This is not explained yet.
The extracted bank is worse (see the note on the offset of the extracted bank).

Cost
----

The dummies load clk. The bank's clock pin takes 112 uA at 100 MHz and 28 uA at 25 MHz at
the typical corner in the schematic, which the clock buffer must supply.

The larger inputs and 300 fF arms also slow the taps. With the extracted bank,
``signoff sim signoff/ldo.toml ladder_lag --corner typ`` gives 3.71 ns for comparator 0 and
8.71 ns for comparator 4, against 2.00 and 3.78 ns with 3.6 um2 inputs and 150 fF arms
(see the ladder lag note). This is open.
