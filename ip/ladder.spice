* Threshold ladder

.subckt ladder vout vref vss sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7

* Two 40.2 kOhm strings of 2 um rppd, one from vout and one from vref. Comparator i compares
* sp_i with sn_i. The negative thresholds are taps of the vref string at h = 1 + th / vref
* against vout, and the positive ones taps of the vout string at h = vref / (vref + th)
* against vref, so every threshold is a ratio within one string. The lengths are on the
* 5 nm grid and include the 35 ohm contact heads of each segment at typical.

* Each string has a twin with both ends on the other pin. A twin carries no current and holds
* every tap at its pin's voltage, so vout reaches comparators 0 to 3, and vref comparators 4 to
* 7, through the same network as the other input, and the kickback stays common mode. With
* vout straight on the gates against a vref tap with 150 fF, that tap jumped about 0.1 V at
* every rising clock edge and the thresholds moved by tens of millivolts.

* Vout string
XRo1 o64 vss vss rppd w=2u l=290.160u
XRo2 o32 o64 vss rppd w=2u l=9.700u
XRo3 o16 o32 vss rppd w=2u l=4.975u
XRo4 o6 o16 vss rppd w=2u l=3.105u
XRo5 vout o6 vss rppd w=2u l=1.790u

* Its twin on vref
XTo1 to64 vref vss rppd w=2u l=290.160u
XTo2 to32 to64 vss rppd w=2u l=9.700u
XTo3 to16 to32 vss rppd w=2u l=4.975u
XTo4 to6 to16 vss rppd w=2u l=3.105u
XTo5 vref to6 vss rppd w=2u l=1.790u

* Vref string
XRr1 r64 vss vss rppd w=2u l=288.695u
XRr2 r32 r64 vss rppd w=2u l=10.790u
XRr3 r16 r32 vss rppd w=2u l=5.260u
XRr4 r6 r16 vss rppd w=2u l=3.185u
XRr5 vref r6 vss rppd w=2u l=1.805u

* Its twin on vout
XTr1 tr64 vout vss rppd w=2u l=288.695u
XTr2 tr32 tr64 vss rppd w=2u l=10.790u
XTr3 tr16 tr32 vss rppd w=2u l=5.260u
XTr4 tr6 tr16 vss rppd w=2u l=3.185u
XTr5 vout tr6 vss rppd w=2u l=1.805u

* Tap arms
* Every input sees 2.9 kOhm at typical, the tap's own Thevenin resistance and its arm, so
* that a kick reaches the pin behind it as much on either side. Without arms the vref pin,
* 50 ohm in the testbenches against 1 nF on vout, moved the inner thresholds by up to 16 mV.
XAsp0 tr64 sp0 vss rppd w=1u l=0.680u
XAsn0 r64 sn0 vss rppd w=1u l=0.680u
XAsp1 tr32 sp1 vss rppd w=1u l=5.650u
XAsn1 r32 sn1 vss rppd w=1u l=5.650u
XAsp2 tr16 sp2 vss rppd w=1u l=8.285u
XAsn2 r16 sn2 vss rppd w=1u l=8.285u
XAsp3 tr6 sp3 vss rppd w=1u l=9.980u
XAsn3 r6 sn3 vss rppd w=1u l=9.980u
XAsp4 o6 sp4 vss rppd w=1u l=9.985u
XAsn4 to6 sn4 vss rppd w=1u l=9.985u
XAsp5 o16 sp5 vss rppd w=1u l=8.330u
XAsn5 to16 sn5 vss rppd w=1u l=8.330u
XAsp6 o32 sp6 vss rppd w=1u l=5.825u
XAsn6 to32 sn6 vss rppd w=1u l=5.825u
XAsp7 o64 sp7 vss rppd w=1u l=1.315u
XAsn7 to64 sn7 vss rppd w=1u l=1.315u

* Arm capacitors
* About 30 fF each takes the clock edge's kick off the gates. 54 fF put comparator 0's time
* constant at 0.83 ns at slow before extraction.
XCsp0 sp0 vss cap_cmim w=4.5u l=4.5u
XCsn0 sn0 vss cap_cmim w=4.5u l=4.5u
XCsp1 sp1 vss cap_cmim w=4.5u l=4.5u
XCsn1 sn1 vss cap_cmim w=4.5u l=4.5u
XCsp2 sp2 vss cap_cmim w=4.5u l=4.5u
XCsn2 sn2 vss cap_cmim w=4.5u l=4.5u
XCsp3 sp3 vss cap_cmim w=4.5u l=4.5u
XCsn3 sn3 vss cap_cmim w=4.5u l=4.5u
XCsp4 sp4 vss cap_cmim w=4.5u l=4.5u
XCsn4 sn4 vss cap_cmim w=4.5u l=4.5u
XCsp5 sp5 vss cap_cmim w=4.5u l=4.5u
XCsn5 sn5 vss cap_cmim w=4.5u l=4.5u
XCsp6 sp6 vss cap_cmim w=4.5u l=4.5u
XCsn6 sn6 vss cap_cmim w=4.5u l=4.5u
XCsp7 sp7 vss cap_cmim w=4.5u l=4.5u
XCsn7 sn7 vss cap_cmim w=4.5u l=4.5u

.ends ladder
