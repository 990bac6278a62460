* stress case
.lib /nonexistent/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.param vdd=1.8
vdd vdd 0 {vdd}
vin inp 0 0.9
vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 9.9n 20n)
xth inp outp clk vdd 0 top
.control
tran 10p 50n
wrdata stress.dat clk all
.endc
.end
