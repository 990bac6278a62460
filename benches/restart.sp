* muntrackhold device stress when the clock starts after a long stop
.include ../spice/th_top.spice
.include fixture.spice
.param stop_high=0 tstart=1n

* The transient starts from the operating point with the supply up and the clock
* stopped, so every node that only the clock refreshes sits at its leakage level.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd*stop_high} {vdd*(1-stop_high)} {tstart} 100p 100p {tper/2-100p} {tper})

* the ends of the input range, 1.0 V differential
vinp vinp 0 1.4
vinn vinn 0 0.4

* the integration of the stress bench
.options method=gear reltol=1e-6
.tran 10p {tstart+2*tper} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata restart_low.dat clk all

alterparam stop_high=1
reset
run
wrdata restart_high.dat clk all
quit
.endc
.end
