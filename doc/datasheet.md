# muntrackhold datasheet

muntrackhold is a differential bootstrapped track-and-hold for the input of a 10-bit SAR converter on SKY130. It samples at 49.9712 MHz onto two 1.2 pF MIM capacitors (cap_mim_m3_1, bottom plates grounded) and cancels the channel charge of its sampling switches with dummy switches (13 um against the 20 um of the main switch), whose gate edge is timed by a second booster with a matched delay path. Every device is a 1.8 V device of the kit.

## Block diagram

```
  clk --> phase_gen --phi_track/phi_hold--> drivers (p) --ck_main--> boot_main --g_main--> MS, MSA
   en --------------------------------------^         \--ck_dummy-> boot_aux  --g_dummy-> MD
  inp --50 ohm--> in --MS--> outp: CH 1.2 pF, MD (source and drain on outp), comparator input
                   \--MSA--> aux: CA 0.22 pF, input of boot_aux
  inn: the mirror image, through drivers (n) and a second th_half
  inn --MSR (off, gate on vss)--> outp, and inp --MSR--> outn: feed-through cancellation
```

phase_gen turns the clock into non-overlapping track and hold phases. Each drivers block buffers them into ck_main and ck_dummy and holds the enable latch. th_half holds the main switch MS (20 um), the dummy MD (13 um), the replica MSR (20 um, always off), the auxiliary switch MSA (4 um), CH, CA and the two boosters. boot_main lifts g_main about 1.4 V above its input in the track phase (tt). When MS opens, boot_aux lifts g_dummy about 1.7 V above the held aux level, and MD takes back the channel charge that MS left on CH. During the hold the off capacitance of MS and the wiring from in to out feed the input through to the held node; MSR, a replica of MS with its gate on vss, feeds the other input through to the same node, so that a differential input moves both held nodes alike and the held differential stays put while the comparator decides. th_half has a port inx for the other half's input, which th_top wires across.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode, 1 Vpp a side at full scale (2 V differential) |
| outp, outn | out | held outputs, the top plates of CH |
| clk | in | sampling clock, high to track; the hold starts at the falling edge |
| en | in | static enable of the dummy switches, high to enable |
| vdd, vss | supply | 1.62 to 1.98 V, 1.8 V nominal |

## Use

The clock runs at 49.9712 MHz with a 50 % duty cycle. Edges of 100 ps through 50 ohm are assumed in every figure below. The track window, from g_main at 90 % to the cut-off of MS, is at least 8.55 ns at every corner and level (8.56 ns at ss_cold at 1.0 V differential), and the held differential stays within 0.49 mV (a quarter LSB) of its final value from at most 1.80 ns after the falling clock edge (ss_cold, 0.5 V differential; the dummy gate is up within 0.79 ns of the main gate at every corner and level, 783 ps at ss_cold at 1.0 V). The figures below take the held value as its average over the last nanosecond of the hold. Each input is driven from 50 ohm or less, and each output is loaded by the comparator input, about 2 fF. After power-up the held value is within 0.5 mV of its final value from the third hold. The clock may stop in either state for any time while the supply is up, and may start long after the supply; the first edges after it starts meet the 2.1 V limit at the corners of the figures below (restart rows).

en is latched inside drivers while phi_track is high, so a change of en never cuts into a hold that has started. With en low the dummies stay off and the held error is that of the main switch alone, about -0.46 mV at 0.5 V differential at tt.

The drawn core (th_half) measures 7441.3 um2 (153.54 by 48.47 um), and the pair of mirrored halves about twice that. The area is reported, not binding.

## Figures

Each row below gives the figure at every corner, its source (the extracted layout of th_half with phase_gen and drivers in schematic, or the model) and the run that made it. Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C).

All figures come from the CI run of `.ci/run` on a clean clone on 2026-12-26 at commit 3fed62c (`signoff run signoff/muntrackhold.toml` and `signoff run signoff/th_half.toml`). "Extracted" means th_half as its extracted layout (capacitance only) with phase_gen and drivers as schematics with wire estimates; "schematic" means th_half as its schematic, which carries no wire estimates; "model" means the real-number model with parameters characterised on the extracted circuit at the same corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| function, largest held error over 9 levels (mV) | at most 4 | 0.13 | 0.37 | 0.10 | 0.62 | extracted | met |
| startup, third hold less fifth (mV) | at most 0.5 | 0.00005 | 0.00005 | 0.0008 | 0.000001 | extracted | met |
| hold_error at 0.5 V differential (mV) | -1.5 to 1.5 | -0.009 | -0.163 | -0.026 | +0.290 | extracted | met |
| compensation, residual at 0.5 V (%) | at most 25 | 1.86 | | | | extracted | met (stretch 10 % met) |
| compensation, residual at 0.5 V (%) | at most 25 | 98.4 | | | | schematic, `signoff sim ... comp --corner tt --schematic` on commit 9e413e7 | not met, pending |
| mismatch, 30 samples, mean less and plus 3 sigma (mV) | -3 to 3 | -0.31 to +0.31 | | | | extracted | met |
| sfdr, 32-point record at 23.4240 MHz (dB) | at least 60 | 97.96 | 83.98 | 82.98 | 92.63 | extracted | met (stretch 66 dB met) |
| settling after a 2 V step (mV) | at most 1 | 0.000003 | 0.00005 | 0.000004 | 0.000003 | extracted | met |
| stress_voltage (V) | at most 2.1 | 2.016 | 2.001 | 2.047 | 2.097 | extracted | met |
| stress_junction at the end of each phase (mV) | at most 0 | 0.00015 | 0.00030 | 0.00020 | 0.00012 | extracted | unmet (design review, R20) |
| power at 49.9712 MHz (mW) | at most 2.5 | 0.31 | | | | extracted | met |
| model_sndr, 4096 points at 23.3142 MHz (dB) | at least 56 | 78.9 | 76.9 | 78.0 | 79.3 | model | met |
| model_agreement, model less transistor SFDR (dB) | -3 to 3 | +0.81 | -1.43 | -1.61 | +1.85 | model and extracted | met |
| kT/C noise of one half, rms, used by the model (uV) | estimate | 57.0 | 62.1 | 47.5 | 53.2 | kT/C on the held node, extracted | reported |
| kT/C noise from .noise of the track-phase network (uV) | estimate | 53.1 | 58.0 | 44.2 | 49.1 | .noise, extracted | reported |
| area of th_half (um2) | reported | 7441.3 | | | | layout | not binding |

Project rows of the same run (tt, ss_hot, ss_cold, ff_cold): order margin 92, 133, 95 and 77 ps at 0.5 V differential and 90, 131, 93 and 75 ps at 1.0 V; dummy done 449, 641, 725 and 337 ps; track window 9.09, 8.72, 8.63 and 9.36 ns; hold settling 1.17, 1.63, 1.80 and 0.87 ns (at most 2 ns); aux node at the end of a hold at 0.4 V a side 273, 283, 290 and 257 mV; largest transient forward bias 124, 125, 139 and 117 mV; hold-mode feed-through from 3 ns after the clock's fall 0.0015, 0.0014, 0.0005 and 0.0025 % of the input's change over a hold (at most 0.08 %). The gain of g_dummy over the held differential is 0.767, 0.784, 0.789 and 0.749, against 0.963, 0.966, 0.965 and 0.960 over the aux node, and a_m is 0.895, 0.904, 0.904 and 0.884. th_half.toml signs off the drawn core alone (DRC, LVS, extraction and the hold error at every corner): SIGNOFF PASS.

The kT/C noise used is the larger of the .noise estimate and the square root of kT over the capacitance on the held node; the estimate reads below that floor at every corner, so the floor is used. ngspice has no periodic noise analysis, so both are estimates.

One row is not met on the extraction. stress_junction reads 0.12 to 0.30 uV beyond a rail at the ends of the phases, smooth tails on nodes held at that rail through a conducting device (the drain of M26 of drivers, on track_n), not numerical ringing; it is listed with three recorded attempts in the design notes. The model's SFDR on the 32-point record reads 98.78, 82.55, 81.37 and 94.48 dB against the transistors' 97.96, 83.98, 82.98 and 92.63 dB.

The compensation holds at tt on the extraction, where it was balanced. The dummy's share of the held error is nearly the same at every corner while the main switch's error moves, so the residual on the slope over 0.25 to 1.0 V reads 0.3, 24.8, 2.9 and 107.3 % (at ff_cold the dummies over-compensate, +0.290 mV against -0.218 mV with them disabled); the held error stays within 0.6 mV at every corner and level. On the schematic of th_half the dummy returns about twice its extracted share, so the compensation as the specification states it (on the schematic) reads 98.4 % and is not met. MD is 13 um, 0.65 of the width of MS rather than half of it, and the balance rests on it and on the wiring of the layout (design review, R24 and R25).

## Model

The real-number model (model/th_model.sv, Verilator) tracks through the signal-dependent on-resistance with the 50 ohm source, with the gate drive of the main switch set when the track phase starts (from the input then and the value held before) and following the input within the phase, samples where g_main falls through the input plus a threshold, and adds the charge of the main switch and of the dummy as functions of the input and of the drive, and kT/C noise. Its parameters come from block runs at the same corner inside the model bench (model/characterise.tcl), on the same extracted core. The kT/C noise is an estimate from .noise of the track-phase network, since ngspice has no periodic noise analysis and its devices are silent in transient. model/README.md describes the equations and the parameter file. The model follows the product, whose track window settles every level. Where a window is so short that the held value does not settle (a slip that the model bench must catch, for example), the model keeps one window and overstates the distortion: under the planted fault phi_track_pullup_long its SFDR on the 32-point record reads 87.2, 57.0, 44.5 and 87.3 dB against the transistors' 94.2, 73.0, 57.8 and 89.0 dB at tt, ss_hot, ss_cold and ff_cold, and its SNDR 78.3, 56.5, 44.1 and 78.8 dB, so model_sndr fails at ss_cold as the fault must (the fault's run in the CI run on commit 3fed62c, schematic phase_gen and drivers, extracted th_half).

## Curves

![Spectrum of the model's 4096-point record at tt](plots/model_spectrum.png)

![Static held error of the model at the corners](plots/held_error.png)

![Sampling edge at tt](plots/hold_edge.png)

![Layout of the pair](plots/th_half_layout.png)

The spectrum is the model's 4096-point record at tt with noise on, and the sampling edge the hold bench at tt, both from the CI run on commit ff69ae9, before the benches' warm-up and time step changed. The static held error is that of the model at the centre of each of the 1024 codes (`make records`, doc/long-records.md). `make plots` draws all four.
