Economy-mode load step

.param vref_v = 0.9
.param fast_mode = 0
.param ld_level = 1
.include $ROOT/benches/regulator.inc

* mode pin and clock at 25 MHz
Vmode fast 0 {vdd * fast_mode}
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 19.92n 40n)
Rclock clk_source clk 50

* load steps 0.1 to 1 mA, 0.3, 13.5 and 26.8 ns after a sampling edge, each held 6 cycles
* Each release ramps over ten cycles and then rests six cycles at 0.1 mA. The headers cannot pull
* vout down, and at the fast corner one unit moves vout by about 21 mV a cycle, so the overshoot
* of a release bleeds at 0.15 mV/ns and every step must start from a settled output.
Bload domain 0 i = v(load) * 1m
Vstep load 0 pwl(0 0.1 160.34n 0.1 161.34n 1 400.34n 1 800.34n 0.1
+ 1053.54n 0.1 1054.54n 1 1293.54n 1 1693.54n 0.1
+ 1946.84n 0.1 1947.84n 1)

* Start 8 mV above vref, so that the first sample after reset, one cycle later, still sees the
* dead zone or above, and the soft start hands over at once
.ic v(vout)={vref_v + 0.008} v(domain)={vref_v + 0.008}
.save v(vout) v(vref) v(clk) v(load)
.tran 50p 2187n 0 200p

.control
run
write step.raw
.endc
.end
