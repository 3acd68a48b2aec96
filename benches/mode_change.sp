Mode change at 1 mA

.param vref_v = 0.9
.param fast_mode = 1
.param ld_level = 1
.param wrong_order = 0
.include $ROOT/benches/regulator.inc

* clock: 100 MHz, 25 MHz from 300 ns, 100 MHz again from 1140 ns
* Three pulse trains of a set count in series make one clock with 80 ps edges.
Vclock_fast clk_first 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n 30)
Vclock_eco clk_second clk_first pulse(0 {vdd} 300n 80p 80p 19.92n 40n 21)
Vclock_return clk_source clk_second pulse(0 {vdd} 1140n 80p 80p 4.92n 10n)
Rclock clk_source clk 50

* mode pin, in the specified order unless wrong_order is 1
* fast is cleared two cycles before the clock slows down and set two cycles after it speeds up.
* The wrong order clears it one economy cycle after the slowdown and sets it one before the speed-up.
.param fast_clear = {wrong_order > 0.5 ? 341n : 281n}
.param fast_set = {wrong_order > 0.5 ? 1101n : 1161n}
Vmode fast_source 0 pwl(0 {vdd} {fast_clear} {vdd} {fast_clear + 80p} 0 {fast_set} 0 {fast_set + 80p} {vdd})
Rmode fast_source fast 50

* load of 1 mA, ramped in from a settled output and steady for 25 cycles before the first change
Bload domain 0 i = v(load) * 1m
Vstep load 0 pwl(0 0 10n 0 30n 1)

.ic v(vout)=0.9 v(domain)=0.9
.save v(vout) v(vref) v(clk) v(fast) v(load)
.tran 20p 1351n 0 100p

.control
run
write mode_change.raw
.endc
.end
