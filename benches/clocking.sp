clocking: phase generator and switch drivers

.param tclk=20.0115n

.options reltol=1e-6

vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

* clock starts high (track) so that the latches power up transparent
vclock clk_source 0 pulse({vdd} 0 {tclk/2-50p} 100p 100p {tclk/2-100p} {tclk})
rclock clk_source clk 50

xphase clk phi_track phi_hold vdd vss phase_gen
xdrvp phi_track phi_hold en ck_main_p ck_dummy_p vdd vss drivers
xdrvn phi_track phi_hold en ck_main_n ck_dummy_n vdd vss drivers

* estimated clock input loads of the main and auxiliary bootstrap cells
cload_main_p ck_main_p vss 100f
cload_main_n ck_main_n vss 100f
cload_dummy_p ck_dummy_p vss 60f
cload_dummy_n ck_dummy_n vss 60f

.csparam supply_v={vdd}
.csparam clock_period={tclk}

.control
set num_threads=1
save v(clk) v(phi_track) v(phi_hold) v(ck_main_p) v(ck_dummy_p) v(vdd) vsupply#branch
tran 2p 120n 0 20p

let half = supply_v/2
let low = supply_v*0.1
let high = supply_v*0.9

* fourth sampling edge
meas tran clk_fall when v(clk)=$&half fall=4
meas tran track_fall when v(phi_track)=$&half fall=4
meas tran hold_rise when v(phi_hold)=$&half rise=4
meas tran hold_fall when v(phi_hold)=$&half fall=4
meas tran track_rise when v(phi_track)=$&half rise=4
meas tran main_fall when v(ck_main_p)=$&half fall=4
meas tran dummy_rise when v(ck_dummy_p)=$&half rise=4

* edges
meas tran main_tr trig v(ck_main_p) val=$&low rise=4 targ v(ck_main_p) val=$&high rise=4
meas tran main_tf trig v(ck_main_p) val=$&high fall=4 targ v(ck_main_p) val=$&low fall=4
meas tran dummy_tr trig v(ck_dummy_p) val=$&low rise=4 targ v(ck_dummy_p) val=$&high rise=4
meas tran dummy_tf trig v(ck_dummy_p) val=$&high fall=4 targ v(ck_dummy_p) val=$&low fall=4

* supply power over two periods
let power_start = 2*clock_period
let power_stop = 4*clock_period
let supply_power = -v(vdd)*vsupply#branch
meas tran power_avg avg supply_power from=$&power_start to=$&power_stop

let nonoverlap_ps = (hold_rise - track_fall)*1e12
let nonoverlap2_ps = (track_rise - hold_fall)*1e12
let main_delay_ps = (main_fall - clk_fall)*1e12
let dummy_delay_ps = (dummy_rise - clk_fall)*1e12
let order_ps = (dummy_rise - main_fall)*1e12
let edge = main_tr
if main_tf > edge
  let edge = main_tf
end
if dummy_tr > edge
  let edge = dummy_tr
end
if dummy_tf > edge
  let edge = dummy_tf
end
let edge_ps = edge*1e12
let supply_uw = power_avg*1e6

echo "nonoverlap_ps = $&nonoverlap_ps"
echo "nonoverlap2_ps = $&nonoverlap2_ps"
echo "main_delay_ps = $&main_delay_ps"
echo "dummy_delay_ps = $&dummy_delay_ps"
echo "order_ps = $&order_ps"
echo "edge_ps = $&edge_ps"
echo "supply_uw = $&supply_uw"

* enable low
alter venable dc=0
tran 2p 120n 0 20p
meas tran dummy_max max v(ck_dummy_p)
let dummy_low_mv = dummy_max*1e3
echo "dummy_low_mv = $&dummy_low_mv"

quit
.endc

.end
