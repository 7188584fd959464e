* int2: second integrator, gain 0.25 on int1 and 1/16 on the dac, transfers in p1

.subckt int2 s1p s1n o2p o2n vcm vrefp vrefn p1 p1b p2 p2b pre1 pre1b en1
+ d2p d2pb d2z d2zb d2m d2mb rst rstb spd spdb ik ibf vdd vss

* sampling capacitors, 0.25 pF, loaded on int1 through its switch s
xcsp rpp s1p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcsn rpn s1n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1

* dac capacitors, 62.5 fF
xcdp rpp bdp sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 MF=1 m=1
xcdn rpn bdn sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 MF=1 m=1

* integrating capacitors, 1 pF
xcip vxp o2p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcin vxn o2n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* input plates to vcm while transferring
xslp s1p vcm p1 p1b vdd vss tgate
xsln s1n vcm p1 p1b vdd vss tgate

* top plates
xsrp rpp vcm p2 p2b vdd vss tgate
xsrn rpn vcm p2 p2b vdd vss tgate
xsxp rpp vxp p1 p1b vdd vss tgate
xsxn rpn vxn p1 p1b vdd vss tgate

* dac plates, parked at vcm in p2
xbzp bdp vcm p2 p2b vdd vss tgate
xbzn bdn vcm p2 p2b vdd vss tgate
xdpp bdp vrefp d2p d2pb vdd vss tgate
xdzp bdp vcm d2z d2zb vdd vss tgate
xdmp bdp vrefn d2m d2mb vdd vss tgate
xdpn bdn vrefn d2p d2pb vdd vss tgate
xdzn bdn vcm d2z d2zb vdd vss tgate
xdmn bdn vrefp d2m d2mb vdd vss tgate

* preset
xprpa o2p vrefn pre1 pre1b vdd vss tgate
xprpb o2p vrefn pre1 pre1b vdd vss tgate
xprna o2n vrefp pre1 pre1b vdd vss tgate
xprnb o2n vrefp pre1 pre1b vdd vss tgate

* clear
xclp vxp o2p rst rstb vdd vss tgate
xcln vxn o2n rst rstb vdd vss tgate

xcore vxp vxn o2p o2n vcm vrefp vrefn pre1 ce ceb le leb p1 p1b p2 p2b spd spdb k1 ik ibf vdd vss ge geb cbsc_core
xctl k1 pre1 en1 p1 ce ceb se seb le leb ge geb vdd vss xfer_ctl

* wire estimates
cwxp vxp vss 15f
cwxn vxn vss 15f
cwop o2p vss 30f
cwon o2n vss 30f
cwrp rpp vss 10f
cwrn rpn vss 10f
cwbp bdp vss 5f
cwbn bdn vss 5f
.ends int2
