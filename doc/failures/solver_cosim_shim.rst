Co-simulated solver one cycle late
==================================

The first loop runs at the typical corner did not regulate. The output wandered between
0.77 V and 1.04 V, and the header count answered every comparator word one cycle late. The
same word sequence in Icarus gave the expected counts, so the RTL was not at fault.

The cause is in the shim that ngspice's vlnggen compiles into every d_cosim library. It sets
and reads port bits with an int shift (``1 << bit``). For a port wider than 32 bits, bit 31
and above alias onto the low bits, so ``din[32]`` (clk_cmp) and ``en[63:32]`` were wrong.
The solver's ports are 33 and 64 bits wide.

The build now copies the installed shim into ``build/solver/shim``, widens the shifts to 64
bits, and points vlnggen at the copy through ``sourcepath``. A cosim sequence test compares the
library with the reference model cycle by cycle.
