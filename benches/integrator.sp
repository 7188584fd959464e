* integrator: int1 transfers at nine inputs and three common modes with v = 0, then five inputs at each v

.param period={spd > 0.5 ? 125n : 500n}
* no step limit unless a wrapper deck sets one
.param tmax={period}
.param warm=2
.include ../spice/int1.spice

* supplies and references through 100 ohm
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vrps vrps 0 {vrefp}
rrp vrps vrefp 100
vrns vrns 0 {vrefn}
rrn vrns vrefn 100

* clock, 1 ns edges
vclk clk 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vspd spd 0 {spd*vdd}

* clear in p1 of the warm-up clocks (k <= 0) only, from 5 ns after CLK rises, once p2 has ended, until
* 10 ns before p1 ends. After it ci keeps its charge as in the loop
vclr clr 0 pulse({vdd} 0 5n 1n 1n {period/2 - 17n} {period})
brstn rstns 0 v = {vdd} - ({vdd} - v(clr)) * (kin() < 0.5 ? 1 : 0)
rrstn rstns rst_n 100
crstn rst_n 0 10p

* input schedule, stepped in the middle of the previous p2
* clock   group  common mode  contents
* 1-15    hold   vcm + 20 mV  settling
* 16-24   A      vcm + 20 mV  nine inputs, v = 0
* 25-39   hold   vcm          settling
* 40-48   A      vcm          nine inputs, v = 0
* 49-63   B      vcm          five inputs at each of v = -1, 0, +1
* 64-78   hold   vcm - 20 mV  settling
* 79-87   A      vcm - 20 mV  nine inputs, v = 0
* The orders keep the state within +-0.25 V, inside x1's range in the loop. Ci's common-mode charge
* follows the input common mode by a fifth a clock (cs over cs + ci), so each group gets 15 clocks.
* In the hold clocks the input is -3 times the last end state, which takes the state back near zero
* whatever int1's offset, and is continuous in the state so that two step settings see the same inputs.
* user functions stay out of ternary branches, where ngspice does not find them
.func kin() {floor(time/period + 0.25) - warm}
.func inside(k, first, count) {k > first - 0.5 ? (k < first + count - 0.5 ? 1 : 0) : 0}
.func ua(j) {pwl(j, 0, -0.8, 1, -0.2, 2, 0, 3, 0.2, 4, 0.4, 5, 0.6, 6, 0.8, 7, -0.6, 8, -0.4)}
.func ub(j) {pwl(j, 0, 0.75, 1, -0.65, 2, 0.05, 3, 0.05, 4, -0.65, 5, 0.4, 6, -0.3, 7, 0.4, 8, -0.65,
+ 9, 0.05, 10, 0.75, 11, -0.3, 12, 0.4, 13, -0.3, 14, 0.75)}
.func vb(j) {pwl(j, 0, 0, 1, 1, 2, -1, 3, 1, 4, -1, 5, -1, 6, 0, 7, 1, 8, 0, 9, 0, 10, 1, 11, -1, 12, 0,
+ 13, 1, 14, -1)}
.func uin(k) {inside(k, 16, 9)*ua(k - 16) + inside(k, 40, 9)*ua(k - 40) + inside(k, 79, 9)*ua(k - 79)
+ + inside(k, 49, 15)*ub(k - 49)}
.func hold(k) {inside(k, 1, 15) + inside(k, 25, 15) + inside(k, 64, 15)}
.func cmin(k) {k < 24.5 ? 0.02 : (k < 63.5 ? 0 : -0.02)}
bip ips 0 v = {vcm} + cmin(kin()) + (uin(kin()) + hold(kin())*max(min(-3*v(xh), 0.8), -0.8))/2
bin ins 0 v = {vcm} + cmin(kin()) - (uin(kin()) + hold(kin())*max(min(-3*v(xh), 0.8), -0.8))/2
rip ips inp 100
rin ins inn 100
cip inp 0 10p
cin inn 0 10p

* end state, tracked late in p2 after every transfer has ended and held for the hold clocks' input
vtrk trk 0 pulse(0 1 {period - 6n} 0.5n 0.5n 3n {period})
bxh 0 xh i = 0.01 * v(trk) * (v(xi1.vop) - v(xi1.von) - v(xh))
cxh xh 0 1p
rxh xh 0 1g

* feedback level, from 1.5 ns into p2 until p2 itself falls, as the quantizer gates its code with p2.
* The window is a pulse source, so its rising edge is a breakpoint of the step control. It runs past
* p2's fall at every corner, and the level changes a quarter period into p1, while the window is shut.
* The gate follows p2 down to a tenth of vdd, so the dac switches open just after the transfer switches
.func kv() {floor(time/period - 0.25) - warm}
.func vlev(k) {inside(k, 49, 15)*vb(k - 49)}
vwin win 0 pulse(0 1 {period/2 + 1.5n} 0.5n 0.5n {period/2 + 5n} {period})
bgate dwin 0 v = v(win) * min(max((v(p2) - 0.1*{vdd})/(0.4*{vdd}), 0), 1)
bdp d1p 0 v = {vdd} * v(dwin) * (vlev(kv()) > 0.5 ? 1 : 0)
bdz d1z 0 v = {vdd} * v(dwin) * (abs(vlev(kv())) < 0.5 ? 1 : 0)
bdm d1m 0 v = {vdd} * v(dwin) * (vlev(kv()) < -0.5 ? 1 : 0)
bdpb d1pb 0 v = {vdd} - v(d1p)
bdzb d1zb 0 v = {vdd} - v(d1z)
bdmb d1mb 0 v = {vdd} - v(d1m)

xclk clk rst_n spd p1 p1b p1e p1eb p2 p2b pre1 pre1b en1 pre2 pre2b en2 strb rst rstb spdo spdb vdd 0 clkgen
xbias spdo ik1 ik2 if1 if2 vdd 0 bias
xi1 inp inn s1p s1n vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
+ d1p d1pb d1z d1zb d1m d1mb rst rstb spdo spdb ik1 if1 vdd 0 int1

* int2's input network as the load, its transfer side held at vcm
xcl2p r2p s1p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcl2n r2n s1n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xl2p s1p vcm p1 p1b vdd 0 tgate
xl2n s1n vcm p1 p1b vdd 0 tgate
xr2p r2p vcm p2 p2b vdd 0 tgate
xr2n r2n vcm p2 p2b vdd 0 tgate
xt2p r2p vcm p1 p1b vdd 0 tgate
xt2n r2n vcm p1 p1b vdd 0 tgate
* int2's own preset of its unused comparator current, kept off
xdk2 ik2 ik2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdf2 if2 if2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.save v(clk) v(p2) v(xi1.vop) v(xi1.von) v(xi1.vxp) v(xi1.vxn) v(xi1.k1) v(xi1.ce) v(xi1.se) v(inp) v(inn)

.tran 0.1n {(89 + warm)*period} 0 {tmax}

.control
set num_threads=1
run
rusage all
wrdata integrator.txt v(clk) v(p2) v(xi1.vop) v(xi1.von) v(xi1.vxp) v(xi1.vxn) v(xi1.k1) v(xi1.ce) v(xi1.se) v(inp) v(inn)
.endc
.end
