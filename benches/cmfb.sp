* cmfb: int1 started with its output common mode 0.2 V above and, in a second copy, 0.2 V below vcm

.param spd=1
.param period={spd > 0.5 ? 125n : 500n}
.param tmax={period}
.include ../spice/int1.spice

vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vrps vrps 0 {vrefp}
rrp vrps vrefp 100
vrns vrns 0 {vrefn}
rrn vrns vrefn 100

vclk clk 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vspd spd 0 {spd*vdd}
vrst rst_n 0 {vdd}

* zero input, v = 0
vip ips 0 {vcm}
rip ips inp 100
vin ins 0 {vcm}
rin ins inn 100
.func tau() {time - floor(time/period)*period}
.func win() {min(1, max(0, (tau() - period/2 - 1.5n)/0.5n)) * min(1, max(0, (period - 1n - tau())/0.5n))}
bdz d1z 0 v = {vdd} * win()
bdzb d1zb 0 v = {vdd} - v(d1z)
vdp d1p 0 0
vdpb d1pb 0 {vdd}
vdm d1m 0 0
vdmb d1mb 0 {vdd}

xclk clk rst_n spd p1 p1b p1e p1eb p2 p2b pre1 pre1b en1 pre2 pre2b en2 strb rst rstb spdo spdb vdd 0 clkgen
xbias spdo ik1 ik2 if1 if2 vdd 0 bias
xa inp inn sap san vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
+ d1p d1pb d1z d1zb d1m d1mb rst rstb spdo spdb ik1 if1 vdd 0 int1
xb inp inn sbp sbn vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
+ d1p d1pb d1z d1zb d1m d1mb rst rstb spdo spdb ik2 if2 vdd 0 int1

* int2's sampling capacitors as each copy's load
xcap r2p sap sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcan r2n san sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcbp r2p sbp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcbn r2n sbn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xlap sap vcm p1 p1b vdd 0 tgate
xlan san vcm p1 p1b vdd 0 tgate
xlbp sbp vcm p1 p1b vdd 0 tgate
xlbn sbn vcm p1 p1b vdd 0 tgate
xr2p r2p vcm vdd 0 vdd 0 tgate
xr2n r2n vcm vdd 0 vdd 0 tgate

* start: outputs 0.2 V off vcm with the virtual grounds at vcm
.ic v(xa.vop)={vcm+0.2} v(xa.von)={vcm+0.2} v(xa.vxp)={vcm} v(xa.vxn)={vcm}
.ic v(xb.vop)={vcm-0.2} v(xb.von)={vcm-0.2} v(xb.vxp)={vcm} v(xb.vxn)={vcm}

.save v(clk) v(p2) v(xa.vop) v(xa.von) v(xb.vop) v(xb.von)
.tran 0.1n {40*period} 0 {tmax}

.control
set num_threads=1
run
rusage all
wrdata cmfb.txt v(clk) v(p2) v(xa.vop) v(xa.von) v(xb.vop) v(xb.von)
.endc
.end
