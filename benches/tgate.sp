* tgate on-resistance and hold leakage

vsupply vdd 0 {vdd}
vground vss 0 0

* enables: on for sampling, off for each hold
ven en_src 0 dc {vdd} pwl(0 {vdd} 60n {vdd} 61n 0 400n 0 401n {vdd} 460n {vdd} 461n 0
+ 800n 0 801n {vdd} 860n {vdd} 861n 0 1200n 0 1201n {vdd} 1260n {vdd} 1261n 0)
venb enb_src 0 dc 0 pwl(0 0 60n 0 61n {vdd} 400n {vdd} 401n 0 460n 0 461n {vdd}
+ 800n {vdd} 801n 0 860n 0 861n {vdd} 1200n {vdd} 1201n 0 1260n 0 1261n {vdd})
ren en_src en 100
renb enb_src enb 100

* passed level: sample, then hold with 0.4 V across the switch
vlevel a_src 0 dc 0.9 pwl(0 0.9 70n 0.9 71n 0.5 400n 0.5 401n 0.9 470n 0.9 471n 1.3
+ 800n 1.3 801n 0.5 870n 0.5 871n 0.9 1200n 0.9 1201n 1.3 1270n 1.3 1271n 0.9)
ra a_src a 100

x1 a b en enb vdd vss tgate
vhold b b_hold 0
chold b_hold vss 1p

* test current for the on-resistance, removed for the hold
itest b vss dc 1u

.option num_threads=1 reltol=1e-6 vntol=1e-9 abstol=1e-16 chgtol=1e-20

.control
set num_threads=1

dc vlevel 0.5 1.3 0.01
let ron = (v(a) - v(b)) / 1u
let ron_max_kohm = vecmax(ron) / 1k
print ron_max_kohm

alter itest dc = 0
tran 0.1n 1600n 0 1600n
rusage all
meas tran charge1 integ i(vhold) from=80n to=330n
meas tran charge2 integ i(vhold) from=480n to=730n
meas tran charge3 integ i(vhold) from=880n to=1130n
meas tran charge4 integ i(vhold) from=1280n to=1530n
let charge = vector(4)
let charge[0] = abs(charge1)
let charge[1] = abs(charge2)
let charge[2] = abs(charge3)
let charge[3] = abs(charge4)
let leak_mv = vecmax(charge) / 1p * 1k
print leak_mv
.endc

.end
