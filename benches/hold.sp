* muntrackhold hold error and edge order at 0.5 V differential; the edges bench takes the edge
* order at 1.0 V, so the mismatch samples, which read only the held error, run one level
.include ../spice/th_top.spice
.include ../build/netlist/phase_gen.spice
.include ../build/netlist/drivers.spice
.include fixture.spice
.param vdiff=0.5

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk vclk 0 pulse({vdd} 0 {tper/2} 100p 100p {tper/2-100p} {tper})
vinp vinp 0 {vcm+vdiff/2}
vinn vinn 0 {vcm-vdiff/2}

* reltol 1e-6 with a 20 ps maximum step reads the held error within 2 uV of a 1 ps
* reference; the error is set by the Newton tolerance more than by the step
.options reltol=1e-6
.tran 10p {4*tper+0.5n} 0 20p

* the boot_aux bottom plate is probed by its th_half net name, aux_bot, which the schematic and the extracted th_half share
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(vinp) v(vinn) v(inp) v(inn) v(outp) v(outn) v(xth.xhalfp.g_main) v(xth.xhalfn.g_main) v(xth.xhalfp.g_dummy) v(xth.xhalfn.g_dummy) v(xth.xhalfp.aux) v(xth.xhalfn.aux) v(xth.xhalfp.aux_bot) v(xth.xhalfn.aux_bot)
run
let gmainp = v(xth.xhalfp.g_main)
let gmainn = v(xth.xhalfn.g_main)
let gdummyp = v(xth.xhalfp.g_dummy)
let gdummyn = v(xth.xhalfn.g_dummy)
let auxp = v(xth.xhalfp.aux)
let auxn = v(xth.xhalfn.aux)
let botp = v(xth.xhalfp.aux_bot)
let botn = v(xth.xhalfn.aux_bot)
wrdata hold.dat clk vinp vinn outp outn inp inn gmainp gmainn gdummyp gdummyn auxp auxn botp botn

quit
.endc
.end
