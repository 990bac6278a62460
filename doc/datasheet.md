# muntrackhold datasheet

muntrackhold is a differential bootstrapped track-and-hold for the input of a 10-bit SAR converter on SKY130. It samples at 49.9712 MHz onto two 1.2 pF MIM capacitors (cap_mim_m3_1, bottom plates grounded) and cancels the channel charge of its sampling switches with half-width dummy switches, whose gate edge is timed by a second booster with a matched delay path. Every device is a 1.8 V device of the kit.

## Block diagram

```
  clk --> phase_gen --phi_track/phi_hold--> drivers (p) --ck_main--> boot_main --g_main--> MS, MSA
   en --------------------------------------^         \--ck_dummy-> boot_aux  --g_dummy-> MD
  inp --50 ohm--> in --MS--> outp: CH 1.2 pF, MD (source and drain on outp), comparator input
                   \--MSA--> aux: CA 0.22 pF, input of boot_aux
  inn: the mirror image, through drivers (n) and a second th_half
```

phase_gen turns the clock into non-overlapping track and hold phases. Each drivers block buffers them into ck_main and ck_dummy and holds the enable latch. th_half holds the main switch MS (20 um), the dummy MD (10 um), the auxiliary switch MSA (4 um), CH, CA and the two boosters. boot_main lifts g_main about 1.4 V above its input in the track phase (tt). When MS opens, boot_aux lifts g_dummy about 1.7 V above the held aux level, and MD takes back the channel charge that MS left on CH.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode, 1 Vpp a side at full scale (2 V differential) |
| outp, outn | out | held outputs, the top plates of CH |
| clk | in | sampling clock, high to track; the hold starts at the falling edge |
| en | in | static enable of the dummy switches, high to enable |
| vdd, vss | supply | 1.62 to 1.98 V, 1.8 V nominal |

## Use

The clock runs at 49.9712 MHz with a 50 % duty cycle. Edges of 100 ps through 50 ohm are assumed in every figure below. The track window, from g_main at 90 % to the cut-off of MS, is at least 8.6 ns at every corner, and the held value has settled about 1.5 ns after the falling clock edge (the dummy gate is up within 0.72 ns of the main gate at every corner). The figures below take the held value as its average over the last nanosecond of the hold. Each input is driven from 50 ohm or less, and each output is loaded by the comparator input, about 2 fF. After power-up the held value is within 0.5 mV of its final value from the third hold.

en is latched inside drivers while phi_track is high, so a change of en never cuts into a hold that has started. With en low the dummies stay off and the held error is that of the main switch alone, about -0.37 mV at 0.5 V differential at tt.

The drawn core (th_half) measures 6901.3 um2, and the pair of mirrored halves about twice that. The area is reported, not binding.

## Figures

Each row below gives the figure at every corner, its source (the extracted layout of th_half with phase_gen and drivers in schematic, or the model) and the run that made it. Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C).

All figures come from the CI run of `.ci/run` on a clean clone on 2026-12-25 at commit 184874f (wall time 2355 s) (`signoff run signoff/muntrackhold.toml` and `signoff run signoff/th_half.toml`). "Extracted" means th_half as its extracted layout (capacitance only) with phase_gen and drivers as schematics with wire estimates; "model" means the real-number model with parameters characterised on that circuit at the same corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| function, largest held error over 9 levels (mV) | at most 4 | 0.19 | 0.43 | 0.14 | 0.57 | extracted | met |
| startup, third hold less tenth (mV) | at most 0.5 | 0.00001 | 0.000005 | 0.00009 | 0.00001 | extracted | met |
| hold_error at 0.5 V differential (mV) | -1.5 to 1.5 | -0.034 | -0.185 | -0.049 | +0.256 | extracted | met |
| compensation, residual at 0.5 V (%) | at most 25 | 9.1 | | | | extracted | met (stretch 10 % met) |
| mismatch, 30 samples, mean less and plus 3 sigma (mV) | -3 to 3 | -0.28 to +0.22 | | | | extracted | met |
| sfdr, 64-point record at 24.2048 MHz (dB) | at least 60 | 97.3 | 84.8 | 83.5 | 91.5 | extracted | met (stretch 66 dB met) |
| settling after a 2 V step (mV) | at most 1 | 0.000002 | 0.00004 | 0.000003 | 0.000002 | extracted | met |
| stress_voltage (V) | at most 2.1 | 2.02 | 2.00 | 2.04 | 2.08 | extracted | met |
| stress_junction at the end of each phase (mV) | at most 0 | 0.010 | 0.0038 | 0.0085 | 0.025 | extracted | unmet, numerical (design notes) |
| power at 49.9712 MHz (mW) | at most 2.5 | 0.30 | | | | extracted | met |
| model_sndr, 4096 points at 23.3142 MHz (dB) | at least 56 | 79.4 | 77.5 | 78.8 | 79.9 | model | met |
| model_agreement, model less transistor SFDR (dB) | -3 to 3 | +1.86 | -1.23 | -1.15 | +1.56 | model and extracted | met |
| kT/C noise of one half, rms (uV) | estimate | 53.6 | 58.5 | 44.6 | 49.6 | .noise, extracted | reported |
| area of th_half (um2) | reported | 6901.3 | | | | layout | not binding |

Project rows of the same run: order margin 91, 132, 94 and 75 ps; track window 9.10, 8.73, 8.64 and 9.36 ns; aux node at the end of a hold at 0.4 V a side 294, 301, 307 and 283 mV; largest transient forward bias 119, 124, 141 and 104 mV (tt, ss_hot, ss_cold, ff_cold). th_half.toml signs off the drawn core alone (DRC, LVS, extraction and the hold error at every corner): SIGNOFF PASS.

One row is not met. stress_junction reads microvolts of numerical ringing of the trapezoidal rule on nodes held at a rail; no node sits beyond a rail by a physical current. It is listed with three recorded attempts in the design notes. The model's SFDR on the 64-point record reads 99.2, 83.5, 82.3 and 93.1 dB against the transistors' 97.3, 84.8, 83.5 and 91.5 dB.

## Model

The real-number model (model/th_model.sv, Verilator) tracks through the signal-dependent on-resistance with the 50 ohm source, with the gate drive of the main switch set when the track phase starts (from the input then and the value held before) and following the input within the phase, samples where g_main falls through the input plus a threshold, and adds the charge of the main switch and of the dummy as functions of the input and of the drive, and kT/C noise. Its parameters come from block runs at the same corner inside the model bench (model/characterise.tcl), on the same extracted core. The kT/C noise is an estimate from .noise of the track-phase network, since ngspice has no periodic noise analysis and its devices are silent in transient. The README describes the equations and the parameter file.

## Curves

![Spectrum of the model's 4096-point record at tt](plots/model_spectrum.png)

![Static held error of the model at the corners](plots/held_error.png)

![Sampling edge at tt](plots/hold_edge.png)

![Layout of the pair](plots/th_half_layout.png)

The spectrum is the model's 4096-point record at tt with noise on, from the CI run on commit 184874f. The static held error is that of the model at the centre of each of the 1024 codes (`make records`, doc/long-records.md). The sampling edge is the hold bench at tt on the extracted core. `make plots` draws all four.
