v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {main switch clock} 180 -320 0 0 0.4 0.4 {}
T {dummy switch clock} 180 280 0 0 0.4 0.4 {}
T {enable latch} 180 880 0 0 0.4 0.4 {}
T {Keep both chains identical in stages, sizes and wire loads. The dummy gate must rise
after the main gate falls, and the margin is only the non-overlap less the load difference.} 180 -420 0 0 0.25 0.25 {}
T {The latch is transparent while phi_track is high, so it settles during track
and never passes a change of en into a hold phase.} 180 820 0 0 0.25 0.25 {}
T {wire estimate} 1430 -60 0 0 0.2 0.2 {}
T {wire estimate} 1430 540 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=phi_track}
C {devices/ipin.sym} -300 -150 0 0 {name=p2 lab=phi_hold}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 -50 0 0 {name=p4 lab=ck_main}
C {devices/opin.sym} -300 0 0 0 {name=p5 lab=ck_dummy}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1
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
T {small load on the phase} 140 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=phi_track}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=main_0}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2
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
T {always off, matches M14} 340 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=main_0}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3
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
T {phase on the top device} 140 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=phi_track}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l10 lab=main_0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=main_stack}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4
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
T {always on, matches M16} 340 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l14 lab=main_stack}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5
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
T {fanout 3 to next stage} 540 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=main_0}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=main_1}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6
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
T {fanout 3 to next stage} 540 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=main_0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l22 lab=main_1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7
L=0.15
W=6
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
T {fanout 3 to output stage} 740 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l25 lab=main_1}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 lab=main_2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8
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
T {fanout 3 to output stage} 740 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=main_1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l30 lab=main_2}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M9
L=0.15
W=10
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
T {half of output, 100 fF edge} 940 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l33 lab=main_2}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l35 lab=ck_main}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10
L=0.15
W=5
nf=2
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
T {half of output, 100 fF edge} 940 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 0 0 0 {name=l37 lab=main_2}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l38 lab=ck_main}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M11
L=0.15
W=10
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
T {second half of output} 1140 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l41 lab=main_2}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l43 lab=ck_main}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M12
L=0.15
W=5
nf=2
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
T {second half, below the 7 um model bin} 1140 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l45 lab=main_2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l46 lab=ck_main}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l48 lab=vss}
C {devices/capa.sym} 1400 -100 0 0 {name=Cw_ck_main
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l49 lab=ck_main}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M13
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
T {matches M1} 140 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 400 0 0 {name=l51 lab=phi_hold}
C {devices/lab_pin.sym} 220 370 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l53 lab=dummy_0}
C {devices/lab_pin.sym} 220 400 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M14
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
T {matches M2} 340 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 400 0 0 {name=l55 lab=en_latched}
C {devices/lab_pin.sym} 420 370 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l57 lab=dummy_0}
C {devices/lab_pin.sym} 420 400 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M15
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
T {matches M3} 140 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 600 0 0 {name=l59 lab=phi_hold}
C {devices/lab_pin.sym} 220 570 0 1 {name=l60 lab=dummy_0}
C {devices/lab_pin.sym} 220 630 0 1 {name=l61 lab=dummy_stack}
C {devices/lab_pin.sym} 220 600 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M16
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
T {matches M4} 340 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 600 0 0 {name=l63 lab=en_latched}
C {devices/lab_pin.sym} 420 570 0 1 {name=l64 lab=dummy_stack}
C {devices/lab_pin.sym} 420 630 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M17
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
T {matches M5} 540 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 400 0 0 {name=l67 lab=dummy_0}
C {devices/lab_pin.sym} 620 370 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l69 lab=dummy_1}
C {devices/lab_pin.sym} 620 400 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M18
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
T {matches M6} 540 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 600 0 0 {name=l71 lab=dummy_0}
C {devices/lab_pin.sym} 620 570 0 1 {name=l72 lab=dummy_1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M19
L=0.15
W=6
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
T {matches M7} 740 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 400 0 0 {name=l75 lab=dummy_1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l77 lab=dummy_2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M20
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
T {matches M8} 740 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 600 0 0 {name=l79 lab=dummy_1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l80 lab=dummy_2}
C {devices/lab_pin.sym} 820 630 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M21
L=0.15
W=10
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
T {matches M9} 940 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 400 0 0 {name=l83 lab=dummy_2}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l85 lab=ck_dummy}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M22
L=0.15
W=5
nf=2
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
T {matches M10} 940 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 600 0 0 {name=l87 lab=dummy_2}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l88 lab=ck_dummy}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M23
L=0.15
W=10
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
T {matches M11} 1140 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l91 lab=dummy_2}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l93 lab=ck_dummy}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M24
L=0.15
W=5
nf=2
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
T {matches M12} 1140 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l95 lab=dummy_2}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l96 lab=ck_dummy}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l98 lab=vss}
C {devices/capa.sym} 1400 500 0 0 {name=Cw_ck_dummy
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l99 lab=ck_dummy}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M25
L=0.15
W=0.42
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
T {minimum, latch clock only} 140 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l101 lab=phi_track}
C {devices/lab_pin.sym} 220 970 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l103 lab=track_n}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M26
L=0.15
W=0.42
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
T {minimum, latch clock only} 140 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l105 lab=phi_track}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l106 lab=track_n}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M27
L=0.15
W=0.42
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
T {minimum, static input} 340 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 420 970 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l111 lab=latch_up}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M28
L=0.15
W=0.42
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
T {minimum, settles within track} 540 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l113 lab=track_n}
C {devices/lab_pin.sym} 620 970 0 1 {name=l114 lab=latch_up}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l115 lab=latch_n}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M29
L=0.15
W=0.42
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
T {minimum, settles within track} 540 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l117 lab=phi_track}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l118 lab=latch_n}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l119 lab=latch_down}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M30
L=0.15
W=0.42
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
T {minimum, static input} 340 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l121 lab=en}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l122 lab=latch_down}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M31
L=0.15
W=0.84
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
T {drives one NAND input} 740 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l125 lab=latch_n}
C {devices/lab_pin.sym} 820 970 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l127 lab=en_latched}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M32
L=0.15
W=0.42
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
T {drives one NAND input} 740 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l129 lab=latch_n}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l130 lab=en_latched}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M33
L=0.15
W=0.42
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
T {minimum keeper} 940 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l133 lab=en_latched}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l135 lab=keep_up}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M34
L=0.15
W=0.42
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
T {minimum keeper, off in track} 1140 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l137 lab=phi_track}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l138 lab=keep_up}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l139 lab=latch_n}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M35
L=0.15
W=0.42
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
T {minimum keeper, off in track} 1140 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l141 lab=track_n}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l142 lab=latch_n}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l143 lab=keep_down}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M36
L=0.15
W=0.42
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
T {minimum keeper} 940 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l145 lab=en_latched}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l146 lab=keep_down}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3200 0 0 {name=M37 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor on dummy_1 only. It holds ck_dummy back so that MS and MSA are off before boot_aux draws on CA at ss_cold} 3240 3240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 3200 0 0 {name=l149 lab=dummy_1}
C {devices/lab_pin.sym} 3220 3170 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3220 3230 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3220 3200 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3500 0 0 {name=M38 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor on latch_n only. Without it the falling phi_track edge couples latch_n 0.14 V below ground through M29 and M34 before track_n turns M35 on, and M31 sees 2.12 V at ff_cold; with it 0.07 V} 3240 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 3500 0 0 {name=l153 lab=latch_n}
C {devices/lab_pin.sym} 3220 3470 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 3220 3530 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3220 3500 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3800 0 0 {name=M39 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor on track_n only. The rising phi_track edge couples track_n above vdd through the gate-drain capacitance of M25 and M26 before M26 pulls it down: M26 saw 2.113 V from drain to source at ff_cold with a 2 ps maximum step, 2.097 V at most on any device with it (stress bench, 2 ps and 1 ps alike)} 3240 3840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 3800 0 0 {name=l157 lab=track_n}
C {devices/lab_pin.sym} 3220 3770 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 3220 3830 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3220 3800 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 4100 0 0 {name=M40 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor on main_0, matched by M41 on dummy_0. The phase edges couple the weak NAND output past the rails through the gate-drain capacitance of its devices: dummy_0 stood 0.12 V above vdd at tt, 1.98 V, -40 C, and M18 saw 2.104 V} 3240 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 4100 0 0 {name=lm401 lab=main_0}
C {devices/lab_pin.sym} 3220 4070 0 1 {name=lm402 lab=vss}
C {devices/lab_pin.sym} 3220 4130 0 1 {name=lm403 lab=vss}
C {devices/lab_pin.sym} 3220 4100 0 1 {name=lm404 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 4400 0 0 {name=M41 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M40} 3240 4440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 4400 0 0 {name=lm411 lab=dummy_0}
C {devices/lab_pin.sym} 3220 4370 0 1 {name=lm412 lab=vss}
C {devices/lab_pin.sym} 3220 4430 0 1 {name=lm413 lab=vss}
C {devices/lab_pin.sym} 3220 4400 0 1 {name=lm414 lab=vss}
