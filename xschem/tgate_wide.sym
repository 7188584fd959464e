v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -30 30 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=enb dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
T {@name} -25 -25 0 0 0.2 0.2 {}
T {@symname} -25 10 0 0 0.15 0.15 {}
