* muntrackhold staircase across the differential range
.include ../spice/th_top.spice
.include fixture.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})

* nine levels from -1.0 to +1.0 V differential, one a period from the fourth hold, changed 1 ns into each track phase
vinp vinp 0 pwl(0 0.4
+ {4*tper+1n} 0.4 {4*tper+1.1n} 0.525
+ {5*tper+1n} 0.525 {5*tper+1.1n} 0.65
+ {6*tper+1n} 0.65 {6*tper+1.1n} 0.775
+ {7*tper+1n} 0.775 {7*tper+1.1n} 0.9
+ {8*tper+1n} 0.9 {8*tper+1.1n} 1.025
+ {9*tper+1n} 1.025 {9*tper+1.1n} 1.15
+ {10*tper+1n} 1.15 {10*tper+1.1n} 1.275
+ {11*tper+1n} 1.275 {11*tper+1.1n} 1.4)
vinn vinn 0 pwl(0 1.4
+ {4*tper+1n} 1.4 {4*tper+1.1n} 1.275
+ {5*tper+1n} 1.275 {5*tper+1.1n} 1.15
+ {6*tper+1n} 1.15 {6*tper+1.1n} 1.025
+ {7*tper+1n} 1.025 {7*tper+1.1n} 0.9
+ {8*tper+1n} 0.9 {8*tper+1.1n} 0.775
+ {9*tper+1n} 0.775 {9*tper+1.1n} 0.65
+ {10*tper+1n} 0.65 {10*tper+1.1n} 0.525
+ {11*tper+1n} 0.525 {11*tper+1.1n} 0.4)

.options reltol=1e-6
.tran 10p {12*tper+0.5n} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(outp) v(outn)
run
wrdata func.dat clk vinp vinn outp outn
quit
.endc
.end
