* mod_dc: whole modulator from reset at -0.5, 0 and +0.5 of full scale, 8 settling and 128 measured clocks each

.param period={spd > 0.5 ? 125n : 500n}
.param level=136
.param stop={2*period + 3*level*period}
.include ../spice/int1.spice
.include ../spice/int2.spice
.include ../spice/dsm.spice

* supplies and references through 100 ohm, each with its own meter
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

* input: -0.4, 0 and +0.4 V differential, stepped at the start of each level
.func ulev() {time < 2*period + level*period ? -0.4 : (time < 2*period + 2*level*period ? 0 : 0.4)}
bip ips 0 v = {vcm} + ulev()/2
bin ins 0 v = {vcm} - ulev()/2
rip ips inp 100
rin ins inn 100
cip inp 0 10p
cin inn 0 10p

xdut inp inn clk spd rst_n qh ql vcm vrefp vrefn vdd 0 dsm
cqh qh 0 5f
cql ql 0 5f

.save v(clk) v(qh) v(ql) v(inp) v(inn) i(vdd) i(vcms) i(vrps) i(vrns)

* no step limit: the events set the step
.tran 1n {stop} 0 {period}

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
wrdata mod_dc.txt v(clk) v(qh) v(ql) v(inp) v(inn) i(vdd) i(vcms) i(vrps) i(vrns)
.endc
.end
