* bias: start-up of the reference with the supply ramped from 0 in 1 us

.param spd=1
.param tmax=20u
vdd vdd 0 pwl(0 0 1u {vdd})
vspd spd 0 pwl(0 0 1u {spd*vdd})
xb spd ik1 ik2 if1 if2 vdd 0 bias

* each output into the diode of its consumer, ik1 through the meter
vm ik1m ik1 0
xd1 ik1m ik1m vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ik2 ik2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 if1 if1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4 if2 if2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.tran 5n 20u 0 {tmax}

.control
set num_threads=1
run
rusage all
meas tran ifinal find i(vm) at=19.5u
let deviation = abs(i(vm)/ifinal - 1)
meas tran settled when deviation=0.05 cross=last
* a current already settled before vdd reaches 90% counts as zero
let start_us = (settled - 0.9u)*1e6
if start_us < 0
  let start_us = 0
end
let ik_ua = ifinal*1e6
print start_us ik_ua
.endc
.end
