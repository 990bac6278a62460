v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -500 0 0 {name=p1 lab=in}
C {opin.sym} 200 -500 0 0 {name=p2 lab=out}
C {ipin.sym} 40 -470 0 0 {name=p3 lab=ck_main}
C {ipin.sym} 40 -440 0 0 {name=p4 lab=ck_dummy}
C {iopin.sym} 200 -470 0 0 {name=p5 lab=vdd}
C {iopin.sym} 200 -440 0 0 {name=p6 lab=vss}
C {ipin.sym} 40 -410 0 0 {name=p7 lab=inx}
T {main track and hold} 40 -380 0 0 0.3 0.3 {}
C {boot_main.sym} 160 -240 0 0 {name=xbm}
C {lab_pin.sym} 80 -260 0 0 {name=l1 lab=ck_main}
C {lab_pin.sym} 80 -220 0 0 {name=l2 lab=in}
C {lab_pin.sym} 240 -240 0 1 {name=l3 lab=g_main}
C {lab_pin.sym} 160 -310 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 160 -170 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=MS W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 um halves the pedestal of 40 um and with it the corner spread of the held error; about 60 ohm at tt, 5 um fingers} 540 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -240 0 0 {name=l6 lab=g_main}
C {lab_pin.sym} 520 -270 0 1 {name=l7 lab=in}
C {lab_pin.sym} 520 -210 0 1 {name=l8 lab=out}
C {lab_pin.sym} 520 -240 0 1 {name=l9 lab=vss}
T {body on the substrate, a body on in would forward-bias the drain in hold} 540 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=MSR W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of MS, always off, from the other half's input: each held node then sees both inputs through the same off capacitance, so the feed-through of a hold cancels in the differential} 740 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -240 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 -270 0 1 {name=l28 lab=inx}
C {lab_pin.sym} 720 -210 0 1 {name=l29 lab=out}
C {lab_pin.sym} 720 -240 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MD W=13 L=0.15 nf=2 mult=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy, source and drain both on out. 13 um: with the replica MSR, the kick that the other half puts on its input at the edge no longer reaches the held differential, so the main error grew by a quarter and the dummy with it (10 um left 24 % at tt)} 540 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -80 0 0 {name=l10 lab=g_dummy}
C {lab_pin.sym} 520 -110 0 1 {name=l11 lab=out}
C {lab_pin.sym} 520 -50 0 1 {name=l12 lab=out}
C {lab_pin.sym} 520 -80 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -240 0 0 {name=CH model=cap_mim_m3_1 W=24.35 L=24.35 MF=1 spiceprefix=X}
T {1.2 pF sampling capacitor, bottom plate grounded} 930 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -270 0 1 {name=l14 lab=out}
C {lab_pin.sym} 900 -210 0 1 {name=l15 lab=vss}
T {auxiliary track and hold} 40 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MSA W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {time constant of MS scaled by CA over CH, on the same gate as MS} 540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 100 0 0 {name=l16 lab=g_main}
C {lab_pin.sym} 520 70 0 1 {name=l17 lab=in}
C {lab_pin.sym} 520 130 0 1 {name=l18 lab=aux}
C {lab_pin.sym} 520 100 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CA model=cap_mim_m3_1 W=10.34 L=10.34 MF=1 spiceprefix=X}
T {0.22 pF auxiliary capacitor} 930 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 1 {name=l20 lab=aux}
C {lab_pin.sym} 900 130 0 1 {name=l21 lab=vss}
C {boot_aux.sym} 160 220 0 0 {name=xba}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=ck_dummy}
C {lab_pin.sym} 80 240 0 0 {name=l23 lab=aux}
C {lab_pin.sym} 240 220 0 1 {name=l24 lab=g_dummy}
C {lab_pin.sym} 160 150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 160 290 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 240 250 0 1 {name=l31 lab=aux_bot}
T {the bottom plate of boot_aux, named here so that a bench probes it by one name in the schematic and in the extracted th_half} 260 260 0 0 0.2 0.2 {}
