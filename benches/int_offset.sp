* int_offset: int1 at zero input and v = 0, steady-state steps at three input common modes in both modes

.param mode=1
.param period={mode > 0.5 ? 125n : 500n}
.include ../spice/int1.spice

vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vrps vrps 0 {vrefp}
rrp vrps vrefp 100
vrns vrns 0 {vrefn}
rrn vrns vrefn 100

vclk clk 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vspd spd 0 {mode*vdd}

* reset held for the 16 clocks that the IP asks after power-up, so that the CMFB settles first, then
* groups of four clocks: int1 cleared in the first p1, then three transfers
* input common mode vcm, vcm + 20 mV, vcm - 20 mV, stepped a quarter period before each group
.param warm=16
.param t0={warm*period}
* the clears begin 2 ns after the CLK edge rather than on it, because a reset corner on a clock edge
* stopped the 0.05 ns reference at 10 us on a step below the time's own resolution
vrst rst_n 0 pwl(0 0 {t0 + period/2 - 10n} 0 {t0 + period/2 - 9n} {vdd} {t0 + 4*period + 2n} {vdd} {t0 + 4*period + 3n} 0
+ {t0 + 4.5*period - 10n} 0 {t0 + 4.5*period - 9n} {vdd} {t0 + 8*period + 2n} {vdd} {t0 + 8*period + 3n} 0
+ {t0 + 8.5*period - 10n} 0 {t0 + 8.5*period - 9n} {vdd})
vcmo cmo 0 pwl(0 0 {t0 + 3.75*period} 0 {t0 + 3.75*period + 1n} 0.02 {t0 + 7.75*period} 0.02 {t0 + 7.75*period + 1n} -0.02)
bip ips 0 v = {vcm} + v(cmo)
bin ins 0 v = {vcm} + v(cmo)
rip ips inp 100
rin ins inn 100
cip inp 0 10p
cin inn 0 10p

* v = 0 select, high from 1.5 ns after CLK falls to 1 ns before it rises
vdz d1z 0 pulse(0 {vdd} {period/2 + 1.5n} 0.5n 0.5n {period/2 - 3n} {period})
vdzb d1zb 0 pulse({vdd} 0 {period/2 + 1.5n} 0.5n 0.5n {period/2 - 3n} {period})
vdp d1p 0 0
vdpb d1pb 0 {vdd}
vdm d1m 0 0
vdmb d1mb 0 {vdd}

xclk clk rst_n spd p1 p1b p1e p1eb p2 p2b pre1 pre1b en1 pre2 pre2b en2 strb rst rstb spdo spdb vdd 0 clkgen
xbias spdo ik1 ik2 if1 if2 vdd 0 bias
xi1 inp inn s1p s1n vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
+ d1p d1pb d1z d1zb d1m d1mb rst rstb spdo spdb ik1 if1 vdd 0 int1
xdk2 ik2 ik2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdf2 if2 if2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* int2's sampling capacitors as the load
xcl2p r2p s1p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcl2n r2n s1n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xl2p s1p vcm p1 p1b vdd 0 tgate
xl2n s1n vcm p1 p1b vdd 0 tgate
xr2p r2p vcm vdd 0 vdd 0 tgate
xr2n r2n vcm vdd 0 vdd 0 tgate

.save v(clk) v(p2) v(xi1.vop) v(xi1.von) v(xi1.vxp) v(xi1.vxn) v(xi1.k1) v(xi1.ce) v(xi1.se) v(inp) v(inn)

* the 8 MHz mode, then the same sample again in the 2 MHz mode
* no step limit unless a wrapper deck sets fine before this block
.control
set num_threads=1
if $?fine
  set limit8 = 0.05n
  set limit2 = 0.05n
else
  set limit8 = 125n
  set limit2 = 500n
end
tran 0.1n 3.53u 0 $limit8
rusage all
wrdata int_offset_8m.txt v(clk) v(p2) v(xi1.vop) v(xi1.von) v(xi1.vxp) v(xi1.vxn) v(xi1.k1) v(xi1.ce) v(xi1.se) v(inp) v(inn)
alterparam mode=0
reset
tran 0.1n 14.05u 0 $limit2
rusage all
wrdata int_offset_2m.txt v(clk) v(p2) v(xi1.vop) v(xi1.von) v(xi1.vxp) v(xi1.vxn) v(xi1.k1) v(xi1.ce) v(xi1.se) v(inp) v(inn)
.endc
.end
