Ripple at 2 mA and vref 0.9 V

.param vref_v = 0.9
.param load_ma = 2
.include $ROOT/benches/steady_load.inc

* The last 20 cycles are measured, from 220 ns, 21 cycles after the first sample at 10 ns
.tran 50p 420n 0 100p

.control
run
write ripple.raw
.endc
.end
