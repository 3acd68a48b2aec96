Stock flow under a parallel build
=================================

The first ``.ci/run`` with the parallel build (``make -j 4 build``, commit b19e605) stopped in
the solver's place and route with ``No rule to make target ... 2_1_floorplan.sdc``. The parent
make passed its job server to ``flow/flow.sh`` through ``MAKEFLAGS``, so the stock flow's own
make ran its goals in parallel, and those goals race.

``flow/flow.sh`` now clears ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL`` before it calls the
stock flow, which then runs serially with its tools threaded by ``NUM_CORES``. The next
``.ci/run`` on a fresh clone (commit 419a0db) routed the solver in 407 s.
