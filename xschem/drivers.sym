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
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=phi_track dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=phi_hold dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ck_main dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ck_dummy dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {phi_track} -75 -46 0 0 0.2 0.2 {}
T {phi_hold} -75 -6 0 0 0.2 0.2 {}
T {en} -75 34 0 0 0.2 0.2 {}
T {ck_main} 75 -26 0 1 0.2 0.2 {}
T {ck_dummy} 75 14 0 1 0.2 0.2 {}
T {vdd} 4 -66 0 0 0.2 0.2 {}
T {vss} 4 50 0 0 0.2 0.2 {}
T {@symname} -70 -100 0 0 0.2 0.2 {}
T {@name} -70 74 0 0 0.2 0.2 {}
