# th_model: the real-number model of the pair

model/th_model.sv models the pair in real-number SystemVerilog, and `make model` builds it into build/model/th_model with Verilator. Each half tracks its input through the 50 ohm source and the on-resistance of the switch, d(out)/dt = (vin - out) / ((rs + ron(out, drive)) c_out). The gate drive of MS (g_main less the input) is set when CB shares its charge at the start of the track window, as the channel of MS forms between the input and the value held before, and the gate then follows the input with a gain of 1 - k_track: drive = a_m(v_s) vdd - k_prev (v_h - v_s) - k_track (vin - v_s), v_s being the input at the start and v_h the value held in the period before. The on-resistance is the one characterised at the drive a_m(v) vdd, scaled by the overdrive, ron(v, drive) = ron(v) (a_m(v) vdd - vth(v)) / (drive - vth(v)). The track window starts t_track before the cut-off from the value held in the previous period, and is integrated in fourth-order Runge-Kutta steps of 5 ps, or a tenth of the smallest time constant at the static drive where that is shorter. MS opens t_cut(v) after the sampling edge, v being the input at the cut-off, and the edge of the n half comes skew_pn after that of the p half. The held value of a half is the tracked value plus the charge of the main switch, A (drive - vth) + B (v + vth) + r_main(v) with the drive at the cut-off, and the dummy's charge, C (k_a_aux vdd - vth) + D (v + k_a_aux vdd) + r_dummy(v), both over c_h, plus a Gaussian of rms sigma_n when noise is on. r_main and r_dummy are what the two-term forms leave of the charges measured at each level, so that the model holds the measured static error there. The record is the held p less the held n.

The model bench (model/bench.tcl, the command of the bench named model) runs at each corner on the circuit that signoff hands it. model/characterise.tcl first simulates the blocks there: three periods at the common mode, which give the track window of each half, then a staircase of five differential levels with the dummies enabled and disabled, which gives the held error of each half, a_m, k a_aux, the cut-off, the track window, the order margin, the settling time constant and the drive under which it settles at each level, and k_track from the drive across each level step; in the run with the dummies disabled the input changes in the hold instead, and the drive of the first track phase at each level gives k_prev, a device run for the threshold of MS, and .noise of the track-phase network for the kT/C estimate, which is never taken below kT/C on c_out. It fits the charge coefficients by least squares, keeps what the fits leave at each level, takes each half's on-resistance to the drive a_m vdd in proportion to the overdrive, and writes the parameter file. The bench then builds the model with Verilator in its run folder, runs the 32-point record without noise and the 4096-point record with noise, and simulates the same 32-point record on the transistors beside the characterisation.

The transistor record (benches/record.sp) is a coherent record of 15 cycles in 32 periods, 1 Vpp a side, in which every harmonic up to the 16th falls on a bin of its own. It runs 35 periods, and the 32 holds after the three warm-up periods are the record. The sfdr rows read its SFDR (transistor_sfdr_db), and model_agreement reads the model's SFDR on the same record less it (sfdr_delta_db). The staircase warms up for three periods too and then holds each level for three periods, 18 periods with the dummies enabled and 12 with them disabled (that run stops after the middle level), so that the characterisation simulates 33 periods in all.

The level steps come 4 ns after the clock rises, within the track phase, where the window holds them: g_main has stood at 90 % of its peak for 1 ns by then, and the phase runs on for another 3.1 ns. The circuit as designed does so at every corner. A circuit whose window is shorter (a slip in phase_gen or drivers, say) has its levels step in the hold instead, before g_main rises, and is read from what its held values do. Out then does not settle within one window, so the held values of a half at a level approach their limit by a share m of the distance each period. m and the limit come from the last three holds at the level. The error is the share of the limit that one period adds, and the time constant is t_track / ln(1/m), which the on-resistance then carries. t_track is the longest time over the levels that g_main stands above the input plus vth_cut, because the window moves with the level and the model has one. A half whose held values move by less than 0.5 mV from one period to the next has settled. It takes the channel resistance of MS at its drive from a device run, since it has no memory to read. k_track is not read in this placement, and is written as 0. The notes printed by the bench say which placement was taken. In that placement the model is pessimistic for large steps between samples: under the planted fault phi_track_pullup_long its SFDR on the 32-point record reads 7.0 to 16.0 dB below the transistors' at tt, ss_hot and ss_cold in the fault's run of CI (7.3 to 16.0 dB on the former 64-point record, design notes, second planted circuit fault), since its one window and the on-resistance of each level come from small level steps.

A parameter that is given at five levels is taken as the quartic through them, held at its end value outside the range. The dummy's charge is measured at the order margin of the circuit, so the model does not apply the margin again (an earlier rule that scaled the charge by the margin counted it twice; see the design notes). The noise comes from a splitmix64 generator of each half through the Box-Muller transform, so a seed always gives the same record.

The parameter file has one line `name value ...` for each parameter, in SI units. Blank lines and lines starting with # are skipped. A missing, unknown, repeated or unreadable parameter stops the model with a message and a non-zero exit, and so does a missing or garbled argument.

| Parameter | Values | Meaning |
|---|---|---|
| vdd, vcm, tper | 1 each | supply, input common mode, sampling period |
| rs, c_out | 1 each | source resistance, capacitance on out in track |
| levels | 5 | single-ended input levels of the other five-value parameters |
| ron | 5 | on-resistance of the track path |
| t_cut | 5 | cut-off of MS (g_main through the level plus vth_cut) after the sampling edge |
| vth_cut | 1 | threshold behind t_cut, not used by the model |
| t_track | 1 | track window, g_main above 90 % to the cut-off (where the levels step in the hold, the longest time over the levels that g_main stands above the input plus vth_cut) |
| a_m, k_a_aux | 5 each | boost of g_main and of g_dummy over their inputs, over vdd, in a track phase that starts at the level (the hold bench's printed a_m and k_a_aux are other figures: the differential gains of the gates over their inputs) |
| vth | 5 | threshold of MS with body effect |
| k_track | 1 | share of an input change within the track phase that the gate of MS does not follow (0 where the levels step in the hold, since it is not read there) |
| k_prev | 1 | drive lost at the start of the track phase for each volt that the value held before stands above the input |
| order_margin | 1 | cut-off of MS to the first draw of boot_aux on CA, not used by the model (the measured dummy charge carries it) |
| c_h | 1 | capacitance on the held node |
| q_main, q_dummy | 2 each | fitted charge coefficients A, B and C, D, in coulombs per volt, signed as charge left on the held node |
| q_main_residual, q_dummy_residual | 5 each | measured charge less the two-term form at each level, in coulombs |
| sigma_n | 1 | rms kT/C noise of one half: the larger of an estimate from .noise of the track-phase network and the square root of kT over c_out, which no switch can leave below it (the bench prints all three as ktc_rms_uv, ktc_estimate_uv and ktc_floor_uv) |
| skew_pn | 1 | sampling edge of the n half less that of the p half |

| Argument | Meaning |
|---|---|
| +params=FILE | parameter file |
| +out=FILE | record, one held differential value (V) a line in %.9e |
| +points=N | length of the record |
| +cycles=K | input periods in the record |
| +amplitude=V | peak input of each side |
| +noise=0 or 1 | kT/C noise off or on |
| +seed=S | seed of the noise |
| +warmup=W | periods run ahead of the record |

The input of each side is vcm +/- amplitude sin(2 pi K t / (N tper)), with t = 0 at the first sampling edge of the record. On the typical parameter file of the tests, a 4096-point record with noise takes about 4.5 s on one core and a 64-point record 0.1 s (a loaded machine, 2026-12-25). tests/model.test builds the model and checks it on the parameter files in tests/cases/model: an ideal switch returns its input samples, a constant on-resistance gives a first-order low pass, a short track window carries the previous held value, the cut-off moves with the level, linear and cubic charge give their gain error and third harmonic (also on bin 13 of the bench's 32-point record), the charge that the two-term forms leave is added at each level, the drive set at the start of the track window and the value held before it move the main charge, a seed repeats its record, and a broken parameter file or argument is refused.

