* Comparator input noise in the integration phase

.include $ROOT/ip/strongarm.spice

* Supply, and clk held where the integration starts
* At 0.45 vdd the precharge devices are releasing and the tail conducts, with dn and dp
* 0.1 to 0.2 V below vin and the input pair in saturation. At half swing the tail had
* already pulled dn and dp to 0.37 V at typical, with the pair in triode and a gain to the
* nodes of 0.06, and clk fully high is the end of the decision.
Vvin vin 0 {vdd}
Vclk clk 0 {0.45 * vdd}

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

* Noise and transfer at the integrating nodes
* The sparse solver is kept, because KLU breaks .noise. The model bench refers the nodes'
* noise over the integration time to the input through the transfer of the .ac run.
.control
op
let node = v(xdut.dn)
echo "node_v = $&node"

noise v(xdut.dn, xdut.dp) vinp dec 50 1meg 20g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum onoise_spectrum

* Print the input density at 10 MHz, the 51st point
let density = inoise_spectrum[50] * 1e9
echo "inoise_10meg_nv = $&density"

ac dec 50 1meg 20g
let transfer = v(xdut.dn) - v(xdut.dp)
wrdata comparator_transfer.txt transfer
.endc

.end
