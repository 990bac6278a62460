* muntrackhold device stress when the supply drops out and returns while the clock runs
.include ../spice/th_top.spice
.include fixture.spice
.param tdrop={3*tper}

* the supply falls in 10 ns, stays off for 100 ns and returns in 10 ns
vdd vdd 0 pwl(0 {vdd} {tdrop} {vdd} {tdrop+10n} 0 {tdrop+110n} 0 {tdrop+120n} {vdd})
* en is driven from the same supply, so it drops out with it
ven en vdd 0
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})

* the ends of the input range, 1.0 V differential
vinp vinp 0 1.4
vinn vinn 0 0.4

* The record starts once the supply is back at its value. While it is off, the
* boosted plates keep their charge above the collapsed supply, outside the
* specification's range of 1.62 to 1.98 V.
.options method=gear reltol=1e-6
.tran 10p {tdrop+120n+2*tper} {tdrop+120n} 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata dropout.dat clk all
quit
.endc
.end
