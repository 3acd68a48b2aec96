Start-up from reset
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
* A 450 ohm load draws 2 mA at 0.9 V and nothing at 0 V, as a logic domain does
Rload domain 0 450
Vload_probe load 0 2

* clock at 100 MHz
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
Rclock clk_source clk 50

.ic v(vout)=0 v(domain)=0
.save v(vout) v(vref) v(load)
.tran 50p 600n 0 100p

.control
run
write startup.raw
.endc
.end
