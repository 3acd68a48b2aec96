Regulation over reference and load

.param vref_position = {vref_pos}
.param vref_v = {0.8 + vref_position * (vref_top - 0.8)}
.param fast_mode = 1
.param ld_level = 1
.include $ROOT/benches/regulator.inc

* mode pin and clock at 100 MHz
Vmode fast 0 {vdd * fast_mode}
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
Rclock clk_source clk 50

* load ramped in over three cycles from a settled output
Bload domain 0 i = v(load) * 1m
Vstep load 0 pwl(0 0 10n 0 40n {iload_ma})

* Start 8 mV above vref, so that the first sample after reset, one cycle later, still sees the
* dead zone or above, and the soft start hands over at once
.ic v(vout)={vref_v + 0.008} v(domain)={vref_v + 0.008}
.save v(vout) v(vref) v(load)
.tran 50p 170n 0 100p

.control
run
write regulation.raw
.endc
.end
