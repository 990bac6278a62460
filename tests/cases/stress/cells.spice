* The cells of bench stress
.subckt top in out ck vdd vss
xcore in out ck vdd vss core
c1 out vss 1p
.ends

.subckt core a y g vdd vss
xmn y g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmp y gb vdd nw
+ sky130_fd_pr__pfet_01v8_lvt w = 2 l = 0.35
xcap y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rbody nw vdd 1k
xinv g gb vdd vss inv
.ends

.subckt inv in out vdd vss
r1 in out 1k
.ends
