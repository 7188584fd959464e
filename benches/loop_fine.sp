* loop_fine: the loop bench with a 0.05 ns step limit, the reference of its step comparison
.include loop.sp
.param tmax=0.05n
