# Solver constraints for the flow

# The flow times both corners in one session with the slow corner's delay-line window, which binds
set t_cmp   $::env(SOLVER_T_CMP)
set t_upd   $::env(SOLVER_T_UPD)
set en_load 0.008
source $::env(SOLVER_ROOT)/flow/solver.sdc
