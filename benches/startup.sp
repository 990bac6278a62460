* muntrackhold start-up from a supply ramp
.include ../spice/th_top.spice
.include fixture.spice
.param vdiff=0.5

* supply from 0 V, clock running from the start
vdd vdd 0 pwl(0 0 {tper} {vdd})
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})
vinp vinp 0 {vcm+vdiff/2}
vinn vinn 0 {vcm-vdiff/2}

.options reltol=1e-6
.tran 10p {6*tper+0.5n} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(outp) v(outn) v(vdd)
run
let vdd = v(vdd)
wrdata startup.dat clk vinp vinn outp outn vdd
quit
.endc
.end
