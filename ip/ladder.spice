* Threshold ladder

.subckt ladder vout vref vss sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7

* Two strings of the same segments, the vref string 2 um wide (40.2 kOhm, 24.9 uA at 1.0 V)
* and the vout string 4 um wide (20.1 kOhm). Comparator i trips at
* vout = vref * x(sn_i) / x(sp_i), x being the fraction of the string below a tap. Every
* positive threshold compares the vout string at c with a higher tap of the vref string,
* and every negative one a higher tap of the vout string with the vref string at c, so
* both strings carry a gate at the same heights.

* Lengths are on the 5 nm grid and were solved with the contact heads of each segment
* (35 ohm at w = 2u, typical). The heads do not scale with the body across corners, so
* every extra segment between the two taps of a pair moves its threshold by about
* 0.2 mV at slow and fast. The +-6, +-16 and +-32 mV pairs share one height on each
* side, which leaves them 0.02, 0.15 and 0.6 mV high. The +-64 mV pair is 1.2 um apart.

* The vout string is twice as wide as the vref string to halve its resistance, because the
* four gates on its c tap and the arm capacitors delay what the comparators see of vout.
* At 2 um, with 6.4 um2 input devices, the positive comparators saw a vout step with a time
* constant of about 8.5 ns, which made the loop ring. The same lengths at 4 um keep every
* threshold within 1.8 mV of nominal at typical. At 8 um with the same arms they moved by
* about 30 mV. The kit scales the contact heads with the width, so the ratios hold, but the
* positive ports fell to about 4.0 kOhm against 5.0 kOhm. A wider string needs its arms solved
* again for 5.0 kOhm.

* Vout string
XRo1 oc vss vss rppd w=4u l=276.690u
XRo2 oh6 oc vss rppd w=4u l=1.580u
XRo3 oh16 oh6 vss rppd w=4u l=2.845u
XRo4 oh32 oh16 vss rppd w=4u l=4.790u
XRo5 oh64p oh32 vss rppd w=4u l=9.395u
XRo6 oh64n oh64p vss rppd w=4u l=1.235u
XRo7 vout oh64n vss rppd w=4u l=12.755u

* Vref string
XRr1 rc vss vss rppd w=2u l=276.690u
XRr2 rh6 rc vss rppd w=2u l=1.580u
XRr3 rh16 rh6 vss rppd w=2u l=2.845u
XRr4 rh32 rh16 vss rppd w=2u l=4.790u
XRr5 rh64p rh32 vss rppd w=2u l=9.395u
XRr6 rh64n rh64p vss rppd w=2u l=1.235u
XRr7 vref rh64n vss rppd w=2u l=12.755u

* Tap arms
* Every input has an arm that makes its port resistance 5.0 kOhm at typical, and its own
* 150 fF, so the two inputs of a comparator see the same network. The string nodes carry no
* capacitor, so a kick from one gate reaches the others only through two arms. The capacitor
* must grow with the input device, and both slow what the comparators see of vout. 50 fF
* behind 3.6 um2 input devices left the -64 mV threshold more than 3 mV out at 100 MHz, and
* 150 fF behind 6.4 um2 devices left it outside the threshold bench's window.
XAsp0 oh64n sp0 vss rppd w=1u l=16.060u
XAsn0 rc sn0 vss rppd w=1u l=3.870u
XAsp1 oh32 sp1 vss rppd w=1u l=13.585u
XAsn1 rc sn1 vss rppd w=1u l=3.870u
XAsp2 oh16 sp2 vss rppd w=1u l=12.525u
XAsn2 rc sn2 vss rppd w=1u l=3.870u
XAsp3 oh6 sp3 vss rppd w=1u l=11.900u
XAsn3 rc sn3 vss rppd w=1u l=3.870u
XAsp4 oc sp4 vss rppd w=1u l=11.530u
XAsn4 rh6 sn4 vss rppd w=1u l=4.605u
XAsp5 oc sp5 vss rppd w=1u l=11.530u
XAsn5 rh16 sn5 vss rppd w=1u l=5.860u
XAsp6 oc sp6 vss rppd w=1u l=11.530u
XAsn6 rh32 sn6 vss rppd w=1u l=7.970u
XAsp7 oc sp7 vss rppd w=1u l=11.530u
XAsn7 rh64p sn7 vss rppd w=1u l=12.225u

* Arm capacitors
XCsp0 sp0 vss cap_cmim w=10u l=10u
XCsn0 sn0 vss cap_cmim w=10u l=10u
XCsp1 sp1 vss cap_cmim w=10u l=10u
XCsn1 sn1 vss cap_cmim w=10u l=10u
XCsp2 sp2 vss cap_cmim w=10u l=10u
XCsn2 sn2 vss cap_cmim w=10u l=10u
XCsp3 sp3 vss cap_cmim w=10u l=10u
XCsn3 sn3 vss cap_cmim w=10u l=10u
XCsp4 sp4 vss cap_cmim w=10u l=10u
XCsn4 sn4 vss cap_cmim w=10u l=10u
XCsp5 sp5 vss cap_cmim w=10u l=10u
XCsn5 sn5 vss cap_cmim w=10u l=10u
XCsp6 sp6 vss cap_cmim w=10u l=10u
XCsn6 sn6 vss cap_cmim w=10u l=10u
XCsp7 sp7 vss cap_cmim w=10u l=10u
XCsn7 sn7 vss cap_cmim w=10u l=10u

.ends ladder
