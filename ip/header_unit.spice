* Header unit
.subckt header_unit en vin vout vss

* drive the header gate
* Keep the input near 2 fF for the flip-flop. The 0.42u NMOS still pulls the gate down in about 0.05 ns at slow.
XMN gate en vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
XMP gate en vin vin sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u

* switch vin to vout
* Use minimum length for on-current. The width gives 103 uA at the slow corner with 0.15 V across, above the 94 uA
* that 6.0 mA from 64 units needs.
XMH vout gate vin vin sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
.ends header_unit
