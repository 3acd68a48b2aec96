* Comparator input noise in the integration phase

.include $ROOT/ip/strongarm.spice

* Supply, and clk held at half swing
* The comparator starts to integrate while the clock edge passes half swing. With clk fully
* high the operating point is the end of the decision, where the tail has pulled dn and dp
* to 40 mV and the input pair has no gain. Both halves are identical, so the point is
* balanced.
Vvin vin 0 {vdd}
Vclk clk 0 {vdd / 2}

* Inputs at vref, each behind a ladder port
* A port is 2.9 kOhm of rppd (129 ohm/um at 2 um plus 35 ohm of heads) with its arm
* capacitor, as in the decision bench, so the ladder's own noise is counted.
Vcm cm 0 0.9
Vinp cm_p cm dc 0 ac 1
XRinp inp cm_p 0 rppd w=2u l=22.170u
XRinn inn cm 0 rppd w=2u l=22.170u
XCinp inp 0 cap_cmim w=4.5u l=4.5u
XCinn inn 0 cap_cmim w=4.5u l=4.5u

* Comparator and its latch
Xdut clk inp inn outp outn vin 0 strongarm
XL outn outp q qb vin 0 sr_latch
Cq q 0 10f
Cqb qb 0 10f

* Noise at the integrating nodes, referred to the input
* The sparse solver is kept, because KLU breaks .noise.
.control
noise v(xdut.dn, xdut.dp) vinp dec 20 1meg 20g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum

* Print the density at 10 MHz, the 21st point
let density = inoise_spectrum[20] * 1e9
echo "inoise_10meg_nv = $&density"
.endc

.end
