* muntrackhold transistor record of the model bench, 32-point coherent record near Nyquist
.include ../spice/th_top.spice
.include fixture.spice

* 15 cycles in 32 periods, 1 Vpp a side, every harmonic up to the 16th on its
* own bin; three periods warm up, and the 32 holds after them are the record
.param fin={15/(32*tper)}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})
vinp vinp 0 sin({vcm} 0.5 {fin})
vinn vinn 0 sin({vcm} -0.5 {fin})

* reltol 1e-7: at 1e-6 the third harmonic at tt read 0.7 dB off a 1 ps reference
.options reltol=1e-7
.tran 10p {35*tper+0.5n} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(outp) v(outn)
run
* back onto the 10 ps grid, so the record stays small
linearize
wrdata record.dat clk vinp vinn outp outn
quit
.endc
.end
