* Delay line timing and current
.include $ROOT/ip/delay_line.spice

.param period=10n

* power the clock buffer from its own rail
Vin vin 0 {vdd}
Vbuf vbuf 0 {vdd}
Vss vss 0 0

* buffer the clock as the top level does
* The capacitor stands for the clock pins of the eight comparators.
Vclk clk_src 0 PULSE(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Rclk clk_src clk_in 50
Xbuf1 clk_mid clk_in vbuf vss sg13g2_inv_16
Xbuf2 clk clk_mid vbuf vss sg13g2_inv_16
Xbuf3 clk clk_mid vbuf vss sg13g2_inv_16
Cbank clk vss 0.9p

Xdut clk clk_cmp clk_upd vin vss delay_line

* load with the solver clock pins and wire, as the analog top level does
Ccmp clk_cmp vss 85f
Cupd clk_upd vss 64f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(clk_in) v(clk) v(clk_cmp) v(clk_upd) i(vin)

* run fast mode
tran 5p 81n
meas tran vin_v find v(vin) at=1n
let half = 0.5 * vin_v
let low = 0.1 * vin_v
let high = 0.9 * vin_v

* average edges 3 to 6
let cmp_rise = 0
let upd_rise = 0
let cmp_fall = 0
let upd_fall = 0
let buffer = 0
foreach edge 3 4 5 6
  meas tran delay trig v(clk_in) val=$&half rise=$edge targ v(clk) val=$&half rise=$edge
  let buffer = buffer + delay / 4
  meas tran delay trig v(clk) val=$&half rise=$edge targ v(clk_cmp) val=$&half rise=$edge
  let cmp_rise = cmp_rise + delay / 4
  meas tran delay trig v(clk) val=$&half rise=$edge targ v(clk_upd) val=$&half rise=$edge
  let upd_rise = upd_rise + delay / 4
  meas tran delay trig v(clk) val=$&half fall=$edge targ v(clk_cmp) val=$&half fall=$edge
  let cmp_fall = cmp_fall + delay / 4
  meas tran delay trig v(clk) val=$&half fall=$edge targ v(clk_upd) val=$&half fall=$edge
  let upd_fall = upd_fall + delay / 4
end

* measure output edges and current
meas tran cmp_edge trig v(clk_cmp) val=$&low rise=4 targ v(clk_cmp) val=$&high rise=4
meas tran upd_edge trig v(clk_upd) val=$&low rise=4 targ v(clk_upd) val=$&high rise=4
meas tran ivin avg i(vin) from=31n to=71n

* print fast-mode figures
let value = buffer * 1e9
echo "t_buf_ns = $&value"
let value = cmp_rise * 1e9
echo "t_cmp_ns = $&value"
let value = upd_rise * 1e9
echo "t_upd_ns = $&value"
let value = cmp_fall * 1e9
echo "t_cmp_fall_ns = $&value"
let value = upd_fall * 1e9
echo "t_upd_fall_ns = $&value"
let value = cmp_edge * 1e9
echo "cmp_edge_ns = $&value"
let value = upd_edge * 1e9
echo "upd_edge_ns = $&value"
let value = -ivin * 1e6
echo "i_vin_ua = $&value"

* run economy mode
* The vectors of the first run are gone after reset, so every fast-mode figure is printed above.
alterparam period=40n
reset
tran 5p 170n
meas tran ivin_eco avg i(vin) from=41n to=161n
let value = -ivin_eco * 1e6
echo "i_vin_eco_ua = $&value"
.endc
.end
