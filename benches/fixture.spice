* muntrackhold bench fixture
.param tper=20.0115n vcm=0.9

* source impedances
rinp vinp inp 50
rinn vinn inn 50
rclk vclk clk 50

xth inp inn outp outn clk en vdd vss th_top
vss vss 0 0

* comparator input estimates
xcmpp tail outp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpn tail outn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail 0 0.3
