* bias: start-up of the reference with the supply ramped from 0 in 1 us and, in a second copy, in 100 us

.param spd=1
.param tmax=20u
vdda vdda 0 pwl(0 0 1u {vdd})
vspda spda 0 pwl(0 0 1u {spd*vdd})
xa spda ik1a ik2a if1a if2a vdda 0 bias
vddb vddb 0 pwl(0 0 100u {vdd})
vspdb spdb 0 pwl(0 0 100u {spd*vdd})
xb spdb ik1b ik2b if1b if2b vddb 0 bias

* each output into the diode of its consumer, ik1 through the meter
vma ik1ma ik1a 0
xd1a ik1ma ik1ma vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2a ik2a ik2a vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3a if1a if1a vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4a if2a if2a vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmb ik1mb ik1b 0
xd1b ik1mb ik1mb vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2b ik2b ik2b vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3b if1b if1b vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4b if2b if2b vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.tran 5n 120u 0 {tmax}

.control
set num_threads=1
run
rusage all
meas tran ifinal find i(vma) at=19.5u
meas tran islow find i(vmb) at=119.5u
* window for ik1 at spd = 1
* The design's ik1 is four 5 uA units, 20.3 uA, and the four corners give 14.1 uA (ss_cold) to 20.2 uA
* (ss_hot). The window is half to one and a half times the design's current, so it holds every corner
* with a quarter of margin below and half above, and a reference stuck at zero or far off never enters it
let ilow = 10e-6
let ihigh = 30e-6
* margin of each copy, positive once the current is within 5% of its final value and inside the window
let da = 0.05 - abs(i(vma)/ifinal - 1)
let wa = (i(vma)/ilow - 1 + 1 - i(vma)/ihigh - abs(i(vma)/ilow - 2 + i(vma)/ihigh))/2
let ma = (da + wa - abs(da - wa))/2
let db = 0.05 - abs(i(vmb)/islow - 1)
let wb = (i(vmb)/ilow - 1 + 1 - i(vmb)/ihigh - abs(i(vmb)/ilow - 2 + i(vmb)/ihigh))/2
let mb = (db + wb - abs(db - wb))/2
* time from the supply's 90% point until the margin stays positive; a current settled before that point
* counts as zero, and one that ends outside counts the whole record
let enda = ma[length(ma) - 1]
let endb = mb[length(mb) - 1]
let start_fast_us = 120 - 0.9
let start_slow_us = 120 - 90
if enda > 0
  meas tran seta when ma=0 cross=last
  let start_fast_us = (seta - 0.9u)*1e6
end
if endb > 0
  meas tran setb when mb=0 cross=last
  let start_slow_us = (setb - 90u)*1e6
end
if start_fast_us < 0
  let start_fast_us = 0
end
if start_slow_us < 0
  let start_slow_us = 0
end
let start_us = start_fast_us
if start_slow_us > start_fast_us
  let start_us = start_slow_us
end
let ik_ua = ifinal*1e6
let ik_slow_ua = islow*1e6
print start_us start_fast_us start_slow_us ik_ua ik_slow_ua
.endc
.end
