* muntrackhold staircase across the differential range
.include ../spice/th_top.spice
.include fixture.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})

* one level a period from the fourth hold, changed 1 ns into each track phase
vinp vinp 0 pwl(0 0.4625
+ {4*tper+1n} 0.4625 {4*tper+1.1n} 0.5875
+ {5*tper+1n} 0.5875 {5*tper+1.1n} 0.7125
+ {6*tper+1n} 0.7125 {6*tper+1.1n} 0.8375
+ {7*tper+1n} 0.8375 {7*tper+1.1n} 0.9625
+ {8*tper+1n} 0.9625 {8*tper+1.1n} 1.0875
+ {9*tper+1n} 1.0875 {9*tper+1.1n} 1.2125
+ {10*tper+1n} 1.2125 {10*tper+1.1n} 1.3375)
vinn vinn 0 pwl(0 1.3375
+ {4*tper+1n} 1.3375 {4*tper+1.1n} 1.2125
+ {5*tper+1n} 1.2125 {5*tper+1.1n} 1.0875
+ {6*tper+1n} 1.0875 {6*tper+1.1n} 0.9625
+ {7*tper+1n} 0.9625 {7*tper+1.1n} 0.8375
+ {8*tper+1n} 0.8375 {8*tper+1.1n} 0.7125
+ {9*tper+1n} 0.7125 {9*tper+1.1n} 0.5875
+ {10*tper+1n} 0.5875 {10*tper+1.1n} 0.4625)

.tran 10p {11*tper+0.5n}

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
