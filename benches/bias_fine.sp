* bias_fine: the bias bench with a 0.05 ns step limit, the reference of make steps

.include bias.sp
.param tmax=0.05n
.end
