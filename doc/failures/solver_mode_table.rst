Gain table left stale by a mode change
======================================

What failed
-----------

A review of the solver's clock gating found that a change of fast could leave the previous
mode's gain table in use for good. In an Icarus run of the change from fast to economy mode
the fast table (634, 380, 159 and 48) stayed in use, 5.07 times the economy gain, which makes
the loop oscillate.

Cause
-----

The table was reloaded only while the stored word and mode differed from the pins. The
registers that stored the mode took the pin through a short path, but the table came through
the multiplier, 4.7 to 7.1 ns at slow. A pin change a few nanoseconds before clk_upd stored the
new mode with a table that had not settled, and nothing reloaded it afterwards. STA could not
see it, because the pins were constrained as launched at clk_upd.

Fix
---

fast and ld_en pass one register at clk_upd before the table, so the multiplier works from a
register for a whole cycle and the table and the mode switch on the same edge, one cycle
later. The model, the reference vectors and the testbench carry the extra cycle. The mode-change
bench at the fast corner gave 20.7 mV and 3 cycles after the change to fast mode
(``signoff sim signoff/ldo.toml mode_change --corner fast``, schematic bank).
