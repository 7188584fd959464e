* loop: whole modulator from reset at one DC input (the parameter u, differential volts), 64 clocks,
* recording each integrator's state for the one-step check of benches/loop.py

.param period={spd > 0.5 ? 125n : 500n}
.param clocks=64
* no step limit unless a wrapper deck sets one
.param tmax={period}
.include ../spice/int1.spice
.include ../spice/int2.spice
.include ../spice/dsm.spice

* supplies and references through 100 ohm
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vrps vrps 0 {vrefp}
rrp vrps vrefp 100
vrns vrns 0 {vrefn}
rrn vrns vrefn 100

* clock with 1 ns edges, reset released after two clocks
vclk clk 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vspd spd 0 {spd*vdd}
vrst rst_n 0 pwl(0 0 {2*period + period/4} 0 {2*period + period/4 + 1n} {vdd})

* DC input through the same source network as mod_dc
vip ips 0 {vcm + u/2}
vin ins 0 {vcm - u/2}
rip ips inp 100
rin ins inn 100
cip inp 0 10p
cin inn 0 10p

xdut inp inn clk spd rst_n qh ql vcm vrefp vrefn vdd 0 dsm
cqh qh 0 5f
cql ql 0 5f

* int1's state is what S leaves on int2's sampling capacitor; int2's state is its output
.save v(clk) v(qh) v(ql) v(inp) v(inn) v(xdut.s1p) v(xdut.s1n) v(xdut.o2p) v(xdut.o2n)

* no step limit: the events set the step
.tran 1n {(2 + clocks)*period} 0 {tmax}

* device bypass, as in the other whole-modulator decks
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
wrdata loop.txt v(clk) v(qh) v(ql) v(inp) v(inn) v(xdut.s1p) v(xdut.s1n) v(xdut.o2p) v(xdut.o2n)
.endc
.end
