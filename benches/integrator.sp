* integrator: int1 transfers at nine inputs and three common modes with v = 0, then five inputs at each v

.param period={spd > 0.5 ? 125n : 500n}
* no step limit unless a wrapper deck sets one
.param tmax={period}
.param warm=10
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

* clear in p1 of every clock, from 5 ns after CLK rises, once p2 has ended, until 10 ns before p1 ends
vrstn rstns 0 pulse({vdd} 0 5n 1n 1n {period/2 - 17n} {period})
rrstn rstns rst_n 100
crstn rst_n 0 10p

* input schedule, stepped in the middle of the previous p2
* ten warm-up clocks at zero input settle the cmfb. Each group then starts with one unmeasured clock at
* its first input, so every measured transfer follows its neighbour in the sweep.
* clocks 1 to 30: u = -0.8 .. 0.8 V in 0.2 V steps at vcm, vcm + 20 mV and vcm - 20 mV, v = 0
* clocks 31 to 48: u = -0.65 .. 0.75 V in 0.35 V steps at v = -1, 0 and +1
* user functions stay out of ternary branches, where ngspice does not find them
.func kin() {floor(time/period + 0.25) - warm}
.func grp(k) {floor((k - 1)/10)}
.func ua(k) {-0.8 + 0.2*max(k - 2 - 10*grp(k), 0)}
.func cma(k) {grp(k) > 1.5 ? -0.02 : (grp(k) > 0.5 ? 0.02 : 0)}
.func grb(k) {floor((k - 31)/6)}
.func ub(k) {-0.65 + 0.35*max(k - 32 - 6*grb(k), 0)}
.func ina(k) {k < 0.5 ? 0 : (k < 30.5 ? 1 : 0)}
.func inb(k) {k < 30.5 ? 0 : (k < 48.5 ? 1 : 0)}
.func uin(k) {ina(k)*ua(k) + inb(k)*ub(k)}
.func cmin(k) {ina(k)*cma(k)}
bip ips 0 v = {vcm} + cmin(kin()) + uin(kin())/2
bin ins 0 v = {vcm} + cmin(kin()) - uin(kin())/2
rip ips inp 100
rin ins inn 100
cip inp 0 10p
cin inn 0 10p

* feedback level, from 1.5 ns into p2 until p2 itself falls, as the quantizer gates its code with p2.
* The window is a pulse source, so its rising edge is a breakpoint of the step control. It runs past
* p2's fall at every corner, and the level changes a quarter period into p1, while the window is shut.
* The gate follows p2 down to a tenth of vdd, so the dac switches open just after the transfer switches
.func kv() {floor(time/period - 0.25) - warm}
.func vlev(k) {inb(k)*(grb(k) - 1)}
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

.tran 0.1n {(50 + warm)*period} 0 {tmax}

.control
set num_threads=1
run
rusage all
wrdata integrator.txt v(clk) v(p2) v(xi1.vop) v(xi1.von) v(xi1.vxp) v(xi1.vxn) v(xi1.k1) v(xi1.ce) v(xi1.se) v(inp) v(inn)
.endc
.end
