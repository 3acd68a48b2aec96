Model string load
=================

What failed
-----------

The sampled-loop calculation loaded vout with 40 kΩ for the ladder's vout string, the 2 µm
string of the first bank. The string is 4 µm wide now, and the model bench measured it at
20.0, 22.4 and 17.8 kΩ at typ, slow and fast (``signoff sim signoff/ldo.toml model --corner
CORNER``, figure string_kohm).

Cause
-----

The load was typed in as a constant when the string was first sized and was not updated
when the string was widened.

Fix
---

The calculation now uses 20.1 kΩ, and the bench uses the measured value of its corner. The
extra 22 µA moves where the output rests inside the dead zone, and with it the figures of
``python3 -m ldo.model``. The fast-mode settling of the chosen structure went from 5, 6 and 6
cycles to 5, 6 and 21 at typ, slow and fast, where 21 is one of the 16 phases that never
settles inside its hold at the fast corner. The structure was not searched again.
