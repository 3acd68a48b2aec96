* StrongARM comparator

.subckt strongarm clk inp inn outp outn vin vss

* Tail switch
* A 4 um tail in two fingers gives a 0.36 ns decision at typical.
XM1 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Input pair
* 3.6 um2 a device keeps the pair's own share of the offset near 2 mV sigma. Two fingers put
* the drain in the middle, which halves its junction capacitance on the integrating node.
XM2 dn inp tail vss sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM3 dp inn tail vss sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* Kickback dummies
* Each input also drives a copy of its input device with source and drain on clk. The copy
* holds a channel while clk is low and loses it as clk rises, when the input device forms
* its own, so the tap gives up almost no charge at either edge. Without them the residue on
* the taps compressed the thresholds by about a third at 100 MHz. 7 um copies expanded them
* by up to 3 mV at typical.
XM20 clk inp clk vss sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM21 clk inn clk vss sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* Cross-coupled latch
* The NMOS pair refers its threshold mismatch to the input almost one to one, so it gets
* 1.6 um2 a device. Two fingers keep the regenerating node on the shared drain.
XM4 xn xp dn vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5 xp xn dp vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6 xn xp vin vin sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 xp xn vin vin sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Precharge
* The inner nodes are precharged too, so no charge from the last decision is left to skew
* the next one. The x devices are square 0.4 um, which fight the tail only weakly while clk
* rises (wider ones turned their mismatch into offset at a third of the input pair's
* weight). The d devices must stay stronger than the x devices. If xp rises first, the
* large latch NMOS shares xn with a still low dn, and the dip set the SR latch falsely in
* the 25 MHz runs.
XM8 xn clk vin vin sg13_lv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM9 xp clk vin vin sg13_lv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM10 dn clk vin vin sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 dp clk vin vin sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output buffers
* The regenerating nodes drive only these equal inverters. A latch input loads its node by
* a different amount in each latch state, which showed as about 14 mV of offset.
XM12 bn xn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 bn xn vin vin sg13_lv_pmos w=0.75u l=0.26u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
XM14 outn bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM15 outn bn vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
XM16 bp xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 bp xp vin vin sg13_lv_pmos w=0.75u l=0.26u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
XM18 outp bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 outp bp vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u

.ends strongarm
