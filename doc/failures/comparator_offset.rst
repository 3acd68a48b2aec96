Comparator offset above the limit
=================================

What failed
-----------

Four mismatch samples of comparator 4 in the bank (typical corner, seeds 1 to 4) gave offsets
of 9.57, -1.33, -5.18 and 0.61 mV. Their sigma, 6.25 mV, is above the specification's 5 mV and
well above the 3.5 mV design target. Four samples are too few for a firm sigma, and the
30-sample run has not been made.

Cause
-----

Not yet isolated. The input pair alone should give about 2 mV. The cross-coupled devices
(2 um by 0.13 um, 0.26 um2) are the likely next contributor, and the kickback that still
compresses the thresholds may scale any input-pair mismatch as well.

Fix
---

None yet. When you rerun it, first enlarge the length of the cross-coupled NMOS and check
that the decision time at the slow corner stays under 0.9 ns.
