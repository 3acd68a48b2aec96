Start-up from reset

.param vref_v = 0.9
.param fast_mode = 1
.param ld_level = 1
.param load_ohm = 450
.include $ROOT/benches/regulator.inc

* mode pin and clock at 100 MHz
Vmode fast 0 {vdd * fast_mode}
Vclock clk_source 0 pulse(0 {vdd} 0 80p 80p 4.92n 10n)
Rclock clk_source clk 50

* A resistive load draws 2 mA at 0.9 V and nothing at 0 V, as a logic domain does
Rload domain 0 {load_ohm}
Vload_probe load 0 {0.9 / load_ohm * 1000}

* The slow corner arrives near cycle 64 and settles by cycle 80, then 10 cycles are measured.
.ic v(vout)=0 v(domain)=0
.save v(vout) v(vref) v(load)
.tran 50p 905n 0 100p

.control
run
write startup.raw
.endc
.end
