# Solver constraints for the flow

# The flow times both corners in one session with the slow corner's delay-line window, which binds.
# It repairs the solve path against that window less 15 %. The window must be 1.1 times the path
# at every corner, and the line's window shrinks about 4 % more than the logic from slow to fast.
set t_cmp   $::env(SOLVER_T_CMP)
set t_upd   [expr {$t_cmp + ($::env(SOLVER_T_UPD) - $t_cmp) / 1.15}]
set en_load 0.008
source $::env(SOLVER_ROOT)/flow/solver.sdc
