Delay line output edges
=======================

With a two-inverter driver on each tap, clk_upd rose in 0.44 ns (10 to 90 %) at typical and 0.66 ns at the slow corner into 150 fF. The starved stage ahead of the driver ramps slowly, and the first inverter passed most of that ramp on. A larger first inverter made it worse, because it loaded the starved node and slowed the ramp further.

Each tap now has four inverters, the first two at minimum size. The edges are 0.20 ns (clk_cmp) and 0.25 ns (clk_upd) at typical and 0.30 ns and 0.38 ns at the slow corner. The cost is supply current, which rose from 34 to 38 uA at typical and to 44 uA at the fast corner, above the 40 uA budget there. This is still open.
