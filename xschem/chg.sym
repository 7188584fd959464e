v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vg dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=von dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vop dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=ce dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ceb dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=vrefp dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=vrefn dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=pre dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=vdd dir=inout}
B 5 -82.5 177.5 -77.5 182.5 {name=vss dir=inout}
T {@symname} -50 -15 0 0 0.2 0.2 {}
T {@name} -50 185 0 0 0.2 0.2 {}
