* StrongARM comparator

.subckt strongarm clk inp inn outp outn vin vss

* Tail switch
XM1 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Input pair
* 3.6 um2 a device keeps the pair's share of the offset near 2 mV sigma. Two fingers put the
* drain in the middle, which halves its junction capacitance on the regenerating node.
XM2 dn inp tail vss sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM3 dp inn tail vss sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* Cross-coupled latch
XM4 xn xp dn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 xp xn dp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 xn xp vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 xp xn vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Precharge
* The inner nodes are precharged too, so no charge from the last decision is left to
* skew the next one.
XM8 xn clk vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 xp clk vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 dn clk vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 dp clk vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output buffers
* The regenerating nodes drive only these equal inverters. A latch input loads its node by
* a different amount in each latch state, which showed as about 14 mV of offset.
XM12 bn xn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 bn xn vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
XM14 outn bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 outn bn vin vin sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM16 bp xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 bp xp vin vin sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
XM18 outp bp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 outp bp vin vin sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends strongarm
