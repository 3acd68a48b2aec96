Solver co-simulation bit order and output delay

.param gs_fast_word = 667
.param gs_eco_word = 167
.include $ROOT/benches/solver_cosim.inc

* Supply and straps
vvin vin 0 {vdd}
vfast fast 0 {vdd}
vld ld_en 0 {vdd}

* Clocks and reset through 50 ohm with 50 ps edges
vcmp cmp_src 0 pulse(0 {vdd} 1.2n 50p 50p 4.95n 10n)
rcmp cmp_src clk_cmp 50
vupd upd_src 0 pulse(0 {vdd} 3.2n 50p 50p 4.95n 10n)
rupd upd_src clk_upd 50
vrst rst_src 0 pwl(0 0 6n 0 6.05n {vdd})
rrst rst_src rst_n 50

* Comparators 0 and 1 above threshold, so q = 2 every cycle
vhigh high 0 {vdd}
r0 high comp0 50
r1 high comp1 50
r2 0 comp2 50
r3 0 comp3 50
r4 0 comp4 50
r5 0 comp5 50
r6 0 comp6 50
r7 0 comp7 50

* Bridge input loads
ccmp clk_cmp 0 5f
cupd clk_upd 0 5f

xsolver clk_cmp clk_upd rst_n fast ld_en comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ vin 0 solver_cosim

* Header driver loads on three outputs
cen0 en0 0 5f
cen22 en22 0 5f
cen23 en23 0 5f
cen63 en63 0 5f

vprobe probe 0 {vdd}

.control
save clk_upd en0 en22 en23 en63 probe
tran 5p 30n
let half = v(probe)[0] / 2
meas tran t_upd when v(clk_upd) = half rise = 3
meas tran t_en when v(en0) = half rise = 1
let en_delay_ns = (t_en - t_upd) * 1e9
meas tran v22 find v(en22) at = 28n
meas tran v23 find v(en23) at = 28n
meas tran v63 find v(en63) at = 28n

echo "en_delay_ns = $&en_delay_ns"
echo "en22_v = $&v22"
echo "en23_v = $&v23"
echo "en63_v = $&v63"
.endc
.end
