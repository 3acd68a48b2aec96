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

Half swing on the current comparator
------------------------------------

On the current comparator, with its weak 2 µm tail, half swing is already past the start of
the integration. The deck's operating point put dn and dp at 0.37 V at typical, the input pair
in triode and the gain from the input to the nodes at 0.06. The input-referred density then
rose from 73 nV/√Hz at 10 MHz to 120 nV/√Hz at 10 GHz, and its integral to 1/(2 t_d) gave 3.9,
3.8 and 2.8 mV at typ, slow and fast, about six times a hand estimate.

A sweep of the clock level (``signoff sim signoff/ldo.toml comparator_noise --corner typ --at
clk_level=...`` on a copy of the deck with the level as a parameter) showed the nodes falling
from 1.07 V at 0.45 vdd to 0.37 V at 0.5 vdd. The deck now holds clk at 0.45 vdd, where the
nodes sit 0.1 to 0.2 V below vin at all three corners (the deck prints node_v), and the bench
refers the nodes' noise over the integration time through the step response of the same
deck's transfer instead of integrating an input-referred density (model note, Comparator
noise). The precharge devices still conduct a little at that level, which keeps the estimate
above the hand sum.
