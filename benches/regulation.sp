Regulation over reference and load

.param vref_position = {vref_pos}
.param vref_v = {0.8 + vref_position * (vref_top - 0.8)}
.param load_ma = {iload_ma}
.include $ROOT/benches/steady_load.inc

* The last 80 ns are measured, from 210 ns, 20 cycles after the first sample at 10 ns
.tran 50p 290n 0 100p

.control
run
write regulation.raw
.endc
.end
