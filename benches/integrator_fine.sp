* integrator_fine: the integrator bench with a 0.05 ns step limit, the reference of make steps

.include integrator.sp
.param tmax=0.05n
.end
