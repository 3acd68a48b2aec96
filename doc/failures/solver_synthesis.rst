Solver synthesis
================

After ``dfflibmap`` the Yosys check reported all 64 en outputs as undriven. The
Liberty cells were black boxes without port directions, so the flop outputs
did not count as drivers. The script now reads the Liberty file with
``read_liberty -lib`` before elaboration, and the check passes.
