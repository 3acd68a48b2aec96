* Fast-mode regulator under a load present from the start

.param fast_mode = 1
.param ld_level = 1
.include $ROOT/benches/regulator.inc

* mode pin and clock at 100 MHz
Vmode fast 0 {vdd * fast_mode}
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
Rclock clk_source clk 50

* load from time zero
Bload domain 0 i = v(load) * 1m
Vload load 0 {load_ma}

* Start above vref by what the load takes from the decap before the first sample after reset
* (10 ns), and 8 mV more, so that this sample still sees the dead zone or above and the soft
* start hands over at once. The loop then meets the whole load as a step from k = 0.
.param start_v = {vref_v + 0.008 + 0.010 * load_ma}
.ic v(vout)={start_v} v(domain)={start_v}
.save v(vout) v(vref) v(load)
