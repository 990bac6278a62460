# muntrackhold

muntrackhold is a differential bootstrapped track-and-hold on SKY130 for a 10-bit SAR converter. It samples at 49.9712 MHz onto the top plates of two 1.2 pF MIM capacitors whose bottom plates are grounded, and it compensates the clock feed-through of its sampling switches with delay-path-matched dummy switches.

Each half tracks its input through a bootstrapped NMOS switch (MS). When MS opens, a dummy switch (MD, 13 um against the 20 um of MS) on the held node is turned on by a second booster, whose input is the held voltage of a small auxiliary track-and-hold (MSA onto 0.22 pF). The dummy takes back the channel charge that MS leaves on the capacitor. The two boosters are the same Abo-Gray charge-pumped cell at two sizes, so the rising edge of the dummy gate follows the falling edge of the main gate. A transistor phase generator makes non-overlapping track and hold phases, and matched inverter chains drive the boosters. A static pin disables the dummies.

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
  inn (other half's in) = inx -[MSR, gate on vss]- outp
```

MSR is an always-off replica of MS from the other half's input to each held node. What MS and the wiring from in to out feed through during the hold then comes from both inputs alike, and a differential input leaves the held differential unmoved.

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone on 2026-12-26 at commit 3fed62c (wall time 1308 s on eight cores, 3 passed, 0 failed). In the configuration signoff/muntrackhold.toml th_half is its extracted layout (capacitance only), while phase_gen and drivers are their schematics with wire estimates, and sign-off prints those rows as met "on the schematic". signoff/th_half.toml judges the hold error on the extraction alone and ends SIGNOFF PASS; signoff/muntrackhold.toml ends SIGNOFF OPEN, with stress_junction its one open row, and catches each of its three planted faults. The model rows and the sfdr rows come from the model bench of the same run, which characterises the blocks at each corner, runs the model and simulates the 32-point transistor record there. Corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_typ (mV) | at most 4 | 0.13 | | | | met |
| function (mV) | at most 4 | 0.13 | 0.37 | 0.10 | 0.62 | met |
| startup, third hold less fifth (mV) | at most 0.5 | 0.00005 | 0.00005 | 0.0008 | 0.000001 | met |
| hold_error (mV) | -1.5 to 1.5 | -0.009 | -0.163 | -0.026 | +0.290 | met |
| hold_error of th_half.toml (mV) | -1.5 to 1.5 | -0.009 | -0.163 | -0.026 | +0.290 | met |
| compensation, extracted (%) | at most 25 | 1.86 | | | | met on the extraction; 98.4 % on the schematic, pending |
| compensation_stretch, extracted (%) | at most 10 | 1.86 | | | | met (stretch) |
| mismatch, 30 samples, mean less and plus 3 sigma (mV) | -3 to 3 | -0.31 to +0.31 | | | | met |
| sfdr, 32-point record (dB) | at least 60 | 97.96 | 83.98 | 82.98 | 92.63 | met |
| sfdr_stretch (dB) | at least 66 | 97.96 | | | | met (stretch) |
| settling (mV) | at most 1 | 0.000003 | 0.00005 | 0.000004 | 0.000003 | met |
| stress_voltage (V) | at most 2.1 | 2.016 | 2.001 | 2.047 | 2.097 | met |
| stress_junction (mV) | at most 0 | 0.00015 | 0.00030 | 0.00020 | 0.00012 | unmet, pending after three attempts |
| power (mW) | at most 2.5 | 0.31 | | | | met |
| model_sndr (dB) | at least 56 | 78.9 | 76.9 | 78.0 | 79.3 | met (model) |
| model_agreement (dB) | -3 to 3 | +0.81 | -1.43 | -1.61 | +1.85 | met (model against extracted) |
| area (um2) | reported | 7441.3 | | | | reported |
| startup_tracks (mV) | at most 4 | 0.009 | 0.16 | 0.026 | 0.29 | met (project row) |
| order_margin, 0.5 V differential (ps) | at least 20 | 92 | 133 | 95 | 77 | met (project row) |
| order_margin_ends, 1.0 V differential (ps) | at least 20 | 90 | 131 | 93 | 75 | met (project row) |
| dummy_done (ps) | at most 1000 | 449 | 641 | 725 | 337 | met (project row) |
| track_window (ns) | at least 8 | 9.09 | 8.72 | 8.63 | 9.36 | met (project row) |
| hold_settling (ns) | at most 2 | 1.17 | 1.63 | 1.80 | 0.87 | met (project row) |
| aux_headroom (mV) | at least 100 | 273 | 283 | 290 | 257 | met (project row) |
| holdmode_feedthrough (%) | at most 0.08 | 0.0015 | 0.0014 | 0.0005 | 0.0025 | met (project row) |
| junction_peak (mV) | at most 170 | 124 | 125 | 139 | 117 | met (project row) |
| compensation_levels (%) | no bound | 0.29 | 24.8 | 2.9 | 107.3 | recorded (project row) |

The comp bench of the same run gives the balance at each corner on the extraction, as signed held errors at each differential level with the dummies enabled and disabled. The compensation row judges tt at 0.5 V only. The dummy's share is nearly the same at every corner while the main switch's error moves, so at ff_cold, where the error with the dummies disabled is smallest, the dummies over-compensate (design review, R22 and R24, open). On the schematic of th_half, which carries no wire estimates, the dummy returns about twice its extracted share: +0.520 mV with the dummies enabled against -0.528 mV disabled at 0.5 V and tt, 98.4 % (`signoff sim signoff/muntrackhold.toml comp --corner tt --schematic --samples 0` on commit 9e413e7), so the row as the specification states it is not met and stands in signoff/pending (compensation_schematic, design review R25).

| Corner | 0.25 V on / off (mV) | 0.5 V on / off (mV) | 1.0 V on / off (mV) | residual on the slope (%) |
|---|---|---|---|---|
| tt | -0.005 / -0.231 | -0.009 / -0.466 | -0.003 / -0.944 | 0.3 |
| ss_hot | -0.083 / -0.291 | -0.163 / -0.580 | -0.299 / -1.152 | 24.8 |
| ss_cold | -0.019 / -0.253 | -0.026 / -0.501 | -0.001 / -0.978 | 2.9 |
| ff_cold | +0.145 / -0.102 | +0.290 / -0.218 | +0.558 / -0.483 | 107.3 |

The datasheet (doc/datasheet.md) carries the same figures with the model's kT/C estimate, and doc/long-records.md the static linearity and a 16384-point spectrum of the model (`make records`, on the parameters of the CI run on commit ff69ae9, not run again here). The crossings of the specification's ranges are in doc/crossings.md, generated by `make crossings` (not part of CI) on commit 5d4ac45, whose circuit is that of the CI run above but whose benches still ran the 2 ps rule and four warm-up periods; its comp run at tt_hot stopped at its 30-minute time-out while CI shared the machine, and was run again alone by the same `signoff sim` command before the table was drawn. Everything not met, and every part not built yet, is listed with its reason in signoff/pending, which CI prints.

![Sampling edge at tt](doc/plots/hold_edge.png)

The plot shows the falling main gate, the rising dummy gate and the held differential error of the p half at the sampling edge, written by doc/plots/hold_edge.gp through `make plots` from the hold bench at tt of the sign-off run on commit ff69ae9 (extracted th_half).

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode, 1 Vpp a side full scale |
| outp, outn | out | held outputs, the top plates of the sampling capacitors |
| clk | in | sampling clock, high to track, sampled on the falling edge |
| en | in | static; high enables the dummy switches. The latch in drivers passes it while phi_track is high, so a change never disturbs a hold that has started, and a change near the falling clock edge can take effect one hold later |
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| phase_gen | xschem/phase_gen.sch | cross-coupled NAND pair with MOS-loaded delay, gate capacitors on the NAND stack nodes, buffered phases |
| drivers | xschem/drivers.sch | two matched chains (NAND2 and three inverters, a gate capacitor on each NAND output) and the enable latch with a gate capacitor on its inner node; the dummy chain carries a gate capacitor for the order of the edges |
| boot_main | xschem/boot_main.sch | Abo-Gray booster for MS and MSA, with a delayed bottom-plate release, a PMOS (MLIFT) that holds the discharge node at vdd in the track phase a wide low-threshold precharge of the boost capacitor and a keeper on each node of the clock doubler |
| boot_aux | xschem/boot_aux.sch | the same booster, for MD, with MLIFT lifting g_dummy from the supply and a gate capacitor on the output of its clock inverter |
| th_half | xschem/th_half.sch, layout/th_half.tcl | MS (20 um), MD (13 um), MSR (20 um, off), MSA (4 um), CH, CA and both boosters, drawn in Magic |
| th_top | spice/th_top.spice | phase_gen, two drivers and two th_half, each half's inx on the other half's input (hand-written) |
| th_model | model/th_model.sv | real-number model of the pair, built by Verilator |

The reason for each size is written beside the device in its schematic. th_half is drawn by layout/th_half.tcl with the kit's device generators and explicit wires, and the same script places a mirrored copy for the pair. phase_gen and drivers stay schematic and carry estimated wire loads as capacitors named Cw_*. Design failures met on the way are in doc/design-notes.md, and the review of the architecture and of the first circuit is in doc/design_review.rst.

![Layout of the pair](doc/plots/th_half_layout.png)

The picture shows th_half and its mirror image, drawn from build/layout/th_pair.gds by doc/plots/th_half_layout.py (`make plots`). th_half measures 7441.3 um2.

## Model

model/th_model.sv models the pair in real-number SystemVerilog, built by Verilator (`make model`), and the model bench (model/bench.tcl) characterises the blocks at each corner and runs it there. Its equations, its parameter file and its arguments are in model/README.md.

## Building and testing

The project needs the SKY130 PDK under $PDK_ROOT, xschem, ngspice, Magic, Verilator 5, Tcl 8.6 with tcllib, and `signoff`, the sign-off command installed on the machine. `make plots` also needs gnuplot, which .ci/run installs from Debian, and the klayout module of $PYTHON_EXE. `signoff` judges every row of the specification at every corner. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN, PARTIAL or FAIL are not.

| Command | What it does |
|---|---|
| `make` | netlists every schematic, draws th_half, runs every bench at tt side by side with `signoff sim` (logs in build/benches) and ends with the table of their figures and rows; it exits non-zero while a bench misses a row (today stress, on stress_junction) |
| `make layout` | draws th_half and the mirrored pair into build/layout with Magic |
| `make model` | builds the real-number model into build/model/th_model with Verilator |
| `make test` | the tcltest cases of the measurement scripts (`make tests`) and `signoff run` on every configuration in signoff/ (`make signoff`), muntrackhold.toml, th_half.toml and schematic.toml, which runs the mismatch row with th_half as its schematic |
| `make crossings` | hold, comp, stress, feedthrough and the clocking bench at the five crossings of the specification's ranges, outside CI, and doc/crossings.md from their logs |
| `make plots` | the sampling-edge plot, the model's spectrum and static error and the layout picture, from the sign-off run in build/signoff and from `make records` |
| `make records` | the static linearity over the 1024 codes and a 16384-point spectrum on the model, with the parameters of the sign-off run, into doc/long-records.md |

`.ci/run` installs the Debian packages that it needs, builds the netlists and the layout from source and runs the two parts of `make test`. It prints signoff/pending, its wall time and the CPU time (user and system) of all its children, and closes with a line `N passed, N failed`. On this machine (eight cores of a 2.8 GHz Xeon) the CI run on commit 3fed62c took 1308 s of wall time and 7773 CPU-s; pinned to two CPUs of different cores (`taskset -c 0,1`) the same code took 3982 s and 7594 CPU-s on commit 97b987b, with the same figures. The design notes give the periods and time points by part (section "Simulation budget of CI").

The configuration plants three faults, each a patch that `signoff run` applies to a copy of the project. tests/faults/phi_track_pullup_long.patch types the length of M10 of phase_gen, the pull-up of phi_track, as 15 um instead of 0.15 um, so the track window starts late and is cut short, and model_sndr must fail. tests/faults/dummy_chain_on_track.patch feeds the dummy chain of drivers from the track phase, and tests/faults/g_dummy_long_way.patch routes the g_dummy strap of the layout the long way round (about 10 fF more), and the compensation row must fail under each. The model fault is listed first, since signoff runs the faults last with the cores divided among them and its four corners of the model bench make the longest fault run. In the CI run on commit 3fed62c model_sndr read 44.13 dB at ss_cold under the model fault (78.28, 56.55 and 78.79 dB at tt, ss_hot and ff_cold) against 56 dB, and the compensation 532.2 % and 43.0 % at tt under the other two (1.86 % without a fault).

One bench at one corner runs with `signoff sim signoff/muntrackhold.toml hold --corner tt`. The benches are plain ngspice decks in benches/. Those that read a held value integrate with the trapezoidal rule at reltol 1e-6 and a 20 ps maximum step, the transistor record and the characterisation at reltol 1e-7, and the stress bench with gear at reltol 1e-6 and 20 ps; each reads its figures within their resolution of a 1 ps reference (design notes, time step of the benches). Each writes a small table into its run folder, and a Tcl script in meas/ computes the figures from it. The test inputs written for those scripts are in tests/cases/.
