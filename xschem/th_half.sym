v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 -80 10 -60 10 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 30 -60 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=ck_main dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ck_dummy dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inx dir=in}
T {in} -55 -37 0 0 0.2 0.2 {}
T {out} 35 -37 0 0 0.2 0.2 {}
T {ck_main} -55 3 0 0 0.2 0.2 {}
T {ck_dummy} -55 23 0 0 0.2 0.2 {}
T {vdd} 5 -47 0 0 0.2 0.2 {}
T {vss} 5 33 0 0 0.2 0.2 {}
T {inx} -55 -17 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
