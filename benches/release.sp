Regulation at light load after a release

.param vref_v = {vref_top}
.param fast_mode = 1
.param ld_level = 1
.include $ROOT/benches/regulator.inc

* mode pin and clock at 100 MHz
Vmode fast 0 {vdd * fast_mode}
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
Rclock clk_source clk 50

* load ramped in to 4.5 mA, then released to 0.1 mA in 1 ns
* The headers cannot pull vout down, so the overshoot of the release bleeds through the load
* and the ladder alone, at about 0.15 mV/ns, and the run lasts long enough for vout to come
* back into the dead zone before the last 80 ns are measured.
Bload domain 0 i = v(load) * 1m
Vstep load 0 pwl(0 0 10n 0 40n 4.5 200.34n 4.5 201.34n 0.1)

* Start 8 mV above vref, so that the first sample after reset, one cycle later, still sees the
* dead zone or above, and the soft start hands over at once
.ic v(vout)={vref_v + 0.008} v(domain)={vref_v + 0.008}
.save v(vout) v(vref) v(load)
.tran 50p 1100n 0 100p

.control
run
write regulation.raw
.endc
.end
