v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} 40 -420 0 0 0.3 0.3 {}
T {clock doubler} 300 -420 0 0 0.3 0.3 {}
T {boost capacitor and charging} 700 -420 0 0 0.3 0.3 {}
T {gate switch} 1100 -420 0 0 0.3 0.3 {}
T {discharge} 1500 -420 0 0 0.3 0.3 {}
C {ipin.sym} 40 -500 0 0 {name=p1 lab=clk}
C {iopin.sym} 40 -470 0 0 {name=p2 lab=s}
C {opin.sym} 200 -500 0 0 {name=p3 lab=g}
C {iopin.sym} 200 -470 0 0 {name=p4 lab=vdd}
C {iopin.sym} 320 -470 0 0 {name=p5 lab=vss}
C {opin.sym} 320 -500 0 0 {name=p6 lab=bot}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MINVP W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nmos for equal edges} 140 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=MINVN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the bottom-plate switch, the discharge gate and the doubler; fast so the gate fall is steep} 140 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -180 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 120 -210 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 120 -150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -180 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -300 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
T {about 43 fF lifts d1 by about 0.75 vdd against its load, the 4 um pair included} 370 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -330 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 340 -270 0 1 {name=l10 lab=clkb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -180 0 0 {name=C2 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
T {mirror of C1} 370 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -210 0 1 {name=l11 lab=d2}
C {lab_pin.sym} 340 -150 0 1 {name=l12 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 340 -60 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 um, so that at the first edge after a long clock stop it refills the falling node before the rising one is a full lift above it} 380 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -60 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 360 -90 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 360 -30 0 1 {name=l15 lab=d1}
C {lab_pin.sym} 360 -60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of M1} 380 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 60 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 360 30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 360 90 0 1 {name=l19 lab=d2}
C {lab_pin.sym} 360 60 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 180 0 0 {name=MKEEP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds d1 at vdd less a threshold while the clock is stopped, where it would leak to 0.1 V and the first edge would pull it a supply below ground. Standard threshold, minimum size: a low-threshold keeper sat higher and took MCHG to 2.11 V at the first edge at 1.98 V, 125 C} 380 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 180 0 0 {name=lk1 lab=vdd}
C {lab_pin.sym} 360 150 0 1 {name=lk2 lab=vdd}
C {lab_pin.sym} 360 210 0 1 {name=lk3 lab=d1}
C {lab_pin.sym} 360 180 0 1 {name=lk4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MKEEP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of MKEEP1} 380 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 300 0 0 {name=lk5 lab=vdd}
C {lab_pin.sym} 360 270 0 1 {name=lk6 lab=vdd}
C {lab_pin.sym} 360 330 0 1 {name=lk7 lab=d2}
C {lab_pin.sym} 360 300 0 1 {name=lk8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MPRE W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds top near vdd - vt at power-up, so the first doubled gate stays under 2.1 V; minimum size} 740 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -300 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l23 lab=top}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=MCHG W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {refills the boost capacitor well inside the track phase. 3 um, so that top follows the doubled gate at the first edge after the supply returns: at 2 um MCHG saw 2.10 V from gate to source there at ss, 1.98 V, 125 C} 740 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -180 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 720 -210 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 720 -150 0 1 {name=l27 lab=top}
C {lab_pin.sym} 720 -180 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -40 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {20 um side, about 0.8 pF, so the dummy gate swings far enough above out that its charge holds against the wiring on g_dummy and the bottom plate} 730 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -70 0 1 {name=l29 lab=top}
C {lab_pin.sym} 700 -10 0 1 {name=l30 lab=bot}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MBOT W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds the bottom plate while charging. 2 um, so that it holds the plate when MP drains the boost capacitor into the discharge path at turn-off: at 1 um the plate fell to -0.16 V and MBOT saw 2.12 V from gate to drain at ff, 1.98 V, 125 C} 740 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 100 0 0 {name=l31 lab=clkb}
C {lab_pin.sym} 720 70 0 1 {name=l32 lab=bot}
C {lab_pin.sym} 720 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half of the main cell for half the gate load, so the dummy edge follows the main one; well on the boosted plate} 1140 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -300 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 1120 -330 0 1 {name=l36 lab=top}
C {lab_pin.sym} 1120 -270 0 1 {name=l37 lab=g}
C {lab_pin.sym} 1120 -300 0 1 {name=l38 lab=top}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper, holds pg on the plate while g is low and loses to MKICK. Short channel, so that pg rises to the plate as soon as g falls at turn-off: a 0.42/1 keeper let g drag the floating pg 0.24 V below ground, on the drains of MKICK and MREL} 1140 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -180 0 0 {name=l39 lab=g}
C {lab_pin.sym} 1120 -210 0 1 {name=l40 lab=top}
C {lab_pin.sym} 1120 -150 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 1120 -180 0 1 {name=l42 lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MKICK W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls pg to the bottom plate once MDIS has let go of g, so MP never drains the boost capacitor into the discharge path. Wins against the keeper at half its width, or with a keeper of twice its width, at every corner and level of the schematic} 1140 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -60 0 0 {name=l43 lab=clkd}
C {lab_pin.sym} 1120 -90 0 1 {name=l44 lab=pg}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=bot}
C {lab_pin.sym} 1120 -60 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MREL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reliability device, keeps pg on the bottom plate so MP sees only the boost voltage} 1140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 60 0 0 {name=l47 lab=g}
C {lab_pin.sym} 1120 30 0 1 {name=l48 lab=pg}
C {lab_pin.sym} 1120 90 0 1 {name=l49 lab=bot}
C {lab_pin.sym} 1120 60 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=MBIN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {puts the bottom plate on the aux node; small, it loads CA} 1140 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 180 0 0 {name=l51 lab=g}
C {lab_pin.sym} 1120 150 0 1 {name=l52 lab=bot}
C {lab_pin.sym} 1120 210 0 1 {name=l53 lab=s}
C {lab_pin.sym} 1120 180 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MCAS W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode at vdd keeps MDIS within vdd; the dummy gate only needs to be low by the next hold} 1540 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -300 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 -330 0 1 {name=l56 lab=g}
C {lab_pin.sym} 1520 -270 0 1 {name=l57 lab=dis}
C {lab_pin.sym} 1520 -300 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=MDIS W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same width as MCAS} 1540 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -180 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 1520 -210 0 1 {name=l60 lab=dis}
C {lab_pin.sym} 1520 -150 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1520 -180 0 1 {name=l62 lab=vss}
T {kick delay} 40 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MINVDP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives MKICKD only} 140 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 540 0 0 {name=l89 lab=clkb}
C {lab_pin.sym} 120 510 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 120 570 0 1 {name=l91 lab=clkd}
C {lab_pin.sym} 120 540 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MINVDN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives MKICKD only} 140 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 660 0 0 {name=l93 lab=clkb}
C {lab_pin.sym} 120 630 0 1 {name=l94 lab=clkd}
C {lab_pin.sym} 120 690 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 120 660 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MBON W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feeds the bottom plate from the aux node until MBIN conducts, so the plate stays near ground while g draws its charge and at turn-off. Minimum size, so that the plate follows the aux node only after MKICK has pulled pg down: at 2 um MBON lifted the plate ahead of the kick and the keeper won on two of 30 mismatch seeds of the schematic} 1340 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 60 0 0 {name=l97 lab=clkd}
C {lab_pin.sym} 1320 30 0 1 {name=l98 lab=bot}
C {lab_pin.sym} 1320 90 0 1 {name=l99 lab=s}
C {lab_pin.sym} 1320 60 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MLIFT W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lifts g toward vdd - vt from the supply while MP turns on, so MP never holds the whole boosted level and CA gives less charge to g; 5 um keeps MP under 2.1 V at ff and 125 C, wider moves k a_aux} 1340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -60 0 0 {name=l101 lab=clkd}
C {lab_pin.sym} 1320 -90 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1320 -30 0 1 {name=l103 lab=g}
C {lab_pin.sym} 1320 -60 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MCLKB W=3 L=1 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitor on clkb. The rising ck_dummy couples clkb 0.11 V above vdd through the gate-drain capacitance of MINVP and MINVN before MINVN conducts, and at 1.98 V every device on clkb saw up to 2.12 V; it also slows the discharge at turn-off, so MCAS holds less of the boosted level} 140 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 800 0 0 {name=lcb1 lab=clkb}
C {devices/lab_pin.sym} 120 770 0 1 {name=lcb2 lab=vss}
C {devices/lab_pin.sym} 120 830 0 1 {name=lcb3 lab=vss}
C {devices/lab_pin.sym} 120 800 0 1 {name=lcb4 lab=vss}
