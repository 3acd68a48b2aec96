Delay line spread over the corners
==================================

The first delay line starved only the NMOS side of each inverter, with the PMOS side left at full strength. The next stage then switched near vin less one PMOS threshold rather than near vin/2, so the delay did not scale with vin the way the bias current does. clk_upd spread from 0.70 to 1.36 times its typical delay, and at the fast corner the window from clk_cmp to clk_upd was 1.38 ns (1.6 ns is needed) with the header update at about 2.76 ns (2.8 ns is needed).

Both sides of every stage are now starved, the PMOS side through a second mirror branch at 0.3 of the reference current. The spread is -16 % to +24 %, and the window is 1.80 ns at the fast corner.
