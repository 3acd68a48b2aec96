* Regulator with its bench supply, reference and load domain

.include $ROOT/ip/comparator_bank.spice
.include $ROOT/ip/header_array.spice
.include $ROOT/ip/ldo_analog.spice
.include $ROOT/benches/solver_cosim.inc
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

* reset and loop-delay pins
Vreset rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
Vloop_delay ld_en 0 {vdd * ld_level}

* load domain
Rgrid vout domain 0.5
Cdecap domain 0 1n

* simulator options
* Trapezoidal integration on KLU with reltol 2e-3 runs a loop bench in about half the time of
* gear, with droop and update time within 0.3 mV and 0.01 ns of it at typical. Keep .noise runs
* out of this include, because KLU breaks .noise.
.options method=trap klu reltol=2e-3
