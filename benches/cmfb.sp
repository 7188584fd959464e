* cmfb: int1's cmfb control voltage pushed 0.2 V off its state, up in one copy and down in a second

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

* input schedule, stepped in the middle of the previous p2
* clock   input                          level
* 0-19    hold                           0
* 20-39   hold, vctl pushed in p1 of 20  0
* 40      +0.8 V                         0
* 41-46   +0.8 V                         +1
* 47-48   -0.8 V                         0
* 49-54   -0.8 V                         -1
* The cmfb starts about 170 mV off from the operating point and takes most of the 20 warm-up clocks
* In the hold clocks each copy's input is -3 times its last end state, which keeps the state near zero
* whatever int1's offset. At +-0.8 V the state is taken to +-0.2 V and held there by the outer level, as
* in the loop at full scale
.func kin() {floor(time/period + 0.25)}
.func kv() {floor(time/period - 0.25)}
.func inside(k, first, count) {k > first - 0.5 ? (k < first + count - 0.5 ? 1 : 0) : 0}
.func uin(k) {0.8*inside(k, 40, 7) - 0.8*inside(k, 47, 8)}
.func hold(k) {inside(k, 0, 40)}
.func vlev(k) {inside(k, 41, 6) - inside(k, 49, 6)}
bipa ipsa 0 v = {vcm} + (uin(kin()) + hold(kin())*max(min(-3*v(xha), 0.8), -0.8))/2
bina insa 0 v = {vcm} - (uin(kin()) + hold(kin())*max(min(-3*v(xha), 0.8), -0.8))/2
bipb ipsb 0 v = {vcm} + (uin(kin()) + hold(kin())*max(min(-3*v(xhb), 0.8), -0.8))/2
binb insb 0 v = {vcm} - (uin(kin()) + hold(kin())*max(min(-3*v(xhb), 0.8), -0.8))/2
ripa ipsa inpa 100
rina insa inna 100
ripb ipsb inpb 100
rinb insb innb 100
cipa inpa 0 10p
cina inna 0 10p
cipb inpb 0 10p
cinb innb 0 10p

* end states, tracked late in p2 after every transfer has ended
vtrk trk 0 pulse(0 1 {period - 6n} 0.5n 0.5n 3n {period})
bxha 0 xha i = 0.01 * v(trk) * (v(xa.vop) - v(xa.von) - v(xha))
bxhb 0 xhb i = 0.01 * v(trk) * (v(xb.vop) - v(xb.von) - v(xhb))
cxha xha 0 1p
cxhb xhb 0 1p
rxha xha 0 1g
rxhb xhb 0 1g

* feedback level, the integrator bench's window and gate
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
xa inpa inna sap san vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
+ d1p d1pb d1z d1zb d1m d1mb rst rstb spdo spdb ik1 if1 vdd 0 int1
xb inpb innb sbp sbn vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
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

* disturbance of the cmfb's state
* In p1 of clock 20, while the sense capacitors hold vctl against the outputs, vctl is driven to 0.2 V
* above (copy a) or below (copy b) the offset from the output common mode that it had as p1 began. The
* preset in the next p2 does not undo this, only the cmfb's refresh does
vdis dis 0 pulse(0 1 {20*period + 20n} 0.5n 0.5n 20n {1000*period})
bsa 0 sha i = 1e-3 * (1 - v(dis)) * (v(xa.xcore.xcm.vctl) - (v(xa.vop) + v(xa.von))/2 - v(sha))
bsb 0 shb i = 1e-3 * (1 - v(dis)) * (v(xb.xcore.xcm.vctl) - (v(xb.vop) + v(xb.von))/2 - v(shb))
csa sha 0 1p
csb shb 0 1p
rsa sha 0 1g
rsb shb 0 1g
bpa 0 xa.xcore.xcm.vctl i = 1e-3 * v(dis) * (v(sha) + 0.2 - v(xa.xcore.xcm.vctl) + (v(xa.vop) + v(xa.von))/2)
bpb 0 xb.xcore.xcm.vctl i = 1e-3 * v(dis) * (v(shb) - 0.2 - v(xb.xcore.xcm.vctl) + (v(xb.vop) + v(xb.von))/2)

.save v(clk) v(p2) v(xa.vop) v(xa.von) v(xb.vop) v(xb.von) v(xa.se) v(xb.se) v(inpa) v(inna)
.save v(xa.xcore.xcm.vctl) v(xb.xcore.xcm.vctl)
.tran 0.1n {56*period} 0 {tmax}

.control
set num_threads=1
run
rusage all
wrdata cmfb.txt v(clk) v(p2) v(xa.vop) v(xa.von) v(xb.vop) v(xb.von) v(xa.se) v(xb.se) v(inpa) v(inna) v(xa.xcore.xcm.vctl) v(xb.xcore.xcm.vctl)
.endc
.end
