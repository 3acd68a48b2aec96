Header unit current at the fast corner
======================================

The unit is sized at the slow corner, where it gives 103 uA with 0.15 V across it (6.6 mA from 64 units). At the fast corner with vin 1.32 V and vout 0.8 V the same unit gives 603 uA, not the 0.4 mA that the step-size budget assumed. One unit then moves vout about 6 mV per cycle in fast mode and 24 mV in economy mode into 1 nF, which is as wide as the +/-6 mV dead zone.

Nothing was changed in the unit, because the ratio comes from the headroom (0.52 V against 0.15 V) and not from the width. The loop benches at the fast corner must show whether the coarse step settles.
