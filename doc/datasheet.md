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

phase_gen turns the clock into non-overlapping track and hold phases. Each drivers block buffers them into ck_main and ck_dummy and holds the enable latch. th_half holds the main switch MS (20 um), the dummy MD (10 um), the auxiliary switch MSA (4 um), CH, CA and the two boosters. boot_main lifts g_main to the input plus about 0.8 vdd in the track phase. When MS opens, boot_aux lifts g_dummy to the held aux level plus about 0.94 vdd, and MD takes back the channel charge that MS left on CH.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode, 1 Vpp a side at full scale (2 V differential) |
| outp, outn | out | held outputs, the top plates of CH |
| clk | in | sampling clock, high to track; the hold starts at the falling edge |
| en | in | static enable of the dummy switches, high to enable |
| vdd, vss | supply | 1.62 to 1.98 V, 1.8 V nominal |

## Use

The clock runs at 49.9712 MHz with a 50 % duty cycle. Edges of 100 ps through 50 ohm are assumed in every figure below. The track window, from g_main at 90 % to the cut-off of MS, is at least 8.6 ns at every corner, and the held value is valid from 1 ns after the falling clock edge to the next rising edge. Each input is driven from 50 ohm or less, and each output is loaded by the comparator input, about 2 fF. After power-up the held value is within 0.5 mV of its final value from the third hold.

en is latched inside drivers while phi_track is high, so a change of en never cuts into a hold that has started. With en low the dummies stay off and the held error is that of the main switch alone, about -0.37 mV at 0.5 V differential at tt.

The drawn core (th_half) measures 6901.3 um2, and the pair of mirrored halves about twice that. The area is reported, not binding.

## Figures

Each row below gives the figure at every corner, its source (the extracted layout of th_half with phase_gen and drivers in schematic, or the model) and the run that made it. Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C).

RESULTS

## Model

The real-number model (model/th_model.sv, Verilator) tracks through the signal-dependent on-resistance with the 50 ohm source, samples where g_main falls through the input plus a threshold, and adds the charge of the main switch and of the dummy as functions of the input, and kT/C noise. Its parameters come from block runs at the same corner inside the model bench (model/characterise.tcl), on the same extracted core. The kT/C noise is an estimate from .noise of the track-phase network, since ngspice has no periodic noise analysis and its devices are silent in transient. The README describes the equations and the parameter file.

## Curves

![Spectrum of the model's 4096-point record at tt](plots/model_spectrum.png)

![Static held error of the model at the corners](plots/held_error.png)

![Sampling edge at tt](plots/hold_edge.png)

![Layout of the pair](plots/th_half_layout.png)

The spectrum is the model's 4096-point record at tt with noise on, from the sign-off run. The static held error is that of the model at the centre of each of the 1024 codes (`make records`, doc/long-records.md). The sampling edge is the hold bench at tt on the extracted core. `make plots` draws all four.
