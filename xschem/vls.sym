v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 300 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vinx dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vg dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=vrefp dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vrefn dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=le dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=leb dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=ps dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=psb dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=spd dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=spdb dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=bp dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=vdd dir=inout}
B 5 -82.5 237.5 -77.5 242.5 {name=vss dir=inout}
B 5 -82.5 257.5 -77.5 262.5 {name=ge dir=in}
B 5 -82.5 277.5 -77.5 282.5 {name=geb dir=in}
T {@symname} -50 -15 0 0 0.2 0.2 {}
T {@name} -50 285 0 0 0.2 0.2 {}
