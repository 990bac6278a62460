* muntrackhold track settling after a 2 V differential step
.include ../spice/th_top.spice
.include fixture.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})

* steps 0.1 ns into the fourth and sixth track phases
vinp vinp 0 pwl(0 0.4 {3*tper+0.1n} 0.4 {3*tper+0.2n} 1.4 {5*tper+0.1n} 1.4 {5*tper+0.2n} 0.4)
vinn vinn 0 pwl(0 1.4 {3*tper+0.1n} 1.4 {3*tper+0.2n} 0.4 {5*tper+0.1n} 0.4 {5*tper+0.2n} 1.4)

.options reltol=1e-6
.tran 10p {5.5*tper+0.5n} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(outp) v(outn)
run
wrdata settle.dat clk vinp vinn outp outn
quit
.endc
.end
