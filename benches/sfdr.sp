* muntrackhold sfdr, 64-point coherent record near Nyquist
.include ../spice/th_top.spice
.include fixture.spice

* 31 cycles in 64 periods, 1 Vpp a side
.param fin={31/(64*tper)}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})
vinp vinp 0 sin({vcm} 0.5 {fin})
vinn vinn 0 sin({vcm} -0.5 {fin})

.tran 10p {68*tper+0.5n} 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(outp) v(outn)
run
* back onto the 10 ps grid, so the record stays small
linearize
wrdata sfdr.dat clk vinp vinn outp outn
quit
.endc
.end
