* Regulator analog top
.subckt ldo_analog vin vss vout vref clk comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 clk_cmp clk_upd
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63

* clock buffer
* An inv_16 into two more in parallel drives the clock pins of the eight comparators (about
* 0.9 pF) and the delay line in 0.22 ns at slow. A buf_2 into a buf_16 took 0.52 ns there,
* which the update carried.
Xclock0 clk_mid clk vin vss sg13g2_inv_16
Xclock1 clk_buf clk_mid vin vss sg13g2_inv_16
Xclock2 clk_buf clk_mid vin vss sg13g2_inv_16

* comparator core
Xbank vout vref clk_buf vin vss outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 comparator_bank

* decision latches
Xlatch0 outn0 outp0 comp0 compb0 vin vss sr_latch
Xlatch1 outn1 outp1 comp1 compb1 vin vss sr_latch
Xlatch2 outn2 outp2 comp2 compb2 vin vss sr_latch
Xlatch3 outn3 outp3 comp3 compb3 vin vss sr_latch
Xlatch4 outn4 outp4 comp4 compb4 vin vss sr_latch
Xlatch5 outn5 outp5 comp5 compb5 vin vss sr_latch
Xlatch6 outn6 outp6 comp6 compb6 vin vss sr_latch
Xlatch7 outn7 outp7 comp7 compb7 vin vss sr_latch

* timing
Xdelay clk_buf clk_cmp clk_upd vin vss delay_line

* headers
Xheaders en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ vin vout vss header_array

* estimated wire loads
* The clock spine along the bank is part of the drawn bank, so this is only the route from
* the clock buffer to the bank's clock pin and to the delay line
Cwire_clk clk_buf vss 10f
Cwire_comp0 comp0 vss 8f
Cwire_comp1 comp1 vss 8f
Cwire_comp2 comp2 vss 8f
Cwire_comp3 comp3 vss 8f
Cwire_comp4 comp4 vss 8f
Cwire_comp5 comp5 vss 8f
Cwire_comp6 comp6 vss 8f
Cwire_comp7 comp7 vss 8f
Cwire_cmp clk_cmp vss 20f
Cwire_upd clk_upd vss 30f
* Solver clock inputs, the net on each clock pin of the routed solver (SPEF of make flow): the
* comparator registers themselves on clk_cmp, and the tree root on clk_upd
Csolver_cmp clk_cmp vss 65f
Csolver_upd clk_upd vss 34f
* Control routes from the solver run along the array, about 150 um each
Cwire_en0 en0 vss 15f
Cwire_en1 en1 vss 15f
Cwire_en2 en2 vss 15f
Cwire_en3 en3 vss 15f
Cwire_en4 en4 vss 15f
Cwire_en5 en5 vss 15f
Cwire_en6 en6 vss 15f
Cwire_en7 en7 vss 15f
Cwire_en8 en8 vss 15f
Cwire_en9 en9 vss 15f
Cwire_en10 en10 vss 15f
Cwire_en11 en11 vss 15f
Cwire_en12 en12 vss 15f
Cwire_en13 en13 vss 15f
Cwire_en14 en14 vss 15f
Cwire_en15 en15 vss 15f
Cwire_en16 en16 vss 15f
Cwire_en17 en17 vss 15f
Cwire_en18 en18 vss 15f
Cwire_en19 en19 vss 15f
Cwire_en20 en20 vss 15f
Cwire_en21 en21 vss 15f
Cwire_en22 en22 vss 15f
Cwire_en23 en23 vss 15f
Cwire_en24 en24 vss 15f
Cwire_en25 en25 vss 15f
Cwire_en26 en26 vss 15f
Cwire_en27 en27 vss 15f
Cwire_en28 en28 vss 15f
Cwire_en29 en29 vss 15f
Cwire_en30 en30 vss 15f
Cwire_en31 en31 vss 15f
Cwire_en32 en32 vss 15f
Cwire_en33 en33 vss 15f
Cwire_en34 en34 vss 15f
Cwire_en35 en35 vss 15f
Cwire_en36 en36 vss 15f
Cwire_en37 en37 vss 15f
Cwire_en38 en38 vss 15f
Cwire_en39 en39 vss 15f
Cwire_en40 en40 vss 15f
Cwire_en41 en41 vss 15f
Cwire_en42 en42 vss 15f
Cwire_en43 en43 vss 15f
Cwire_en44 en44 vss 15f
Cwire_en45 en45 vss 15f
Cwire_en46 en46 vss 15f
Cwire_en47 en47 vss 15f
Cwire_en48 en48 vss 15f
Cwire_en49 en49 vss 15f
Cwire_en50 en50 vss 15f
Cwire_en51 en51 vss 15f
Cwire_en52 en52 vss 15f
Cwire_en53 en53 vss 15f
Cwire_en54 en54 vss 15f
Cwire_en55 en55 vss 15f
Cwire_en56 en56 vss 15f
Cwire_en57 en57 vss 15f
Cwire_en58 en58 vss 15f
Cwire_en59 en59 vss 15f
Cwire_en60 en60 vss 15f
Cwire_en61 en61 vss 15f
Cwire_en62 en62 vss 15f
Cwire_en63 en63 vss 15f
* Sense and reference routes to the ladder
Cwire_vout vout vss 20f
Cwire_vref vref vss 20f
.ends ldo_analog
