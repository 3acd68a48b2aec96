* Clock delay line
.subckt delay_line clk clk_cmp clk_upd vin vss

* set the bias current
* The rppd takes vin less one Vgs and sets about 2.7 uA at typical. Stage current then follows vin much as the
* switching threshold does, which holds clk_upd within -16 % and +24 % of typical at the fast and slow corners.
XR1 vin nbias vss rppd w=0.5u l=600u
* use long channels so the mirrors keep their ratio
XMB1 nbias nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror to the PMOS side at 0.3 of the reference, to save current
XMB2 pbias nbias vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3 pbias pbias vin vin sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* starve stages 1 and 2 for clk_cmp at 1.2 ns
* The switches stay at 0.3u so each node carries only a few fF and a few uA set the delay.
XMSP1 p1 pbias vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 d1 clk p1 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 d1 clk n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN1 n1 nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMSP2 p2 pbias vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 d2 d1 p2 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 d2 d1 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN2 n2 nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* starve stages 3 to 6 for clk_upd at 3.2 ns, which leaves 1.8 ns after clk_cmp at the fast corner
XMSP3 p3 pbias vin vin sg13_lv_pmos w=1.36u l=1u ng=1 as=0.4624p ad=0.4624p ps=3.4u pd=3.4u
XMP3 d3 d2 p3 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 d3 d2 n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN3 n3 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

XMSP4 p4 pbias vin vin sg13_lv_pmos w=1.36u l=1u ng=1 as=0.4624p ad=0.4624p ps=3.4u pd=3.4u
XMP4 d4 d3 p4 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 d4 d3 n4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN4 n4 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

XMSP5 p5 pbias vin vin sg13_lv_pmos w=1.36u l=1u ng=1 as=0.4624p ad=0.4624p ps=3.4u pd=3.4u
XMP5 d5 d4 p5 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 d5 d4 n5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN5 n5 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

XMSP6 p6 pbias vin vin sg13_lv_pmos w=1.36u l=1u ng=1 as=0.4624p ad=0.4624p ps=3.4u pd=3.4u
XMP6 d6 d5 p6 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 d6 d5 n6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN6 n6 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

* drive clk_cmp (60 fF)
* Keep the first inverter small because its input ramps slowly and would draw crowbar current.
* Four inverters restore an edge near 0.2 ns.
XMPC1 cmp_1 d2 vin vin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNC1 cmp_1 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC2 cmp_2 cmp_1 vin vin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNC2 cmp_2 cmp_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC3 cmp_3 cmp_2 vin vin sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNC3 cmp_3 cmp_2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC4 clk_cmp cmp_3 vin vin sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMNC4 clk_cmp cmp_3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive clk_upd (150 fF)
XMPU1 upd_1 d6 vin vin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNU1 upd_1 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPU2 upd_2 upd_1 vin vin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNU2 upd_2 upd_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPU3 upd_3 upd_2 vin vin sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNU3 upd_3 upd_2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPU4 clk_upd upd_3 vin vin sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNU4 clk_upd upd_3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends delay_line
