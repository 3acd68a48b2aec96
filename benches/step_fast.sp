Fast-mode load step
.include $ROOT/ip/comparator_bank.spice
.include $ROOT/ip/header_array.spice
.include $ROOT/ip/ldo_analog.spice
.include $ROOT/benches/solver_cosim.inc

.param vref_v = 0.9
.param fast_mode = 1
.param ld_level = 1
.include $ROOT/benches/gs_words.inc

* regulator
Xdut vin 0 vout vref clk comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 clk_cmp clk_upd
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 ldo_analog
Xsolver clk_cmp clk_upd rst_n fast ld_en comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 vin 0 solver_cosim

* input rail and reference
Vsupply vin_source 0 {vdd}
Rsupply vin_source vin 0.1
Vreference vref_source 0 {vref_v}
Rreference vref_source vref 50

* control pins
Vreset rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
Vmode fast 0 {vdd * fast_mode}
Vloop_delay ld_en 0 {vdd * ld_level}

* load domain
Rgrid vout domain 0.5
Cdecap domain 0 1n
Bload domain 0 i = v(load) * 1m

* clock at 100 MHz
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
Rclock clk_source clk 50

* load steps 0.5 to 4.5 mA, 0.3, 3.5 and 6.8 ns after a sampling edge
* The load falls back over 100 ns, and vout is given 160 ns to bleed its overshoot at 0.5 mA
* (a header array cannot pull vout down), so that every step starts from a settled output.
Vstep load 0 pwl(0 0.5 60.34n 0.5 61.34n 4.5 160.34n 4.5 260.34n 0.5
+ 423.54n 0.5 424.54n 4.5 523.54n 4.5 623.54n 0.5
+ 786.84n 0.5 787.84n 4.5)

.ic v(vout)=0.9 v(domain)=0.9
.save v(vout) v(vref) v(clk) v(load)
.save v(xdut.xheaders.xunit0.gate) v(xdut.xheaders.xunit1.gate) v(xdut.xheaders.xunit2.gate) v(xdut.xheaders.xunit3.gate) v(xdut.xheaders.xunit4.gate) v(xdut.xheaders.xunit5.gate) v(xdut.xheaders.xunit6.gate) v(xdut.xheaders.xunit7.gate)
.save v(xdut.xheaders.xunit8.gate) v(xdut.xheaders.xunit9.gate) v(xdut.xheaders.xunit10.gate) v(xdut.xheaders.xunit11.gate) v(xdut.xheaders.xunit12.gate) v(xdut.xheaders.xunit13.gate) v(xdut.xheaders.xunit14.gate) v(xdut.xheaders.xunit15.gate)
.save v(xdut.xheaders.xunit16.gate) v(xdut.xheaders.xunit17.gate) v(xdut.xheaders.xunit18.gate) v(xdut.xheaders.xunit19.gate) v(xdut.xheaders.xunit20.gate) v(xdut.xheaders.xunit21.gate) v(xdut.xheaders.xunit22.gate) v(xdut.xheaders.xunit23.gate)
.save v(xdut.xheaders.xunit24.gate) v(xdut.xheaders.xunit25.gate) v(xdut.xheaders.xunit26.gate) v(xdut.xheaders.xunit27.gate) v(xdut.xheaders.xunit28.gate) v(xdut.xheaders.xunit29.gate) v(xdut.xheaders.xunit30.gate) v(xdut.xheaders.xunit31.gate)
.save v(xdut.xheaders.xunit32.gate) v(xdut.xheaders.xunit33.gate) v(xdut.xheaders.xunit34.gate) v(xdut.xheaders.xunit35.gate) v(xdut.xheaders.xunit36.gate) v(xdut.xheaders.xunit37.gate) v(xdut.xheaders.xunit38.gate) v(xdut.xheaders.xunit39.gate)
.save v(xdut.xheaders.xunit40.gate) v(xdut.xheaders.xunit41.gate) v(xdut.xheaders.xunit42.gate) v(xdut.xheaders.xunit43.gate) v(xdut.xheaders.xunit44.gate) v(xdut.xheaders.xunit45.gate) v(xdut.xheaders.xunit46.gate) v(xdut.xheaders.xunit47.gate)
.save v(xdut.xheaders.xunit48.gate) v(xdut.xheaders.xunit49.gate) v(xdut.xheaders.xunit50.gate) v(xdut.xheaders.xunit51.gate) v(xdut.xheaders.xunit52.gate) v(xdut.xheaders.xunit53.gate) v(xdut.xheaders.xunit54.gate) v(xdut.xheaders.xunit55.gate)
.save v(xdut.xheaders.xunit56.gate) v(xdut.xheaders.xunit57.gate) v(xdut.xheaders.xunit58.gate) v(xdut.xheaders.xunit59.gate) v(xdut.xheaders.xunit60.gate) v(xdut.xheaders.xunit61.gate) v(xdut.xheaders.xunit62.gate) v(xdut.xheaders.xunit63.gate)
.tran 20p 887n 0 100p

.control
run
write step.raw
.endc
.end
