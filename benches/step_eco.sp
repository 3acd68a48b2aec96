Economy-mode load step
.include $ROOT/ip/comparator_bank.spice
.include $ROOT/ip/header_array.spice
.include $ROOT/ip/ldo_analog.spice
.include $ROOT/benches/solver_cosim.inc

.param vref_v = 0.9
.param fast_mode = 0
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

* clock at 25 MHz
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 19.92n 40n)
Rclock clk_source clk 50

* load steps 0.1 to 1 mA, 0.3, 13.5 and 26.8 ns after a sampling edge
* The load falls back over six cycles, so that the loop follows it without an overshoot that
* only the 0.1 mA load could bleed away, and vout is settled again before the next step.
Vstep load 0 pwl(0 0.1 240.34n 0.1 241.34n 1 640.34n 1 880.34n 0.1
+ 1133.54n 0.1 1134.54n 1 1533.54n 1 1773.54n 0.1
+ 2026.84n 0.1 2027.84n 1)

.ic v(vout)=0.9 v(domain)=0.9
.save v(vout) v(vref) v(clk) v(load)
.tran 50p 2427n 0 200p

.control
run
write step.raw
.endc
.end
