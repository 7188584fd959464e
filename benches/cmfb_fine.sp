* cmfb_fine: the cmfb bench with a 0.05 ns step limit, the reference of make steps

.include cmfb.sp
.param tmax=0.05n
.end
