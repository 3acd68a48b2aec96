* StrongARM comparator

.subckt strongarm clk inp inn outp outn vin vss

* Tail switch
* The tail is weak on purpose. A long integration lets the input pair build most of the
* decision before the latch NMOS conducts, which cuts the latch's share of the offset by
* about 40 % against a 4 um tail. It is 2 um rather than 1 um because the drawn bank's
* wiring on dn, dp, xn and xp put the extracted outputs after clk_cmp at the slow corner.
XM1 tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input pair
* 3.6 um2 a device. Behind the weak tail this meets the offset limit with 4.3 mV sigma on
* the extracted bank, and every square micron more adds gate and dummy capacitance to the taps,
* which delays what the comparators see of vout (6.4 um2 devices put the c tap's time
* constant at 8.7 ns and made the loop ring). Four fingers put both drains on inner strips
* and give the interdigitated layout its eight fingers.
XM2 dn inp tail vss sg13_lv_nmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=19.6u pd=13.14u
XM3 dp inn tail vss sg13_lv_nmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=19.6u pd=13.14u

* Kickback dummies
* Each input also drives a copy of its input device with source and drain on clk. The copy
* holds a channel while clk is low and loses it as clk rises, when the input device forms
* its own, so the tap gives up almost no charge at either edge. Without them the residue on
* the taps compressed the thresholds by about a third at 100 MHz. The copies are exact,
* because 7 um copies of a 6 um input device expanded them by up to 3 mV at typical.
XM20 clk inp clk vss sg13_lv_nmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=19.6u pd=13.14u
XM21 clk inn clk vss sg13_lv_nmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=19.6u pd=13.14u

* Cross-coupled latch
* Behind the weak tail a threshold step on one latch NMOS moved the trip by 0.56 of the
* step (measured with 6.4 um2 input devices), so 1.6 um2 a device is enough. Larger ones cost switched current and deepen the
* precharge dip below. Two fingers keep the regenerating node on the shared drain. The
* PMOS pair moves the trip by under 0.05 of its step.
XM4 xn xp dn vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5 xp xn dp vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6 xn xp vin vin sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 xp xn vin vin sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Precharge
* The inner nodes are precharged too, so no charge from the last decision is left to skew
* the next one. The x devices are 1 um by 0.4 um. With 0.4 um square ones every extracted
* threshold sat about 23 mV high at 100 MHz at the slow corner, as if the regenerating
* nodes and their wiring were not back at vin within the 5 ns of precharge. Wider ones
* fight the tail while clk rises (1 um by 0.13 um devices with the first 4 um tail turned
* their mismatch into offset at a third of the input pair's weight). The d devices must
* stay stronger than the x devices. If xp rises first, the latch NMOS shares xn with a
* still low dn, and the dip can set the SR latch falsely at 25 MHz. It did so with 8 um by
* 0.5 um latch devices.
XM8 xn clk vin vin sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 xp clk vin vin sg13_lv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 dn clk vin vin sg13_lv_pmos w=2u l=0.52u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 dp clk vin vin sg13_lv_pmos w=2u l=0.52u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output buffers
* The regenerating nodes drive only these equal inverters. A latch input loads its node by
* a different amount in each latch state, which showed as about 14 mV of offset.
* Only the falling edge of a regenerating node is timed: its PMOS pulls b up and the second
* NMOS pulls out down. Those two are sized for the extracted wiring (about 14 fF on b and
* 10 fF on out), which with the first sizes put the extracted outputs 0.3 ns behind clk_cmp.
XM12 bn xn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 bn xn vin vin sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM14 outn bn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.38u
XM15 outn bn vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
XM16 bp xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 bp xp vin vin sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM18 outp bp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.38u
XM19 outp bp vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u

.ends strongarm
