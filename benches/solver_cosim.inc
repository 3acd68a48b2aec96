* Solver co-simulation

* STA delay of clk_upd to en, chosen by the corner supply
.include $ROOT/build/solver/delays_typ.inc
.include $ROOT/build/solver/delays_slow.inc
.include $ROOT/build/solver/delays_fast.inc
.param en_delay = {vdd < 1.14 ? en_delay_slow : (vdd > 1.26 ? en_delay_fast : en_delay_typ)}

.subckt solver_cosim clk_cmp clk_upd rst_n fast ld_en comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 vin vss

* Strap the gain words from the bench parameters
vgsf0 gsf0 vss {vdd * (floor(gs_fast_word / 1) - 2 * floor(gs_fast_word / 2))}
vgsf1 gsf1 vss {vdd * (floor(gs_fast_word / 2) - 2 * floor(gs_fast_word / 4))}
vgsf2 gsf2 vss {vdd * (floor(gs_fast_word / 4) - 2 * floor(gs_fast_word / 8))}
vgsf3 gsf3 vss {vdd * (floor(gs_fast_word / 8) - 2 * floor(gs_fast_word / 16))}
vgsf4 gsf4 vss {vdd * (floor(gs_fast_word / 16) - 2 * floor(gs_fast_word / 32))}
vgsf5 gsf5 vss {vdd * (floor(gs_fast_word / 32) - 2 * floor(gs_fast_word / 64))}
vgsf6 gsf6 vss {vdd * (floor(gs_fast_word / 64) - 2 * floor(gs_fast_word / 128))}
vgsf7 gsf7 vss {vdd * (floor(gs_fast_word / 128) - 2 * floor(gs_fast_word / 256))}
vgsf8 gsf8 vss {vdd * (floor(gs_fast_word / 256) - 2 * floor(gs_fast_word / 512))}
vgsf9 gsf9 vss {vdd * (floor(gs_fast_word / 512) - 2 * floor(gs_fast_word / 1024))}
vgse0 gse0 vss {vdd * (floor(gs_eco_word / 1) - 2 * floor(gs_eco_word / 2))}
vgse1 gse1 vss {vdd * (floor(gs_eco_word / 2) - 2 * floor(gs_eco_word / 4))}
vgse2 gse2 vss {vdd * (floor(gs_eco_word / 4) - 2 * floor(gs_eco_word / 8))}
vgse3 gse3 vss {vdd * (floor(gs_eco_word / 8) - 2 * floor(gs_eco_word / 16))}
vgse4 gse4 vss {vdd * (floor(gs_eco_word / 16) - 2 * floor(gs_eco_word / 32))}
vgse5 gse5 vss {vdd * (floor(gs_eco_word / 32) - 2 * floor(gs_eco_word / 64))}
vgse6 gse6 vss {vdd * (floor(gs_eco_word / 64) - 2 * floor(gs_eco_word / 128))}
vgse7 gse7 vss {vdd * (floor(gs_eco_word / 128) - 2 * floor(gs_eco_word / 256))}
vgse8 gse8 vss {vdd * (floor(gs_eco_word / 256) - 2 * floor(gs_eco_word / 512))}
vgse9 gse9 vss {vdd * (floor(gs_eco_word / 512) - 2 * floor(gs_eco_word / 1024))}

* Input bridges at half the corner supply
.model solver_in adc_bridge (in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)
abridge_in [clk_cmp clk_upd rst_n fast ld_en comp7 comp6 comp5
+ comp4 comp3 comp2 comp1 comp0 gsf9 gsf8 gsf7
+ gsf6 gsf5 gsf4 gsf3 gsf2 gsf1 gsf0 gse9
+ gse8 gse7 gse6 gse5 gse4 gse3 gse2 gse1
+ gse0
+ ] [d_clk_cmp d_clk_upd d_rst_n d_fast d_ld_en d_comp7 d_comp6 d_comp5
+ d_comp4 d_comp3 d_comp2 d_comp1 d_comp0 d_gsf9 d_gsf8 d_gsf7
+ d_gsf6 d_gsf5 d_gsf4 d_gsf3 d_gsf2 d_gsf1 d_gsf0 d_gse9
+ d_gse8 d_gse7 d_gse6 d_gse5 d_gse4 d_gse3 d_gse2 d_gse1
+ d_gse0
+ ] solver_in

* Solver, vectors listed most significant bit first
.model solver_model d_cosim (simulation = "$ROOT/build/solver/solver_cosim.so" delay = {en_delay})
asolver [d_clk_cmp d_clk_upd d_rst_n d_fast d_ld_en d_comp7 d_comp6 d_comp5
+ d_comp4 d_comp3 d_comp2 d_comp1 d_comp0 d_gsf9 d_gsf8 d_gsf7
+ d_gsf6 d_gsf5 d_gsf4 d_gsf3 d_gsf2 d_gsf1 d_gsf0 d_gse9
+ d_gse8 d_gse7 d_gse6 d_gse5 d_gse4 d_gse3 d_gse2 d_gse1
+ d_gse0
+ ] [d_en63 d_en62 d_en61 d_en60 d_en59 d_en58 d_en57 d_en56
+ d_en55 d_en54 d_en53 d_en52 d_en51 d_en50 d_en49 d_en48
+ d_en47 d_en46 d_en45 d_en44 d_en43 d_en42 d_en41 d_en40
+ d_en39 d_en38 d_en37 d_en36 d_en35 d_en34 d_en33 d_en32
+ d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24
+ d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16
+ d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8
+ d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ ] solver_model

* Output bridges with 50 ps edges; their own delay is zero
.model solver_out dac_bridge (out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
abridge_out [d_en63 d_en62 d_en61 d_en60 d_en59 d_en58 d_en57 d_en56
+ d_en55 d_en54 d_en53 d_en52 d_en51 d_en50 d_en49 d_en48
+ d_en47 d_en46 d_en45 d_en44 d_en43 d_en42 d_en41 d_en40
+ d_en39 d_en38 d_en37 d_en36 d_en35 d_en34 d_en33 d_en32
+ d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24
+ d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16
+ d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8
+ d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ ] [en63 en62 en61 en60 en59 en58 en57 en56
+ en55 en54 en53 en52 en51 en50 en49 en48
+ en47 en46 en45 en44 en43 en42 en41 en40
+ en39 en38 en37 en36 en35 en34 en33 en32
+ en31 en30 en29 en28 en27 en26 en25 en24
+ en23 en22 en21 en20 en19 en18 en17 en16
+ en15 en14 en13 en12 en11 en10 en9 en8
+ en7 en6 en5 en4 en3 en2 en1 en0
+ ] solver_out

.ends solver_cosim
