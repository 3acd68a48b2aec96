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

* starve stages 1 and 2 for clk_cmp
* The switches stay at 0.3u so each node carries only a few fF and a few uA set the delay.
* clk_cmp follows the comparators, whose outputs settle late on the drawn bank, so it keeps the
* resistor's flat spread over process rather than the logic's.
XMSP1 p1 pbias vin vin sg13_lv_pmos w=2.4u l=1u ng=6 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMP1 d1 clk p1 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 d1 clk n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN1 n1 nbias vss vss sg13_lv_nmos w=1.02u l=1u ng=3 as=0.3468p ad=0.3468p ps=2.72u pd=2.72u

XMSP2 p2 pbias vin vin sg13_lv_pmos w=2u l=1u ng=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 d2 d1 p2 vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 d2 d1 n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN2 n2 nbias vss vss sg13_lv_nmos w=1.02u l=1u ng=3 as=0.3468p ad=0.3468p ps=2.72u pd=2.72u

* drive clk_cmp (85 fF)
* The first two inverters take the slow ramp of stage 2 and are 0.3 um long. They slow down less
* at -40 C than the starved stages, which keeps clk_cmp and clk_upd within 0.2 ns of their 125 C
* values at ss and 1.08 V, and their weak drive keeps the crowbar current of that ramp low.
XMPC1 cmp_1 d2 vin vin sg13_lv_pmos w=0.45u l=0.3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNC1 cmp_1 d2 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC2 cmp_2 cmp_1 vin vin sg13_lv_pmos w=0.45u l=0.3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNC2 cmp_2 cmp_1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC3 cmp_3 cmp_2 vin vin sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNC3 cmp_3 cmp_2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC4 clk_cmp cmp_3 vin vin sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMNC4 clk_cmp cmp_3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* solve window from cmp_2 to clk_upd, eleven minimum-length inverters
* The window sets the time the solver's logic gets, so it is made of the logic's own devices and
* no resistor. Each inverter is minimum width and drives two inv_1 gate loads, which gives about
* 0.18 ns a stage at slow for 0.8 uA at typical. Over the corners and crossings the window's
* ratio to the routed solve path stays within 6 %.
XMWP1 w1 cmp_2 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN1 w1 cmp_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP1 vin w1 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN1 vss w1 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP2 w2 w1 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN2 w2 w1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP2 vin w2 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN2 vss w2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP3 w3 w2 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN3 w3 w2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP3 vin w3 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN3 vss w3 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP4 w4 w3 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN4 w4 w3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP4 vin w4 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN4 vss w4 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP5 w5 w4 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN5 w5 w4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP5 vin w5 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN5 vss w5 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP6 w6 w5 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN6 w6 w5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP6 vin w6 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN6 vss w6 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP7 w7 w6 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN7 w7 w6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP7 vin w7 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN7 vss w7 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP8 w8 w7 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN8 w8 w7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP8 vin w8 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN8 vss w8 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP9 w9 w8 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN9 w9 w8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP9 vin w9 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN9 vss w9 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP10 w10 w9 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN10 w10 w9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP10 vin w10 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN10 vss w10 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

XMWP11 w11 w10 vin vin sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XMWN11 w11 w10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWLP11 vin w11 vin vin sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u
XMWLN11 vss w11 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u

* drive clk_upd (64 fF)
XMPU1 upd_1 w11 vin vin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMNU1 upd_1 w11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPU2 upd_2 upd_1 vin vin sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNU2 upd_2 upd_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPU3 clk_upd upd_2 vin vin sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMNU3 clk_upd upd_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends delay_line
