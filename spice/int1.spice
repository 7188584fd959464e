* int1: first integrator, gain 0.25, samples in p1 and transfers in p2

.subckt int1 inp inn s1p s1n vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b pre2 pre2b en2
+ d1p d1pb d1z d1zb d1m d1mb rst rstb spd spdb ik ibf vdd vss

* sampling capacitors, 1 pF, bottom plate on the driven side
xcsp rpp lpp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcsn rpn lpn sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* integrating capacitors, 4 pF
xcip vxp vop sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1
xcin vxn von sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1

* input sampling
* two gates in parallel keep the 1 pF settling within a few percent of the phase at ss_cold
xsipa lpp inp p1 p1b vdd vss tgate
xsipb lpp inp p1 p1b vdd vss tgate
xsina lpn inn p1 p1b vdd vss tgate
xsinb lpn inn p1 p1b vdd vss tgate
xsrp rpp vcm p1e p1eb vdd vss tgate
xsrn rpn vcm p1e p1eb vdd vss tgate

* transfer
* the transfer and dac switches in series set the sampling branch's time constant with cs in series with
* ci, 0.8 pf: four-times switches keep it near 2.3 ns at ss_cold, so it has settled before the crossing
xsxp rpp vxp p2 p2b vdd vss tgate_wide
xsxn rpn vxn p2 p2b vdd vss tgate_wide

* feedback dac on the sampling capacitors
xdpp lpp vrefp d1p d1pb vdd vss tgate_wide
xdzp lpp vcm d1z d1zb vdd vss tgate_wide
xdmp lpp vrefn d1m d1mb vdd vss tgate_wide
xdpn lpn vrefn d1p d1pb vdd vss tgate_wide
xdzn lpn vcm d1z d1zb vdd vss tgate_wide
xdmn lpn vrefp d1m d1mb vdd vss tgate_wide

* preset, 1.3 pF each side in under 4 ns
xprpa vop vrefn pre2 pre2b vdd vss tgate
xprpb vop vrefn pre2 pre2b vdd vss tgate
xprpc vop vrefn pre2 pre2b vdd vss tgate
xprna von vrefp pre2 pre2b vdd vss tgate
xprnb von vrefp pre2 pre2b vdd vss tgate
xprnc von vrefp pre2 pre2b vdd vss tgate

* clear
* wide, so ci's 4 pf empties within one p1 at 8 mhz and ss_cold, where a plain switch left about 10% of
* the last step for the next transfer
xclp vxp vop rst rstb vdd vss tgate_wide
xcln vxn von rst rstb vdd vss tgate_wide

* switch s to the next stage
xsopa vop s1p se seb vdd vss tgate
xsopb vop s1p se seb vdd vss tgate
xsona von s1n se seb vdd vss tgate
xsonb von s1n se seb vdd vss tgate

xcore vxp vxn vop von vcm vrefp vrefn pre2 ce ceb le leb p2 p2b p1 p1b spd spdb k1 ik ibf vdd vss ge geb cbsc_core
xctl k1 pre2 en2 p2 ce ceb se seb le leb ge geb vdd vss xfer_ctl

* wire estimates
cwxp vxp vss 20f
cwxn vxn vss 20f
cwop vop vss 30f
cwon von vss 30f
cwlp lpp vss 15f
cwln lpn vss 15f
cwrp rpp vss 10f
cwrn rpn vss 10f
cwsp s1p vss 20f
cwsn s1n vss 20f
.ends int1
