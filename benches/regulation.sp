Regulation over reference and load
.include $ROOT/ip/comparator_bank.spice
.include $ROOT/ip/header_array.spice
.include $ROOT/ip/ldo_analog.spice
.include $ROOT/benches/solver_cosim.inc

.param vref_position = {vref_pos}
.param vref_v = {0.8 + vref_position * (vref_top - 0.8)}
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

* load ramped in from no load, so the start from reset leaves no overshoot to bleed away
Vstep load 0 pwl(0 0 10n 0 50n {iload_ma})

.ic v(vout)={vref_v} v(domain)={vref_v}
.save v(vout) v(vref) v(load)
.tran 50p 200n 0 100p

.control
run
write regulation.raw
.endc
.end
