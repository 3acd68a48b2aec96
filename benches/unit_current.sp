* Header unit current
.include $ROOT/ip/header_unit.spice

* power the unit
Vin vin 0 {vdd}
Vss vss 0 0

* enable from 2 ns to 14 ns with flip-flop edges
Ven en_src 0 PWL(0 0 2n 0 2.05n {vdd} 14n {vdd} 14.05n 0)
Ren en_src en 50

* force vout, one level every 2 ns and the last at vin - 0.15 V
Vout vout 0 PWL(0 0.8 4n 0.8 4.05n 0.85 6n 0.85 6.05n 0.9 8n 0.9 8.05n 0.95
+ 10n 0.95 10.05n 1.0 12n 1.0 12.05n {vdd-0.15} 16n {vdd-0.15})

Xdut en vin vout vss header_unit

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(en) v(xdut.gate) i(vout)
tran 5p 16n

* sample the current at the end of each level
meas tran vin_v find v(vin) at=1n
meas tran ioff find i(vout) at=1.9n
meas tran id_080 find i(vout) at=3.9n
meas tran id_085 find i(vout) at=5.9n
meas tran id_090 find i(vout) at=7.9n
meas tran id_095 find i(vout) at=9.9n
meas tran id_100 find i(vout) at=11.9n
meas tran id_head find i(vout) at=13.9n

* time the gate edges, 10 to 90 %
let high = 0.9 * vin_v
let low = 0.1 * vin_v
meas tran gate_fall trig v(xdut.gate) val=$&high fall=1 targ v(xdut.gate) val=$&low fall=1
meas tran gate_rise trig v(xdut.gate) val=$&low rise=1 targ v(xdut.gate) val=$&high rise=1

* time the driver, en to gate at half swing
let half = 0.5 * vin_v
meas tran gate_delay trig v(en) val=$&half rise=1 targ v(xdut.gate) val=$&half fall=1

* print every level; the word table keeps those with 0.15 V of headroom
let value = id_080 * 1e6
echo "id_ua_0p80 = $&value"
let value = id_085 * 1e6
echo "id_ua_0p85 = $&value"
let value = id_090 * 1e6
echo "id_ua_0p90 = $&value"
let value = id_095 * 1e6
echo "id_ua_0p95 = $&value"
let value = id_100 * 1e6
echo "id_ua_1p00 = $&value"

* print the headroom point, leakage and edges
let value = id_head * 1e6
echo "id_head_ua = $&value"
let value = ioff * 1e9
echo "ioff_na = $&value"
let value = gate_fall * 1e9
echo "gate_fall_ns = $&value"
let value = gate_rise * 1e9
echo "gate_rise_ns = $&value"
let value = gate_delay * 1e9
echo "gate_delay_ns = $&value"
.endc
.end
