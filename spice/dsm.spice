* dsm: second-order three-level modulator, int1 and int2 with quantizer, clock phases and bias

.subckt dsm inp inn clk spd rst_n qh ql vcm vrefp vrefn vdd vss

xclk clk rst_n spd p1 p1b p1e p1eb p2 p2b pre1 pre1b en1 pre2 pre2b en2 strb rst rstb spdo spdb vdd vss clkgen
xbias spdo ik1 ik2 if1 if2 vdd vss bias

xi1 inp inn s1p s1n vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
+ d1p d1pb d1z d1zb d1m d1mb rst rstb spdo spdb ik1 if1 vdd vss int1

xi2 s1p s1n o2p o2n vcm vrefp vrefn p1 p1b p2 p2b pre1 pre1b en1
+ d2p d2pb d2z d2zb d2m d2mb rst rstb spdo spdb ik2 if2 vdd vss int2

xq o2p o2n vrefp vrefn strb rst_n p1 p2 qh ql d1p d1pb d1z d1zb d1m d1mb
+ d2p d2pb d2z d2zb d2m d2mb vdd vss quant

* wire estimates, clock and select lines across the core
cwp1 p1 vss 40f
cwp2 p2 vss 40f
cwd1 d1p vss 20f
cwd2 d1m vss 20f
cwd3 d1z vss 20f
cwo2p o2p vss 15f
cwo2n o2n vss 15f
.ends dsm
