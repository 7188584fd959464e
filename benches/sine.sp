* sine: whole modulator with a -5 dBFS coherent sine over 1024 clocks

.param period={spd > 0.5 ? 125n : 500n}
.param cycles=3 points=1024 settle=16
.param amplitude={0.8*10**(-5/20)}
.include ../spice/int1.spice
.include ../spice/int2.spice
.include ../spice/dsm.spice

vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vrps vrps 0 {vrefp}
rrp vrps vrefp 100
vrns vrns 0 {vrefn}
rrn vrns vrefn 100

vclk clk 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vspd spd 0 {spd*vdd}
vrst rst_n 0 pwl(0 0 {2*period + period/4} 0 {2*period + period/4 + 1n} {vdd})

* three signal periods in 1024 clocks, in band at both rates
vip ips vcms sin(0 {amplitude/2} {cycles/(points*period)} 0 0 0)
vin ins vcms sin(0 {amplitude/2} {cycles/(points*period)} 0 0 180)
rip ips inp 100
rin ins inn 100

xdut inp inn clk spd rst_n qh ql vcm vrefp vrefn vdd 0 dsm

.save v(clk) v(qh) v(ql) v(inp) v(inn)
.tran 1n {(2 + settle + points)*period} 0 {period}

* device bypass takes about a third off the cost of a whole-modulator clock; its effect on the figures
* is in the run history (doc/runs.rst)
.option bypass=1

* klu in place of the default sparse solver shortens an iteration of the whole modulator, by about a
* quarter with two runs on the machine and less with eight; the single-integrator benches do not set it
.option klu

* gmin stepping off: the operating point comes from source stepping, the supplies ramped up from
* zero as at power-up, or where that fails (tt and ss_hot) from ngspice's transient operating point.
* Dynamic gmin stepping ended at ff_cold on a false point with clkgen's nodes near mid-rail and
* 210 mA from VDD (design failures, "False operating point at ff_cold")
.option gminsteps=0

.control
set num_threads=1
run
rusage all
wrdata sine.txt v(clk) v(qh) v(ql) v(inp) v(inn)
.endc
.end
