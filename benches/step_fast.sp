Fast-mode load step

.param vref_v = 0.9
.param fast_mode = 1
.param ld_level = 1
.include $ROOT/benches/regulator.inc

* mode pin and clock at 100 MHz
Vmode fast 0 {vdd * fast_mode}
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
Rclock clk_source clk 50

* load steps 0.5 to 4.5 mA, 0.3, 3.5 and 6.8 ns after a sampling edge, each held 20 cycles
* Each release ramps over eight cycles and then rests 12 cycles at 0.5 mA. The headers cannot
* pull vout down, so the overshoot of a release bleeds at only 0.5 mV/ns, and every step must
* start from a settled output.
Bload domain 0 i = v(load) * 1m
Vstep load 0 pwl(0 0.5 40.34n 0.5 41.34n 4.5 240.34n 4.5 320.34n 0.5
+ 443.54n 0.5 444.54n 4.5 643.54n 4.5 723.54n 0.5
+ 846.84n 0.5 847.84n 4.5)

* Start 8 mV above vref, so that the first sample after reset, one cycle later, still sees the
* dead zone or above, and the soft start hands over at once
.ic v(vout)={vref_v + 0.008} v(domain)={vref_v + 0.008}
.save v(vout) v(vref) v(clk) v(load)
.save v(xdut.xheaders.xunit0.gate) v(xdut.xheaders.xunit1.gate) v(xdut.xheaders.xunit2.gate) v(xdut.xheaders.xunit3.gate) v(xdut.xheaders.xunit4.gate) v(xdut.xheaders.xunit5.gate) v(xdut.xheaders.xunit6.gate) v(xdut.xheaders.xunit7.gate)
.save v(xdut.xheaders.xunit8.gate) v(xdut.xheaders.xunit9.gate) v(xdut.xheaders.xunit10.gate) v(xdut.xheaders.xunit11.gate) v(xdut.xheaders.xunit12.gate) v(xdut.xheaders.xunit13.gate) v(xdut.xheaders.xunit14.gate) v(xdut.xheaders.xunit15.gate)
.save v(xdut.xheaders.xunit16.gate) v(xdut.xheaders.xunit17.gate) v(xdut.xheaders.xunit18.gate) v(xdut.xheaders.xunit19.gate) v(xdut.xheaders.xunit20.gate) v(xdut.xheaders.xunit21.gate) v(xdut.xheaders.xunit22.gate) v(xdut.xheaders.xunit23.gate)
.save v(xdut.xheaders.xunit24.gate) v(xdut.xheaders.xunit25.gate) v(xdut.xheaders.xunit26.gate) v(xdut.xheaders.xunit27.gate) v(xdut.xheaders.xunit28.gate) v(xdut.xheaders.xunit29.gate) v(xdut.xheaders.xunit30.gate) v(xdut.xheaders.xunit31.gate)
.save v(xdut.xheaders.xunit32.gate) v(xdut.xheaders.xunit33.gate) v(xdut.xheaders.xunit34.gate) v(xdut.xheaders.xunit35.gate) v(xdut.xheaders.xunit36.gate) v(xdut.xheaders.xunit37.gate) v(xdut.xheaders.xunit38.gate) v(xdut.xheaders.xunit39.gate)
.save v(xdut.xheaders.xunit40.gate) v(xdut.xheaders.xunit41.gate) v(xdut.xheaders.xunit42.gate) v(xdut.xheaders.xunit43.gate) v(xdut.xheaders.xunit44.gate) v(xdut.xheaders.xunit45.gate) v(xdut.xheaders.xunit46.gate) v(xdut.xheaders.xunit47.gate)
.save v(xdut.xheaders.xunit48.gate) v(xdut.xheaders.xunit49.gate) v(xdut.xheaders.xunit50.gate) v(xdut.xheaders.xunit51.gate) v(xdut.xheaders.xunit52.gate) v(xdut.xheaders.xunit53.gate) v(xdut.xheaders.xunit54.gate) v(xdut.xheaders.xunit55.gate)
.save v(xdut.xheaders.xunit56.gate) v(xdut.xheaders.xunit57.gate) v(xdut.xheaders.xunit58.gate) v(xdut.xheaders.xunit59.gate) v(xdut.xheaders.xunit60.gate) v(xdut.xheaders.xunit61.gate) v(xdut.xheaders.xunit62.gate) v(xdut.xheaders.xunit63.gate)
* clk_upd and the enables split the update, and the STA delay is printed beside them
.save v(clk_upd)
.save v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14) v(en15)
.save v(en16) v(en17) v(en18) v(en19) v(en20) v(en21) v(en22) v(en23) v(en24) v(en25) v(en26) v(en27) v(en28) v(en29) v(en30) v(en31)
.save v(en32) v(en33) v(en34) v(en35) v(en36) v(en37) v(en38) v(en39) v(en40) v(en41) v(en42) v(en43) v(en44) v(en45) v(en46) v(en47)
.save v(en48) v(en49) v(en50) v(en51) v(en52) v(en53) v(en54) v(en55) v(en56) v(en57) v(en58) v(en59) v(en60) v(en61) v(en62) v(en63)
.meas tran sta_en_ns param='en_delay*1e9'
.tran 20p 1047n 0 100p

.control
run
write step.raw
.endc
.end
