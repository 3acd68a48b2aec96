Delay line at slow process and cold
===================================

At ss, 1.08 V and -40 C, outside the three signed-off corners, clk_cmp comes 2.25 ns and clk_upd 5.62 ns after clk. With about 1.1 ns of clock-to-output and drivers, the headers would update near 6.7 ns, past the 6 ns that the specification allows at the slow corner. The stages, not the bias, carry most of the extra delay at cold, so a diode biased near its zero-temperature-coefficient point (tried, with R and mirrors rescaled) only moved the ratio to typical from 1.78 to 1.75.

This is not fixed. The delay line would need a bias current that rises at cold, or the window between clk_cmp and clk_upd would need to shrink, which the fast corner does not allow. At ff, 1.08 V and 125 C the delays are 0.92 ns and 2.76 ns, which is within every bound.

Fix
---

The solve window is now a chain of minimum-length inverters, which moves with the logic and
hardly with temperature, and the first two inverters of the clk_cmp driver are 0.3 um long,
which are faster at cold and offset the starved stages. At ss and 1.08 V clk_cmp comes 1.92 ns
and clk_upd 4.14 ns after clk at -40 C, against 1.72 and 3.96 ns at 125 C, so clk_upd moves by
0.18 ns (delay_line runs of ``make build``). The update itself is in the update-delay note.

