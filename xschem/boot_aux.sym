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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=s dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=g dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=bot dir=out}
T {clk} -55 -27 0 0 0.2 0.2 {}
T {s} -55 13 0 0 0.2 0.2 {}
T {g} 45 -7 0 0 0.2 0.2 {}
T {bot} 35 23 0 0 0.2 0.2 {}
T {vdd} 5 -47 0 0 0.2 0.2 {}
T {vss} 5 33 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
