Comparator noise bias
=====================

What failed
-----------

The first comparator noise deck held clk high and took the noise at the regenerating nodes
(xn, xp). Its input-referred density was 3.7 µV/√Hz at 1 MHz and its total up to 20 GHz
422 mV, about two hundred times what the input pair and the 5 kΩ ports can make.

Cause
-----

With clk fully high the operating point is the end of a decision, not its start. The weak
tail had pulled dn and dp down to 43 mV (tail 39 mV), so the input pair sat in deep triode
with almost no gain, and the gain from the input to xn - xp was -44.6 dB. Referred to the
input through so little gain, every device's noise looked huge.

Fix
---

The deck now holds clk at half swing, where the comparator starts to integrate. There dn
and dp sit at 0.97 V, the pair conducts in saturation, and the noise is taken at the
integrating nodes (dn, dp). The density at 10 MHz is 19 nV/√Hz at typical, above the
12.8 nV/√Hz of the two ports alone, and the model bench integrates it over the noise
bandwidth of the decision time (1.33 mV rms at typical, ``signoff sim signoff/ldo.toml
model --corner typ``). The figure stays an estimate from ``.noise``.
