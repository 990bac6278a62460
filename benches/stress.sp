* muntrackhold device stress from power-up, steps and the full-scale sine
.include ../spice/th_top.spice
.include fixture.spice
.param fin={31/(64*tper)}

* supply ramp with the clock idle high, so the first edges meet empty boost capacitors
vdd vdd 0 pwl(0 0 5n {vdd})
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {1.5*tper} 100p 100p {tper/2-100p} {tper})

* 2 V differential step both ways, then the sine from the eighth period
vstepp stepp 0 pwl(0 0.4 {4*tper+0.1n} 0.4 {4*tper+0.2n} 1.4 {6*tper+0.1n} 1.4 {6*tper+0.2n} 0.4 {8*tper} 0.4 {8*tper+0.1n} 0.9)
vstepn stepn 0 pwl(0 1.4 {4*tper+0.1n} 1.4 {4*tper+0.2n} 0.4 {6*tper+0.1n} 0.4 {6*tper+0.2n} 1.4 {8*tper} 1.4 {8*tper+0.1n} 0.9)
vsinp vinp stepp sin(0 0.5 {fin} {8*tper+0.1n})
vsinn vinn stepn sin(0 -0.5 {fin} {8*tper+0.1n})

* gear with reltol 1e-6 and a 20 ps maximum step reads the kicks past the rails within
* 1 mV and the junction figure within 0.1 % of a 1 ps trapezoidal reference
.options method=gear reltol=1e-6
.tran 10p {12*tper} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
meas tran auxlow find v(xth.xhalfp.aux) at=79.846n
let aux_mv = auxlow*1000
echo "aux_mv = $&aux_mv"
wrdata stress.dat clk all
quit
.endc
.end
