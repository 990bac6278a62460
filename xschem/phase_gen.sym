v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 0 -70 0 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=clk dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=phi_track dir=out}
B 5 87.5 17.5 92.5 22.5 {name=phi_hold dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -65 -6 0 0 0.2 0.2 {}
T {phi_track} 65 -26 0 1 0.2 0.2 {}
T {phi_hold} 65 14 0 1 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 40 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.2 0.2 {}
T {@name} -60 64 0 0 0.2 0.2 {}
