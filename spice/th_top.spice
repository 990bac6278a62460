* muntrackhold top level
.subckt th_top inp inn outp outn clk en vdd vss
xphase clk phi_track phi_hold vdd vss phase_gen
xdrvp phi_track phi_hold en ck_main_p ck_dummy_p vdd vss drivers
xdrvn phi_track phi_hold en ck_main_n ck_dummy_n vdd vss drivers
xhalfp inp outp ck_main_p ck_dummy_p vdd vss inn th_half
xhalfn inn outn ck_main_n ck_dummy_n vdd vss inp th_half
.ends th_top
