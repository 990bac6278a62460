* muntrackhold compensation, dummies enabled and disabled
.include ../spice/th_top.spice
.include fixture.spice
.param enable=1

vdd vdd 0 {vdd}
ven en 0 {vdd*enable}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})

* 0.5 V differential for four holds, then 0.25 V and 1.0 V for three holds each
vinp vinp 0 pwl(0 1.15
+ {4*tper+1n} 1.15 {4*tper+1.1n} 1.025
+ {7*tper+1n} 1.025 {7*tper+1.1n} 1.4)
vinn vinn 0 pwl(0 0.65
+ {4*tper+1n} 0.65 {4*tper+1.1n} 0.775
+ {7*tper+1n} 0.775 {7*tper+1.1n} 0.4)

* 2 ps steps, because the held error is a small difference of two pedestals and a
* 10 ps step left up to 0.7 mV of integration error at ff_cold
.tran 10p {10*tper+0.5n} 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(outp) v(outn)
run
wrdata comp_on.dat clk vinp vinn outp outn

* en is static, so the second run starts from an operating point with en low
alterparam enable=0
reset
run
wrdata comp_off.dat clk vinp vinn outp outn
quit
.endc
.end
