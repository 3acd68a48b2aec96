* Clock delay line
.subckt delay_line clk clk_cmp clk_upd vin vss

* set the bias current
* The rppd feeds a long NMOS diode held near its zero-temperature-coefficient point, so the
* reference hardly moves from -40 C to 125 C at 1.08 V. A weak-inversion diode lost 10 % at cold.
XR1 vin nztc vss rppd w=0.5u l=1450u
XMZ1 nztc nztc vss vss sg13_lv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZ2 pbias nztc vss vss sg13_lv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* mirror to both rails
* Every mirror device is built of equal fingers (0.4 um PMOS, 0.34 um NMOS) and sets its ratio by
* the finger count. Ratios set by width drifted apart in weak inversion at cold.
XMB3 pbias pbias vin vin sg13_lv_pmos w=1.2u l=1u ng=3 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMB2 nbias pbias vin vin sg13_lv_pmos w=1.2u l=1u ng=3 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMB1 nbias nbias vss vss sg13_lv_nmos w=0.34u l=1u ng=1 as=0.1156p ad=0.1156p ps=1.36u pd=1.36u

* starve stages 1 and 2 for clk_cmp at 1.2 ns
* The switches stay at 0.3u so each node carries only a few fF and a few uA set the delay.
XMSP1 p1 pbias vin vin sg13_lv_pmos w=2.4u l=1u ng=6 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMP1 d1 clk p1 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 d1 clk n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN1 n1 nbias vss vss sg13_lv_nmos w=1.02u l=1u ng=3 as=0.3468p ad=0.3468p ps=2.72u pd=2.72u

XMSP2 p2 pbias vin vin sg13_lv_pmos w=2u l=1u ng=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 d2 d1 p2 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 d2 d1 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN2 n2 nbias vss vss sg13_lv_nmos w=1.02u l=1u ng=3 as=0.3468p ad=0.3468p ps=2.72u pd=2.72u

* starve stages 3 to 6 for clk_upd at 3.2 ns, which leaves 1.9 ns after clk_cmp at the fast corner
* The PMOS finger counts of stages 2, 4 and 6 (on the rising edges) trim clk_cmp and the window.
XMSP3 p3 pbias vin vin sg13_lv_pmos w=1.6u l=1u ng=4 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP3 d3 d2 p3 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 d3 d2 n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN3 n3 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=2 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

XMSP4 p4 pbias vin vin sg13_lv_pmos w=2u l=1u ng=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 d4 d3 p4 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 d4 d3 n4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN4 n4 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=2 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

XMSP5 p5 pbias vin vin sg13_lv_pmos w=1.6u l=1u ng=4 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP5 d5 d4 p5 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 d5 d4 n5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN5 n5 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=2 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

XMSP6 p6 pbias vin vin sg13_lv_pmos w=1.2u l=1u ng=3 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP6 d6 d5 p6 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 d6 d5 n6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN6 n6 nbias vss vss sg13_lv_nmos w=0.68u l=1u ng=2 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u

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
