# muntrackhold

muntrackhold is a differential bootstrapped track-and-hold on SKY130 for a 10-bit SAR converter. It samples at 49.9712 MHz onto the top plates of two 1.2 pF MIM capacitors whose bottom plates are grounded, and it compensates the clock feed-through of its sampling switches with delay-path-matched dummy switches.

Each half tracks its input through a bootstrapped NMOS switch (MS). When MS opens, a half-width dummy switch (MD) on the held node is turned on by a second booster, whose input is the held voltage of a small auxiliary track-and-hold (MSA onto 0.22 pF). The dummy takes back the channel charge that MS leaves on the capacitor. The two boosters are the same Abo-Gray charge-pumped cell at two sizes, so the rising edge of the dummy gate follows the falling edge of the main gate. A transistor phase generator makes non-overlapping track and hold phases, and matched inverter chains drive the boosters. A static pin disables the dummies.

```
  clk ----> phase_gen ---- phi_track ----+------------------------+
                     \---- phi_hold  --+ |                        |
  en  -----------------------------+   | |                        |
                                   v   v v                        v
                               drivers (p)                   drivers (n)
                            ck_main   ck_dummy             ck_main   ck_dummy
                               |         |                    |         |
  inp --50R-- in -+-[MS]----+--+- outp   |       (mirror)     |         |
                  |   |g_main|  |        |
                  | boot_main   +-[MD, source and drain on out]- g_dummy
                  |  (s = in)   +-[CH 1.2 pF]- vss
                  |             +-[SAR comparator input]
                  +-[MSA]- aux -+-[CA 0.22 pF]- vss
                     gate g_main |
                              boot_aux (s = aux, clk = ck_dummy) -> g_dummy
```

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode, 1 Vpp a side full scale |
| outp, outn | out | held outputs, the top plates of the sampling capacitors |
| clk | in | sampling clock, high to track, sampled on the falling edge |
| en | in | static; high enables the dummy switches. The latch in drivers passes it while phi_track is high, up to 0.5 ns after the falling clock edge, so a change never disturbs a hold that has started |
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| phase_gen | xschem/phase_gen.sch | cross-coupled NAND pair with MOS-loaded delay, buffered phases |
| drivers | xschem/drivers.sch | two matched chains (NAND2 and three inverters) and the enable latch |
| boot_main | xschem/boot_main.sch | Abo-Gray booster for MS and MSA, with a delayed bottom-plate release |
| boot_aux | xschem/boot_aux.sch | the same booster at a smaller size, for MD |
| th_half | xschem/th_half.sch | MS, MD, MSA, CH, CA and both boosters |
| th_top | spice/th_top.spice | phase_gen, two drivers and two th_half (hand-written) |

The reason for each size is written beside the device in its schematic. Until the layout exists, each schematic carries estimated wire loads as capacitors named Cw_*. Design failures met on the way are in doc/design-notes.md, and the review of the architecture is in doc/design_review.rst.

## Results

Every figure below comes from the schematic (netlists written by xschem from the sources above, with junction areas and estimated wire loads), from one `signoff run signoff/muntrackhold.toml` in the work tree on 2026-12-24. No layout has been drawn, so no figure comes from an extracted netlist, and the model is not built. Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_typ (mV) | at most 4 | 0.70 | | | | met |
| function (mV) | at most 4 | 0.70 | 0.67 | 0.80 | 3.88 | met |
| startup (mV) | at most 0.5 | 0.0010 | 0.00006 | 0.00001 | 0.00007 | met |
| hold_error (mV) | -1.5 to 1.5 | -0.004 | -0.16 | -0.44 | -1.93 | unmet at ff_cold, pending |
| compensation (%) | at most 25 | 0.78 | | | | met |
| compensation_stretch (%) | at most 10 | 0.78 | | | | met (stretch) |
| mismatch, 30 samples (mV) | -3 to 3 | -1.67 | | | | met |
| sfdr (dB) | at least 60 | 75.4 | 82.0 | 83.4 | 78.8 | met |
| sfdr_stretch (dB) | at least 66 | 75.4 | | | | met (stretch) |
| settling (mV) | at most 1 | 0.0005 | 0.0007 | 0.0004 | 0.0003 | met |
| stress_voltage (V) | at most 2.1 | 2.27 | 2.03 | 2.07 | 2.43 | unmet at tt and ff_cold, pending |
| stress_junction (mV) | at most 0 | 0.010 | 0.0036 | 0.0084 | 0.025 | unmet, pending |
| power (mW) | at most 2.5 | 0.27 | | | | met |
| model_sndr (dB) | at least 56 | | | | | not built, pending |
| model_agreement (dB) | -3 to 3 | | | | | not built, pending |
| area (um2) | reported | | | | | no layout yet |
| startup_tracks (mV) | at most 4 | 0.003 | 0.16 | 0.44 | 1.93 | met (project row) |
| order_margin (ps) | at least 20 | 95 | 141 | 122 | 75 | met (project row) |
| dummy_done (ps) | at most 1000 | 293 | 418 | 476 | 225 | met (project row) |
| track_window (ns) | at least 8 | 9.33 | 9.02 | 9.04 | 9.53 | met (project row) |

At tt the hold bench reads a_m = 0.924 and k a_aux = 0.926. With the dummies disabled the error at 0.5 V differential is -0.48 mV at tt. The stress bench reads the aux node at 144 mV at tt and 96 mV at ff_cold at the end of a hold with 0.4 V on that side (printed, not judged). One clock period of the whole circuit takes about 1.6 s of one CPU at ss_cold.

![Sampling edge at tt](doc/plots/hold_edge.png)

The plot shows the falling main gate, the rising dummy gate and the held differential error of the p half at the sampling edge, from the schematic at tt (hold bench of `make benches` on 2026-12-24). It is written by doc/plots/hold_edge.gp through `make plots`, which needs gnuplot.

Everything not met, and every part not built yet, is listed with its reason in signoff/pending, which CI prints.

## Building and testing

The project needs the SKY130 PDK under $PDK_ROOT, xschem, ngspice, Tcl 8.6 with tcllib, and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification at every corner. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN, PARTIAL or FAIL are not.

| Command | What it does |
|---|---|
| `make` | netlists every schematic into build/netlist and runs every bench at tt with `signoff sim` |
| `make test` | the tcltest cases of the measurement scripts (`make tests`) and `signoff run` on every configuration in signoff/ (`make signoff`) |

`.ci/run` installs the Debian packages that it needs, builds the netlists from source and runs the two parts of `make test`. It closes with a line `N passed, N failed` and the CI wall time.

The configuration plants one fault, tests/faults/dummy_chain_on_track.patch, which feeds the dummy chain of drivers from the track phase. `signoff run` applies it to a copy of the project and requires the compensation row to fail there.

One bench at one corner runs with `signoff sim signoff/muntrackhold.toml hold --corner tt`. The benches are plain ngspice decks in benches/. Each writes a small table into its run folder, and a Tcl script in meas/ computes the figures from it. The test inputs written for those scripts are in tests/cases/.
