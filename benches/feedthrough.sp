* muntrackhold hold-mode feed-through: a short full-scale sine near Nyquist
.include ../spice/th_top.spice
.include fixture.spice

* 31 cycles in 64 periods, 1 Vpp a side: the input
* moves by up to 1.9 V differential within one hold. Three periods warm up
* the boost capacitors, and the five holds after them are read.
.param fin={31/(64*tper)}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})
vinp vinp 0 sin({vcm} 0.5 {fin})
vinn vinn 0 sin({vcm} -0.5 {fin})

* the time step of the other benches that read a held value
.options reltol=1e-6
.tran 10p {8*tper+0.5n} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(outp) v(outn)
run
linearize
wrdata feedthrough.dat clk vinp vinn outp outn
quit
.endc
.end
