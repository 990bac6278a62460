* muntrackhold supply power with the full-scale input
.include ../spice/th_top.spice
.include fixture.spice
.param fin={31/(64*tper)}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})
vinp vinp 0 sin({vcm} 0.5 {fin})
vinn vinn 0 sin({vcm} -0.5 {fin})

.options reltol=1e-6
.tran 10p {11*tper} 0 20p

.control
save v(vdd) i(vdd)
run
meas tran supply avg i(vdd) from=60.0345n to=220.1265n
let supply_mw = -supply*v(vdd)[0]*1000
echo "supply_mw = $&supply_mw"
quit
.endc
.end
