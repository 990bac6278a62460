v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {track side} 180 -320 0 0 0.4 0.4 {}
T {hold side} 180 280 0 0 0.4 0.4 {}
T {The NAND outputs feed each other directly. Non-overlap is one NAND fall into the MOS load,
whose capacitance drops with a high threshold and so offsets the slow corners.} 180 -420 0 0 0.25 0.25 {}
T {wire estimate} 1430 -60 0 0 0.2 0.2 {}
T {wire estimate} 1430 540 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -300 -150 0 0 {name=p2 lab=phi_track}
C {devices/opin.sym} -300 -100 0 0 {name=p3 lab=phi_hold}
C {devices/iopin.sym} -300 -50 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {fast release of the delay node} 140 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=hold_n}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=track_n}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {short clock to phase delay} 340 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=track_n}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {sets non-overlap with M5} 140 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=hold_n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l10 lab=track_n}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=track_stack}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {matches M3 in the stack} 340 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l14 lab=track_stack}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5
L=1.8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {MOS load, about 30 fF, sets non-overlap} 540 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=track_n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M6
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {light load on the delay node} 740 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 lab=track_n}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l23 lab=track_1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7
L=0.15
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {light load on the delay node} 740 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l25 lab=track_n}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l26 lab=track_1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M8
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {fanout 3 to output stage} 940 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l29 lab=track_1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l31 lab=track_2}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {fanout 3 to output stage} 940 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 0 0 0 {name=l33 lab=track_1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l34 lab=track_2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {two drivers blocks and wire, about 20 fF} 1140 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l37 lab=track_2}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l39 lab=phi_track}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {two drivers blocks and wire, about 20 fF} 1140 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l41 lab=track_2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l42 lab=phi_track}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 1400 -100 0 0 {name=Cw_phi_track
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l45 lab=phi_track}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {small load on the clock pin} -60 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 400 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 20 370 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=clk_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13
L=0.15
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {small load on the clock pin} -60 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 20 570 0 1 {name=l52 lab=clk_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M14
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mirror of M1} 140 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 400 0 0 {name=l55 lab=track_n}
C {devices/lab_pin.sym} 220 370 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l57 lab=hold_n}
C {devices/lab_pin.sym} 220 400 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M15
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mirror of M2} 340 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 400 0 0 {name=l59 lab=clk_n}
C {devices/lab_pin.sym} 420 370 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l61 lab=hold_n}
C {devices/lab_pin.sym} 420 400 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M16
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mirror of M3} 140 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 600 0 0 {name=l63 lab=track_n}
C {devices/lab_pin.sym} 220 570 0 1 {name=l64 lab=hold_n}
C {devices/lab_pin.sym} 220 630 0 1 {name=l65 lab=hold_stack}
C {devices/lab_pin.sym} 220 600 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M17
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mirror of M4} 340 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 600 0 0 {name=l67 lab=clk_n}
C {devices/lab_pin.sym} 420 570 0 1 {name=l68 lab=hold_stack}
C {devices/lab_pin.sym} 420 630 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M18
L=1.8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mirror of M5} 540 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 600 0 0 {name=l71 lab=hold_n}
C {devices/lab_pin.sym} 620 570 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 620 630 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M19
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mirror of M6} 740 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 400 0 0 {name=l75 lab=hold_n}
C {devices/lab_pin.sym} 820 370 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l77 lab=hold_1}
C {devices/lab_pin.sym} 820 400 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M20
L=0.15
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mirror of M7} 740 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 600 0 0 {name=l79 lab=hold_n}
C {devices/lab_pin.sym} 820 570 0 1 {name=l80 lab=hold_1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M21
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mirror of M8} 940 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 400 0 0 {name=l83 lab=hold_1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l85 lab=hold_2}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mirror of M9} 940 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 600 0 0 {name=l87 lab=hold_1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l88 lab=hold_2}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M23
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mirror of M10} 1140 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l91 lab=hold_2}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l93 lab=phi_hold}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M24
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mirror of M11} 1140 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l95 lab=hold_2}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l96 lab=phi_hold}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l98 lab=vss}
C {devices/capa.sym} 1400 500 0 0 {name=Cw_phi_hold
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l99 lab=phi_hold}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M25 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor on the NAND stack node. While the supply is off the running clock leaves the floating stack node 0.12 V below ground through the channel charge of M4, and once the supply is back M3 saw 2.10 V until the next rising clock} 1640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=lm251 lab=track_stack}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lm252 lab=vss}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=lm253 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=lm254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M26 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of M25} 1640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 300 0 0 {name=lm261 lab=hold_stack}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lm262 lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lm263 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lm264 lab=vss}
