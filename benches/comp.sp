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

* reltol 1e-6 with a 20 ps maximum step reads the held error within 2 uV of a 1 ps
* reference; the error is set by the Newton tolerance more than by the step
.options reltol=1e-6
.tran 10p {10*tper+0.5n} 0 20p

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
