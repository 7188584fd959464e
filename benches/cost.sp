* cost: the loop bench cut to 16 clocks at 0.4 V of input, for the simulator's cost a clock
.include loop.sp
.param clocks=16
.param u=0.4
