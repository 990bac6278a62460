# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures come from the schematic unless stated otherwise.

## Charge split of the main switch moved with the corner

The first boot_main discharged g_main through a 6 um cascode and a 6 um pull-down. With ideal clocks, the error at 0.5 V differential with the dummies disabled was -1.42 mV at tt, -0.11 mV at ss_cold and -3.08 mV at ff_cold, while the dummies added a nearly constant +1.1 to +1.4 mV. The compensated error therefore ranged from +1.05 mV (ss_cold) to -1.65 mV (ff_cold). The slow gate fall let the share of channel charge that reaches CH depend on the corner.

The cascode and pull-down were widened to 20 um and the clock inverter of the cell to 4/8 um. The error with the dummies disabled then stayed between -0.56 and -0.96 mV at the four corners.

## Dummy over-compensated with a large boot_aux capacitor

With a 295 fF boost capacitor in boot_aux the dummy returned about 1.3 mV against 0.9 mV of main-switch error, so the residual at tt was about 50 % (ideal clocks, steep gate fall). The boost capacitor of boot_aux was reduced to 133 fF, which lowers the dummy gate gain (k a_aux from 0.94 to 0.88). The compensated error was then +0.03 mV at tt and at most 0.43 mV in magnitude at the other three corners.

## Bottom plate of boot_main dipped below ground at turn-on

The stress measurement found 2.54 V from gate to source on MKICK of boot_main, and a transient forward bias of 0.77 V on the bottom-plate junctions, at the start of every track phase. When the clock rises, MP draws the charge of the g_main load from the boost capacitor while the bottom plate floats, because MBOT has already let go and MBIN conducts only once g_main has risen. The plate fell to about -0.6 V.

A clock-gated NMOS from the bottom plate to the input was tried first. It charged the plate to the input before MKICK could pull the PMOS gate down, so MP never turned on and g_main stayed below 0.3 V. It was removed.

The fix keeps the plate at ground until MBIN conducts. MBOT of boot_main is driven through two long-channel inverters (about 0.3 ns) and widened to 8 um. The dip is now -0.06 to -0.12 V (ideal clocks, all four corners). The same delay in boot_aux would drain CA into ground through MBIN and MBOT, so boot_aux keeps the plain release and is mended as described below. The two cells are therefore the same booster except for the bottom-plate timing.

## Bottom plate of boot_aux dipped below ground at turn-on

The stress bench then found 2.40 V on MKICK of boot_aux at tt, with the aux plate at -0.6 V when its input sat at 0.4 V. Two causes were found. First, MKICK followed the clock directly, so MP connected the plate to g_dummy while MDIS still held g_dummy at ground for one inverter delay, and the boost capacitor drained into the discharge path. MKICK of boot_aux now follows clkd, the clock after a second inverter, so it conducts only once MDIS has let go. A series pair (clk and clkd) was tried first and left a floating node between the two devices, which sat 90 mV below ground at the end of the off phase. It was replaced by the single device.

Second, the g_dummy load draws its charge from the boost capacitor while the plate floats, until MBIN conducts. MBON (2 um, gate clkd) now feeds the plate from the aux node from the moment MBOT lets go. Because MBON lifts the plate toward the aux node, MKICK was widened to 4 um and MPU became a weak keeper (0.42/1 um), so that the kick still turns MP on at an aux level of 1.4 V. The dip is now -0.10 to -0.11 V at tt, ss_cold and ff_cold (ideal clocks). With the dummy stronger, the boost capacitor of boot_aux was raised from 133 fF back to 295 fF, which gave a residual of 0.8 % at tt.

An earlier check of the aux plate read its minimum after the second run of the deck, with the dummies disabled, and so reported no dip. Each measure of an enabled run now sits directly after that run.

## Main-switch error moves with the corner under real clocks

With the transistor phase generator and drivers, the error with the dummies disabled is -0.48 mV at tt, -0.72 mV at ss_hot, -1.03 mV at ss_cold and -2.43 mV at ff_cold (schematic, comp bench run by `signoff sim` at each corner), while the dummies add a nearly constant +0.5 mV. The hold error at ff_cold is therefore -1.93 mV, outside the specification's 1.5 mV.

Part of the spread comes from the turn-off of boot_main. MP stays on until g_main has fallen below the plate by a threshold, so MDIS also discharges the boost capacitor, whose bottom plate still sits on the input through MBIN while MS conducts. A trial that lifted the gate of MP at the clock edge through a 19 fF capacitor from clkb, with MREL as a weak keeper, moved the error with the dummies disabled to -1.25 mV at tt and +0.44 mV at ff_cold. This confirms the mechanism but did not close the row, and it was not kept.

## Corner spread closed by a narrower main switch

The spread of the error with the dummies disabled scales with the single-ended pedestal, which was -34 mV a side at tt and -46 mV at ff_cold with MS at 40 um. Three attempts were made on the schematic with the estimated wire loads still in place. Each figure is the held differential error at the fourth hold, in mV, with the dummies enabled and disabled, from the comp deck as `signoff sim` writes it (same models and start-up file) run by ngspice at each corner, outside sign-off. The crossings are (a) ss, 1.62 V, -40 C, R and C low, (b) ff, 1.62 V, 125 C, R and C high, (c) ff, 1.98 V, 125 C, R and C low, and (d) tt at -40 C and 125 C.

The first attempt halved MS to 20 um, with MD at 10 um and MSA at 4 um, all else kept. The pedestal fell to -18 mV a side at tt and the error with the dummies disabled to -0.20 (tt), -0.60 (ff_cold) and -0.42 mV (ss_cold) at 0.5 V, but the dummies then over-compensated at tt (+0.21 mV enabled).

The second attempt swept the boot_main capacitor at a boot_aux capacitor of 10 um, at 0.5 V differential. The error with the dummies disabled moves in opposite directions at tt and ff_cold as a_m changes, and the side of 16 um puts both near their smallest.

| boot_main CB side (um) | tt on / off | ss_hot on / off | ss_cold on / off | ff_cold on / off | (c) on / off |
|---|---|---|---|---|---|
| 13 | -0.436 / -0.695 | | -0.042 / -0.357 | +1.356 / +1.147 | |
| 15 | -0.367 / -0.667 | -0.287 / -0.561 | +0.056 / -0.230 | +0.300 / +0.122 | +0.080 / -0.168 |
| 16 | -0.125 / -0.442 | -0.338 / -0.613 | -0.036 / -0.316 | -0.092 / -0.284 | -0.049 / -0.280 |
| 17 | +0.117 / -0.195 | -0.362 / -0.639 | -0.138 / -0.416 | -0.390 / -0.595 | -0.256 / -0.480 |
| 18 | +0.265 / -0.028 | -0.365 / -0.641 | -0.231 / -0.509 | -0.630 / -0.842 | -0.459 / -0.682 |
| 20 | +0.263 / +0.010 | -0.331 / -0.609 | -0.374 / -0.655 | -0.987 / -1.210 | -0.779 / -1.004 |

The third attempt kept the boot_main capacitor at 16 um and set the boot_aux capacitor back to 12 um for the null at tt. The balance then holds over the range at tt (residual 13, 7 and 8 % at 0.25, 0.5 and 1.0 V) and the enabled error stays within 0.61 mV at 0.5 V at every corner and crossing.

| Corner | 0.25 V on / off | 0.5 V on / off | 1.0 V on / off |
|---|---|---|---|
| tt | -0.032 / -0.240 | -0.032 / -0.442 | -0.067 / -0.851 |
| ss_hot | -0.142 / -0.310 | -0.275 / -0.613 | -0.506 / -1.192 |
| ss_cold | +0.017 / -0.156 | +0.035 / -0.316 | +0.022 / -0.703 |
| ff_cold | +0.050 / -0.104 | +0.032 / -0.284 | -0.461 / -1.106 |
| (a) | -0.038 / -0.151 | -0.089 / -0.322 | -0.301 / -0.799 |
| (b) | -0.129 / -0.393 | -0.259 / -0.791 | -0.550 / -1.625 |
| (c) | +0.064 / -0.107 | +0.066 / -0.280 | -0.409 / -1.124 |
| (d) -40 C | +0.321 / +0.181 | +0.606 / +0.317 | +0.881 / +0.239 |
| (d) 125 C | +0.097 / -0.071 | +0.154 / -0.184 | -0.021 / -0.709 |

With MS at 40 um the same runs had read -0.765 / -1.218 mV at (d) -40 C and -1.488 mV enabled at (c). The narrower switch also raised the SFDR at tt from 75.4 to 86.0 dB and at ss_hot to 92.1 dB, kept the settling error under 0.001 mV at ss_hot, and lifted the aux node at 0.4 V a side to 183 mV at ff_cold, since the smaller dummy draws less from CA (`signoff sim ... --corner X --samples 0`, schematic). These figures were taken before the wire estimates left the schematic and the layout was extracted. The balance on the extracted layout is in the entries below.

## SFDR at the slow corners against the balance at tt

With the layout extracted and the balance first set at a boot_main capacitor of 13 um, the SFDR fell to 62.4 dB at ss_cold and 63.1 dB at ss_hot (limit 60 dB), against 75.3 dB at tt. The spur is the aliased third harmonic (bin 29). The fitted error of that record is not a function of the input alone: near the peaks it jumps between +0.2 and -0.7 mV at the same level, so the sample depends on the one before it. At ss_cold the boosted gate ends the track at only 1.08 V above a 1.4 V input, because the boost capacitor loses about a third of its charge to the gate load, and MS is barely on at the top of the range. The figure is very steep in the boot_main capacitor, while the error with the dummies disabled at tt grows with it faster than the dummy can follow.

The attempts below are on the extracted th_half, with the comp and sfdr decks that `signoff sim` writes run by ngspice, outside sign-off (the first and last rows also through `signoff sim ... --samples 0`).

| boot_main CB side (um) | boot_aux CB side (um) | SFDR ss_cold (dB) | SFDR ss_hot (dB) | tt on / off at 0.5 V (mV) | tt residual (%) |
|---|---|---|---|---|---|
| 13 | 20 | 62.4 | 63.1 | +0.004 / -0.338 | 1.3 |
| 13.5 | 20 | 66.8 | 67.5 | -0.070 / -0.407 | 17.3 |
| 14 | 20 | 70.7 | 71.4 | -0.115 / -0.484 | 23.8 |
| 14 | 28 | | | -0.168 / -0.484 | 34.7 |
| 15 | 20 | 78.5 | 79.9 | -0.330 / -0.666 | 49.5 |
| 16 | 20 | 86.2 | 89.9 | -0.454 / -0.798 | 56.9 |

A larger boot_aux capacitor does not buy the balance back. At 28 um the extracted plate of the larger MIM adds about as much parasitic capacitance to the boosted node as the capacitor adds boost, and turning the MIM round only moves that parasitic from one plate to the other. Three other levers were tried and not kept. An NMOS from vdd to g_main on the clock, as MLIFT does for g_dummy, lifted the SFDR to 78 to 83 dB at the slow corners but moved the error at ff_cold to +1.3 mV. Narrowing MBIN of boot_main to 1 and 2 um changed the errors by under 0.1 mV. A capacitor from clkb to pg, which turns MP off at the clock edge so that g_main discharges without the boost capacitor and the input is not drawn on while MS still conducts, made the error with the dummies disabled more alike across corners (-0.67 to -1.0 mV) but larger than the dummy can return.

Every figure in this entry was taken with the benches' former 10 ps maximum step, which the next entry shows to be too coarse for the held error, so the tt residuals above are off by up to 0.1 mV of error and the ff_cold errors by up to 0.7 mV. The SFDR figures are less affected.

## Integration error of the 10 ps step

While the balance was being set on the extraction, the error at ff_cold jumped by 0.6 mV between two layouts whose nets differed by about 1 fF. The same comp deck run with smaller steps showed that the 10 ps maximum step of the benches, not the circuit, was moving. The held error is the difference of two pedestals of about 20 mV a side, and the sampling edges last 20 to 50 ps.

| Netlist (extracted th_half) | Corner | Step | Enabled / disabled at 0.5 V (mV) |
|---|---|---|---|
| MLIFT on g_main, 12 um boot_main capacitor | ff_cold | 10 ps | +1.194 / +0.824 |
| same | ff_cold | 5 ps | +0.455 / +0.106 |
| same | ff_cold | 2 ps | +0.487 / +0.124 |
| same | ff_cold | 1 ps | +0.486 / +0.123 |
| same | ff_cold | 10 ps, reltol 1e-4 | +0.468 / +0.148 |
| same | tt | 10 ps | +0.025 / -0.336 |
| same | tt | 2 ps | +0.142 / -0.206 |
| same | tt | 1 ps | +0.142 / -0.208 |

A tighter reltol alone left 0.07 mV of error in the full comp deck at tt. The benches that measure a held value (func, startup, hold, comp, sfdr, settle and power) now limit the step to 2 ps, which was also faster than 10 ps in these decks. The sfdr deck interpolates its record back onto a 10 ps grid before writing it. The stress bench keeps 10 ps, since it writes every node and judges volts, not microvolts.

## MLIFT on g_main

With 2 ps steps the balance was set again, the runs being the comp and sfdr decks of `signoff sim` run by ngspice on the extraction. Without a lift on g_main, a 13.5 um boot_main capacitor read -0.155 / -0.504 mV at tt (31 %), and the SFDR at the slow corners stayed at 66.9 and 67.5 dB, because the boost capacitor also has to charge the gate load from ground and is left with only 1.1 V of boost at 1.4 V input at ss_cold. MLIFT, a 1.5 um NMOS from vdd to g_main on the clock, gives the gate its first charge from the supply, as the MLIFT of boot_aux does for g_dummy. The boost then holds up at the top of the range, and the main switch's error with the dummies disabled falls, so the dummy's charge covers it again.

| boot_main | tt on / off (mV) | ss_hot on (mV) | ss_cold on (mV) | ff_cold on (mV) | SFDR ss_cold / ss_hot (dB) |
|---|---|---|---|---|---|
| 13 um, no MLIFT | -0.137 / -0.487 | +0.135 | -0.143 | +0.099 | |
| 13.5 um, no MLIFT | -0.155 / -0.504 | +0.128 | -0.146 | +0.076 | 66.9 / 67.5 |
| 15 um, no MLIFT | -0.218 / -0.567 | +0.093 | -0.176 | -0.009 | |
| 12 um, MLIFT 1.5 um | +0.142 / -0.206 | +0.346 | +0.101 | +0.487 | |
| 13 um, MLIFT 1.5 um | +0.069 / -0.280 | +0.301 | +0.057 | +0.389 | |
| 14 um, MLIFT 1.5 um | -0.003 / -0.353 | +0.254 | +0.010 | +0.292 | 79.1 / 81.8 |

The design keeps MLIFT at 1.5 um and the boot_main capacitor at 14 um. Redrawn and run through `signoff sim ... --samples 0` with the 2 ps benches, the comp bench reads -0.033 / -0.383 mV at tt (8.7 %), +0.122 mV at ss_hot, +0.002 mV at ss_cold and +0.256 mV at ff_cold, and the sfdr bench 92.0 dB at tt, 82.8 dB at ss_hot and 79.9 dB at ss_cold.

## MP of boot_aux held the boosted level at its turn-on

With MBON in place, the stress bench reported 2.27 V from drain to source on MP of boot_aux at tt and 2.43 V at ff_cold, at a turn-on during the full-scale sine. Bottom and top plate form a light floating pair once MBOT lets go, so MBON, the charge that MKICK takes from pg and the coupling of clkd lift both plates by several hundred millivolts within a few picoseconds, before MP has charged g_dummy. MP then holds the whole boosted level across its channel. A weaker MBON (0.42 um) and an MBON gated by a slower inverter brought MP to 2.16 and 2.13 V at tt but not below 2.30 V at ff_cold, and the weaker MBON let the plate dip to -0.16 V again. Holding the plate with MBOT until MP conducts drained CA through MBON and MBIN into MBOT (aux node 46 to 79 mV at ff_cold).

MLIFT (5 um, gate clkd) now lifts g_dummy from vdd toward vdd less a threshold while MP turns on. The top plate and g_dummy then rise together, and MLIFT turns off once g_dummy passes vdd less a threshold. g_dummy takes its first charge from the supply, not from CA, so the aux node also ends higher. MBOT was narrowed to 1 um, so its channel charge at release dips the plate less (MKICK from 2.10 to 2.09 V at ff_cold). A wider MLIFT lowers MP further but moves k a_aux (6 um: 0.9235).

| Bench, corner (schematic) | Before | After |
|---|---|---|
| stress, tt: MP of boot_aux, V | 2.27 | 1.90 |
| stress, ss_hot: MP of boot_aux, V | | 1.72 |
| stress, ss_cold: MP of boot_aux, V | | 1.72 |
| stress, ff_cold: MP of boot_aux, V | 2.43 | 2.06 |
| stress, ff, 1.98 V, 125 C, R and C low: MP of boot_aux, V | 2.43 | 2.09 |
| stress, tt: aux node at 0.4 V per side, mV | 144 | 212 |
| stress, ss_hot: aux node at 0.4 V per side, mV | | 234 |
| stress, ss_cold: aux node at 0.4 V per side, mV | | 241 |
| stress, ff_cold: aux node at 0.4 V per side, mV | 96 | 187 |
| stress, ff, 1.98 V, 125 C, R and C low: aux node at 0.4 V per side, mV | 94 | 184 |
| hold, tt: a_m, k a_aux | 0.9238, 0.9260 | 0.9237, 0.9247 |
| comp, tt: error with dummies on, off, mV | -0.004, -0.483 | -0.028, -0.483 |

## Open: stack node in the enable latch

The stress bench reports a forward bias at a phase end on the node between XM35 and XM36 in drivers: 0.010 mV at tt, 0.0036 mV at ss_hot, 0.0084 mV at ss_cold and 0.025 mV at ff_cold. The node is held at ground by XM36 and carries only a fraction of a femtofarad, so its time constant is a few picoseconds against a time step of about 30 ps. The trapezoidal rule then leaves an undamped numerical oscillation on it, of alternating sign from one time step to the next (about 14 uV at tt, 0.2 ns before the edge), and the value read at the phase end depends on where it falls between two points. The same deck with the gear method reads 0.00015 mV, on track_n of drivers. Swapping XM35 and XM36, so that the stack node sits under the enable device, moved the oscillation without removing it (0.0072 mV at tt).

A third attempt ran the whole stress deck that signoff wrote at ff_cold (th_half extracted with a 12 um MPRE and a 15 um boot_main capacitor, M38 in drivers) with the gear method of second order, once at the default tolerances and once with reltol 1e-4 and vntol 1e-7. Both read 0.000115 mV at a phase end, on the drain of XM26 of drivers (track_n), and 2.089 and 2.094 V as the largest voltage. The oscillation shrinks about two hundredfold but does not vanish, and the row bounds it at zero. The benches keep the trapezoidal rule, so that every bench integrates alike.

Every node held at a rail through a conducting device shows the same oscillation at the microvolt level. After the stack node, the largest at a phase end are the stack of the dummy NAND (XM15, XM16) and the output of XM19 in drivers (3 uV at tt), XM21 and XM23 of phase_gen (9 and 4 uV at ff_cold), clkb of boot_aux and the drain of MPU of boot_main (9 and 7 uV at ff_cold). No node sits beyond a rail at a phase end because of a physical current. The row stays open until the integration method or its tolerances are settled for the whole project.

On the extracted th_half with the delay chain of boot_main mended, the stress bench reads the largest forward bias at a phase end as follows (`signoff sim signoff/muntrackhold.toml stress --corner X --samples 0`).

| Corner | Forward bias at a phase end (mV) | Junction |
|---|---|---|
| tt | 0.0104 | source of XM35 in drivers |
| ss_hot | 0.0160 | drain of MINVP of boot_aux (clkb) |
| ss_cold | 0.0084 | source of XM35 in drivers |
| ff_cold | 0.0249 | source of XM35 in drivers |
| ff, 1.98 V, 125 C, R and C low | 0.0083 | drain of XM6 in phase_gen |

## Doubler after a long clock stop

Nothing keeps the clock running while the supply is up, so the boosters must survive a clock that starts after a long stop, or long after the supply. While the clock is stopped nothing refreshes the doubler nodes d1 and d2, and they leak to their operating point, about 0.1 V at tt (the cross-coupled pair is off at equal gate and source). The restart bench (benches/restart.sp) starts the transient from that point with the supply up, once with the clock stopped low and once stopped high, at 1.4 and 0.4 V a side, and reads the first two periods. Before the repair the first edge pulled one doubler node a supply below 0.1 V, where only its source junction held it near -1 V, and the cross-coupled device with its drain on vdd saw vdd plus that. On the extracted th_half of commit 52e3903 at tt (`signoff sim signoff/muntrackhold.toml restart --corner tt --samples 0`) it read 2.789 V from gate to drain on M1 of boot_main with the clock stopped high, 2.785 V on M1 of boot_aux with it stopped low, and 989 mV of forward bias on the source of M2 of boot_main. On the schematic it read 2.743, 2.436, 2.624 and 3.010 V at tt, ss_hot, ss_cold and ff_cold. The stress bench had missed it because its supply ramp couples the doubler nodes up to near vdd before the first edge.

Attempts, on copies of the restart deck with th_half as its schematic and the boost cells changed in the netlist (figures are the largest voltage on the doubler pair and MCHG):

| Change in both boosters | tt (V) | ff_cold (V) | ss_cold | Result |
|---|---|---|---|---|
| low-threshold cross-coupled pair | 2.70 | | | the operating point of the nodes rose only to 0.39 V |
| keeper on each node (low-threshold NMOS 0.42 um, gate and drain on vdd) | 2.53 | | | the nodes sit at 1.54 V, and the first edge lifts one node a full lift above the other while the pair refills it |
| keepers, pair 2 um | 2.08 | 2.21 | | the pair refills too slowly |
| keepers, pair 4 um | 1.96 (MCHG) | 1.90 (MCHG) | no forward bias | kept |
| standard-threshold keepers, pair 4 um | 1.88 (MCHG) | | 103 mV forward on the source of M2 | |

The wider pair loads d1 and d2, so C1 and C2 went from 4 to 4.5 um to hold the lift of d1 and the charge of the boost capacitor where they were. With 4 um capacitors the drive of MCHG fell, the boost capacitor of boot_main charged more slowly at the end of the off phase at ss_cold, and the coupling of that tail through MCHG and C1 left clkb 3.7 uV above vdd at a phase end (stress_junction); with 4.5 um it read 2.2 uV.

On the extraction the keepers then had to be set against the twelve crossings of tt, ss and ff with 1.62 and 1.98 V and -40 and 125 C (`signoff sim` of the restart bench on a configuration of those corners, not kept in the project). With low-threshold keepers MCHG of boot_aux reached 2.11 V at 1.98 V and 125 C with every process: a stop in the hold leaves the boost capacitor drained (top 1.63 V, bottom plate 1.59 V), so the first edge pulls top down to 1.04 V while d1 rises from its higher resting level to 3.17 V. Standard-threshold keepers rest lower and read 2.04 V there, and the source junction of M2 of boot_main at ss_cold is forward-biased by 46 mV at the first edge, below the 138 mV that the same runs read elsewhere in the circuit. The keepers are standard-threshold devices of 0.42 um.

On the extracted th_half with the repair the restart bench reads 2.008, 1.990, 1.977 and 2.097 V at tt, ss_hot, ss_cold and ff_cold, and 127.5, 128.3, 137.8 and 116.8 mV of forward bias (`signoff sim signoff/muntrackhold.toml restart --samples 0`). These are the devices of the running state, MCAS of boot_aux and the overshoot of dummy_0 in drivers at ff_cold. The doubler pair and MCHG of either cell stay at or below 1.73 V, with MCHG of boot_aux the largest, and at the crossings at or below 2.04 V. With half the step and reltol 1e-7 the bench reads 2.0078 V (tt) and 1.9766 V (ss_cold) against 2.0078 and 1.9771 V, and 127.6 and 138.3 mV against 127.5 and 137.8 mV.

The keepers also protect the first edges after power-up, which the stress bench still runs. Its largest voltage on the doubler and MCHG is 1.78 V (MCHG of boot_aux at ff_cold), and the pair no longer sets any figure. In the running state the wider pair drains part of d2's lift while clk rises ahead of clkb, so at ff_cold d2 reaches only vdd plus 0.77 V and M1 holds d1 at vdd through subthreshold conduction. d1 then settles a few millivolts above vdd through the boost phase, and its decay through C1 holds clkb 4.6 uV below ground at a phase end, the stress_junction figure at that corner.

## Delay inverters of boot_main kicked their outputs past the rails

The first delay stage of boot_main (MDLY1P 2/0.6 um, MDLY1N 1/0.6 um) takes each clkb edge in about 20 ps, and the channel charge of the device that turns off goes into clkbm, which carried only the gate of the second stage. On the extracted layout at ff_cold, clkbm fell 0.27 V below ground at the falling edge of clkb and rose 0.23 V above vdd at the rising edge, and the second stage passed a smaller kick on to clkbd. The stress bench read 248 mV of forward bias on the drain of MDLY1N at tt and 274 mV at ff_cold, and 2.25 V on MDLY1P and MDLY2P at ff_cold. Earlier trials that gave the first stage more drive, or a MIM load on clkbm, moved the hold error at tt by 0.4 to 1.0 mV.

Two gate capacitors now load clkbm. MLOADP (2/2 um, source and drain on vdd) is in inversion while clkbm is low and MLOADN (2/2 um, on vss) while it is high, so each takes the charge of the edge that would push clkbm past its rail. The first stage keeps its devices on clkb, with MDLY1P drawn at 3/0.4 um, the gate area of 2/0.6 um, so that it lifts the loaded clkbm within the former delay. MDLY2N is now short channel (1/0.15 um), so that MBOT lets go of the plate at the former time. With the capacitors alone the release came 0.5 to 1.0 ns later, and the track window fell to 7.42 ns at ss_cold and 7.82 ns at ss_hot. With MDLY2P also short channel, MBOT pulled the plate down so fast at the first hold edge after power-up that pg of boot_main stood 185 mV above top at tt, so MDLY2P stays at 2/0.6 um. MBOT therefore takes the plate about 0.5 ns later in the hold than before. The boot_main capacitor was set again for the null at tt, from 13 to 12.5 um.

Figures from `signoff sim signoff/muntrackhold.toml stress --corner X --samples 0` on the extracted th_half, read per device from the stress log and waveforms. The delays run from clkb to clkbd through the middle of the supply, and the plate dip is the lowest level of the boot_main bottom plate within 3 ns of a turn-on after the first.

| Corner | Forward bias on the delay chain, before / after (mV) | Largest voltage on the delay chain, before / after (V) | Turn-on delay, before / after (ps) | Turn-off delay, before / after (ps) | Plate dip at turn-on, after (V) |
|---|---|---|---|---|---|
| tt | 248 / 93 | 2.05 / 1.89 | 700 / 710 | 660 / 1150 | -0.055 |
| ss_hot | 222 / 88 | not read / 1.71 | not read / 960 | not read / 1690 | -0.056 |
| ss_cold | 219 / 111 | 1.84 / 1.73 | 1040 / 1130 | 940 / 1490 | -0.033 |
| ff_cold | 274 / 90 | 2.25 / 2.07 | 490 / 500 | 465 / 790 | -0.045 |
| ff, 1.98 V, 125 C, R and C low | not run / 87 | not run / 2.07 | not run / 540 | not run / 1050 | -0.088 |

The balance and the hold timing on the extracted th_half after the change, with the boot_main capacitor at 12.5 um (`signoff sim signoff/muntrackhold.toml comp` and `hold`, `--samples 0`). Before the change, at 13 um, comp at tt read +0.004 mV enabled, -0.338 mV disabled and a residual of 1.3 %, and the enabled error was +0.045 mV at ss_hot, -0.171 mV at ss_cold and -0.423 mV at ff_cold.

| Corner | Error on / off at 0.5 V (mV) | Residual (%) | Track window (ns) | Order margin (ps) |
|---|---|---|---|---|
| tt | +0.004 / -0.339 | 1.1 | 8.97 | 54.1 |
| ss_hot | +0.048 / -0.604 | 7.9 | 8.51 | 87.0 |
| ss_cold | -0.161 / -0.601 | 26.8 | 8.22 | 37.6 |
| ff_cold | -0.355 / -0.710 | 50.0 | | |

## Non-overlap spread too wide with inverter delay stages

The first phase_gen took each feedback of the NAND pair after inverter delay stages. The non-overlap then varied by a factor of 3.0 to 3.2 between ss and ff, which cannot fit 50 to 150 ps. The NAND outputs now feed each other directly, each loaded with an NMOS gate capacitor (W 2 um, L 1.8 um). The spread is about 1.7, and the non-overlap is 71 ps at ff_cold and 120 ps at ss_hot.

## Binned models abort on wide NMOS at ss

A prototype of drivers run with the kit's binned library stopped at ss (Pclm not positive) on an NMOS of 7 um or more at L 0.15 um, because the bin is chosen on total width. The continuous models that sign-off loads do not show the fault, but every NMOS of drivers stays under 7 um and the output device is repeated instead. The binned library also gave a non-overlap about 15 % away from the continuous models, so the MOS load was tuned with the sign-off header.

## Enable change at the sampling edge

A change of en applied exactly at the falling clock edge still reached that hold, because phi_track stays high for 0.3 to 0.5 ns after clk falls and the latch is transparent until then. A change during the hold phase never reaches the running hold. en therefore needs about 0.5 ns of setup before the sampling edge.

## Unused gate pad of the kit's MOS under the metal1 minimum area

The kit's generator draws a single-finger MOS with a gate contact at both ends. Only the top one is wired in th_half, and the bottom pad alone is 0.29 by 0.23 um of metal1, under the 0.083 um2 of met1.6. Magic's full rules flagged it on every single-finger device with L 0.15 um. The layout script extends that pad to 0.29 by 0.31 um.

## Capacitor tabs next to the MIM

The first tabs dropped each MIM plate to metal2 through a via stack 1.0 um above the plate. Magic's full rules require 1.34 um from capm to any metal3 of another net (capm.11), and the metal3 pad of the stack alone was under the 0.24 um2 of met3.6. The stack now sits 1.4 um above the plate with a 0.5 um square metal3 pad, and the channel keeps 2.0 um from the capacitor row.

## No free column for the doubler capacitors' stubs

With vss as the lowest track of the channel, the tap of every guard ring crossed the whole channel on metal2, and the 4 um doubler capacitors below found no column for their own stubs. The channel then had vss and vdd at the top. Since the rework of the wiring below, vss and vdd are again its two lowest tracks, so that no gate or plate track runs beside them. The capacitors find their columns because each tab now starts at the end of its plate that faces its devices and the channel holds 14 levels instead of 16.

## Compensation balance moved after extraction

Removing the estimated wire loads from the schematic, and then extracting the layout, each moved the balance between the main gate and the dummy gate. The figures below are at tt, from `signoff sim signoff/muntrackhold.toml` with `--samples 0`.

| Run | Netlist | err_mv | a_m | k_a_aux | err_off_mv | residual_pct |
|---|---|---|---|---|---|---|
| hold, comp | schematic with the estimated wire loads, in the sign-off run of the first circuit | | 0.924 | 0.926 | | 0.78 |
| hold, comp | schematic without them | 0.597 | 0.934 | 0.954 | -0.536 | 111.4 |
| hold, comp | extracted th_half (capacitance only) | -0.776 | 0.898 | 0.898 | -0.732 | 106.1 |
| hold at ss_cold | extracted th_half | -0.590 | 0.906 | 0.912 | | |

In the schematic without the estimates the dummy over-compensates (+1.13 mV of dummy charge against -0.54 mV of main-switch error). In the extraction it returns almost nothing (-0.04 mV). At the end of the hold the dummy gate swings 0.699 of the input difference, against 0.837 in the schematic, because the held aux level falls further when boot_aux's bottom plate joins CA (0.779 of the input difference against 0.878) and because a_aux is lower. The extraction puts 16.6 fF of wiring on g_dummy (8 fF estimated) and about 20 fF on the bottom plate of boot_aux besides its coupling to the boosted plate (3 fF estimated). Magic also extracts a coupling between the two plates of every MIM on top of the device, 52.5 fF on a bare 24.35 um MIM (4.4 %), which adds in the same proportion to CH, CA and both boost capacitors. g_main carries 26.2 fF of wiring.

The balance is to be set again on the extracted netlist, with the boot_aux capacitor or the load on g_dummy, at every corner. Until then the compensation row fails on the extraction, and the layout fault that lengthens g_dummy (130 % at tt) cannot show a change from pass to fail.

## Wiring on the gate and boost nodes

The first layout ran every net on one channel below the device row, each track from its first stub to its last, with the boost capacitors at the far ends of the row. The extracted wiring on g_dummy and on both plates of the boot_aux capacitor drew so much charge from CA that the dummy returned almost nothing. In the reworked layout the devices of each boost cell that sit on g come first from the switch, then those on bot and top (MCAS, MP, MPU, MREL, MBIN, MBON, MKICK, MBOT, MPRE, MCHG). MS, MSA and MD stand in that order, with MD mirrored so that both gate drops face their own boost cell, and both gate straps are 1.90 um of metal3. Each boost capacitor lies beside CH, under its own cell's bot and top devices. Its top plate carries a second tab at the far end for MPRE and MCHG, so that the plate joins the two halves of the top net. The gate tracks take the level next to the devices with d1 below them, and vss, vdd and the clocks lie at the bottom of the channel. Tracks are 0.33 um wide (the metal3 pad of via2) at 0.35 um spacing, and guard rings stand 1.2 um apart.

Capacitance in fF on each net from Magic's extraction (`signoff extract signoff/th_half.toml th_half`, capacitance only), before and after the rework. "Less pair" leaves out every capacitor between the two plates of the net's MIM, and "less bare" leaves out only the plate-to-plate coupling that Magic extracts on a bare MIM of that size (13.41 fF at 12 um, 23.28 fF at 16 um, 10.11 fF at 10.34 um, 52.55 fF at 24.35 um).

| Net | Before, all | Before, less pair | Before, less bare | After, all | After, less pair | After, less bare |
|---|---|---|---|---|---|---|
| g_dummy | 15.73 | 15.73 | 15.73 | 10.35 | 10.35 | 10.35 |
| xba_bot | 36.99 | 20.12 | 23.58 | 29.79 | 15.72 | 16.38 |
| xba_top | 34.83 | 17.95 | 21.42 | 30.96 | 16.88 | 17.55 |
| aux | 25.40 | 9.54 | 15.29 | 24.37 | 9.45 | 14.26 |
| g_main | 23.98 | 23.98 | 23.98 | 17.48 | 17.48 | 17.48 |
| xbm_bot | 46.59 | 20.12 | 23.31 | 41.22 | 17.32 | 17.94 |
| xbm_top | 46.32 | 19.84 | 23.04 | 43.09 | 19.19 | 19.81 |
| out | 68.17 | 9.07 | 15.62 | 66.08 | 8.24 | 13.53 |
| in | 16.49 | 16.49 | 16.49 | 15.75 | 15.75 | 15.75 |

The drawn area went from 7438 to 5880 um2. Part of every figure is fixed by the devices and the capacitors themselves, not by the wires. Extracted alone with the same settings, the bare 12 um MIM puts 4.77 fF from its bottom plate and 1.22 fF from its top plate to the substrate. The source and drain stripes of the devices on a net couple to their neighbours by about 0.16 fF for each micron of finger (0.77 fF between two 5 um stripes), and a PMOS well adds 1.4 to 2.8 fF to top. Summed over the devices, that share is roughly 4 fF on g_dummy, 8 fF on g_main, 8 fF on xba_bot and 6 fF on xba_top. The wiring of g_dummy is therefore down from about 12 to about 6 fF. A second row facing the channel from below would halve the length of the gate, bot and top tracks again.

Compensation at tt on the extracted th_half (`signoff sim signoff/muntrackhold.toml comp --corner tt --samples 0`, and the hold deck that signoff left, run with ngspice and measured by the hold measurement script):

| Run | Layout | err_on_mv | err_off_mv | residual_pct | err_mv (hold) | a_m | k_a_aux | order_ps |
|---|---|---|---|---|---|---|---|---|
| comp, hold | before | -0.483 | -0.457 | 105.7 | -0.518 | 0.908 | 0.909 | -49.2 |
| comp, hold | after | -0.539 | -0.824 | 65.4 | -0.557 | 0.916 | 0.926 | -14.2 |

Less wiring on g_main raises the error of the main switch alone (err_off_mv) from -0.46 to -0.82 mV, and the dummy now returns 0.28 mV of it. The residual is still above the row's 25 %, so the balance has to be set again, with the boot_aux capacitor or the wiring of g_dummy.

## Order margin under the first draw on CA

The order margin runs from the cut-off of MS (g_main falling through the input plus 0.5 V) to the first draw of boot_aux on CA. The draw was first taken as the earlier of the boot_aux bottom plate moving 10 mV either way from its level before the hold and the aux node moving 10 mV from its level at the cut-off. Taken that way, the margin was 6.0 ps at tt in the schematic, against the row's 20 ps. Both criteria fired on moves that draw nothing from CA. The turn-off of MBOT kicks the plate about 0.1 V below ground while it still floats, 6 to 12 ps after the cut-off, and MBON connects it to the aux node only 47 to 53 ps after the cut-off. On the p half the aux node moved by 10 mV 13 to 14 ps after the cut-off, under the channel charge and gate feed-through of MSA, whose gate (g_main, shared with MS) keeps falling. In extracted th_half the plate is also lifted by 11 to 13 mV through coupling 23 to 96 ps ahead of the cut-off, while the aux node rises with it, and the old measure read -49 ps at tt, -29 ps at ff_cold and -99 ps at ss_cold.

Charge drawn from CA can only flow through MBON and MBIN into the bottom plate, which then rises toward the aux node. The draw is therefore now the first rise of the plate 10 mV above the lowest level it has reached since the cut-off, and the aux node no longer counts. If the plate's lowest point since the clock edge comes before the cut-off, the running minimum starts there, so that a draw ahead of the cut-off reads as a negative margin. It does not start at the clock edge itself because of the coupling lift. The log gives the margin of each half in each record and the depth of the kick below the plate's level before the hold. A plate that never rises 10 mV within the hold fails the measurement.

After the change the row is met at all three corners, with the smallest margin on the n half at 0.4 V. The 10 mV rise is met early in the plate's recovery from its kick, 30 to 82 ps before the plate is back at ground, so the figure errs on the safe side.

The hold bench first saved the plate under its schematic name (xth.xhalfp.xba.bot), which extracted th_half names xth.xhalfp.xba_bot, so the bench stopped in ngspice on the extraction. It now probes the extracted name. The figures below come from the decks that signoff sim wrote for each corner with the first layout, the plate saved under its extracted name, run in ngspice and read by the hold measurement.

| Bench | Corner | Netlist | p at 1.15 V (ps) | n at 0.65 V (ps) | p at 1.40 V (ps) | n at 0.40 V (ps) | Order margin (ps) | Kick (mV) |
|---|---|---|---|---|---|---|---|---|
| hold | tt | extracted th_half | 49.67 | 47.81 | 50.42 | 46.26 | 46.3 | 141.1 to 141.2 |
| hold | ff_cold | extracted th_half | 42.06 | 39.84 | 42.88 | 37.98 | 38.0 | 151.6 to 151.9 |
| hold | ss_cold | extracted th_half | 26.16 | 24.66 | 26.95 | 23.67 | 23.7 | 140.1 to 146.7 |

## Order margin after the lift on g_main

With MLIFT holding dis at vdd through the track, MDIS has further to pull dis at the hold edge, g_main falls later, and the order margin at ss_cold fell to 14.9 ps against the row's 20 ps (extracted th_half, CI run of the sign-off configuration), and to 17.6 ps at ss, 1.62 V, -40 C with R and C low. A gate capacitor (M37, 2/1 um) on dummy_1 of drivers holds the dummy chain back. The hold bench (`signoff sim ... hold --samples 0`, extracted th_half) then reads 90.3 ps at tt, 94.6 ps at ss_cold and 74.9 ps at ff_cold, and the comp bench at tt is unchanged at 9.2 %. A later dummy costs only hold time, and the dummy is done within 666 ps of the main gate's midpoint at ss_cold.

## Open: held error depends on the previous sample

The held error of a sample depends on the level of the sample before it. In the comp bench at tt, the first hold after a step from 0.5 to 0.25 V differential reads +0.43 mV and the third +0.03 mV, and the first hold after a step from 0.25 to 1.0 V reads -1.68 mV and the third -0.52 mV. The dummies disabled show the same shift (+0.40 and -1.18 mV), so it comes from the main switch, at about -1.6 mV for each volt of step. The track phase itself settles to 0.0005 mV (settle bench), so the shift arises at the sampling edge. The function staircase, which steps by 0.25 V every period, therefore reads about 0.4 mV below the static hold error at the same level.
On the extracted th_half at tt, g_main ends the track 26 mV higher after a step from 0.4 to 1.4 V than with 1.4 V throughout, and 24 mV higher when the step comes 3 ns into the track, after the boost has settled, so the memory sits in boot_main. Removing MPRE, narrowing MCHG to 0.5 um, narrowing MPU to 0.42/1 um or taking MCAS off g_main did not remove it (ngspice on copies of the extracted netlist with a 10 ps step, so these figures carry that step's error). With a 13 um boot_main capacitor the same memory, larger at 1.4 V input at the slow corners, limited the SFDR there to 62 dB. The cause has not been isolated. The entry on the model agreement later found that the drive of MS is set when the track phase starts, from the input then and the value held before, and follows the input within the phase with a gain of 1 - k_track; the model carries that, but how much of the shift in the table below it accounts for has not been worked out.

| Bench | Corner | Netlist | Step (V differential) | First hold (mV) | Third hold (mV) |
|---|---|---|---|---|---|
| comp, dummies enabled | tt | schematic | 0.5 to 0.25 | +0.429 | +0.034 |
| comp, dummies enabled | tt | schematic | 0.25 to 1.0 | -1.676 | -0.517 |
| comp, dummies disabled | tt | schematic | 0.5 to 0.25 | +0.203 | -0.202 |
| comp, dummies disabled | tt | schematic | 0.25 to 1.0 | -2.691 | -1.513 |

## pg of boot_aux below ground at the hold edge

With the delay chain of boot_main mended, the largest forward bias of the stress run on the extracted th_half was on pg of boot_aux, at the drains of MKICK and MREL: 244 mV at tt, 220 mV at ss_hot, 213 mV at ss_cold, 241 mV at ff_cold and 242 mV at ff, 1.98 V, 125 C with R and C low. At the hold edge MDIS pulls g_dummy down through MCAS while pg, released by MKICK and MREL, still sits on the bottom plate, so MP stays on and the discharge path draws on the boost capacitor: the top plate falls from 2.17 to 1.73 V at ff_cold, the bottom plate follows it to -0.13 V, and g_dummy stops near 0.26 V until pg is back on top. The falling g_dummy drags the floating pg down through the gate of MP, to -0.24 V at ff_cold. MPU, a 0.42/1 um keeper, took nanoseconds to bring pg back to top.

MPU is now 1/0.15 um, as in boot_main. pg is then back on the plate while g_dummy falls, and MP lets go sooner. On copies of the stress deck that signoff wrote at ff_cold (extracted th_half, with M38 in drivers), pg reaches -0.117 V instead of -0.241 V and the bottom plate -0.126 V instead of -0.133 V. A 2/0.15 um keeper reached -0.081 V on pg and -0.122 V on the plate, but changes the turn-on more, and was not kept.

## Kick of boot_aux against its keeper

With th_half as its schematic, the mismatch row at tt (signoff/schematic.toml, 30 fixed seeds of the hold bench) read 12.69 mV against 3 mV on commit da378de: seeds 9 and 21 held -15.5 and -15.4 mV, and the other 28 held 0.36 to 0.66 mV. The extracted th_half read 0.31 mV over the same seeds. In the failing halves MKICK never pulled pg down to the bottom plate. MKICK and MBON share their gate (clkd) and their source (the bottom plate), and MBON (2 um) lifted the plate toward the aux node as a source follower, so MKICK kept only about a threshold of gate drive while the keeper MPU (1/0.15 um) held pg on the top plate with its gate on the low g. MP never turned on, g_dummy stopped at vdd less a threshold, and MD took back none of the channel charge. Without mismatch the schematic failed the same way at 1.0 V differential at ss_hot and ss_cold (edges bench, -12.5 and -12.3 mV). On the extraction the wiring of the drawn plate slowed the follower enough for the kick to win, with no margin that the design set.

Each change below ran on copies of the edges bench at the four corners and of the hold bench of seeds 9 and 21, th_half as its schematic with boot_aux changed in the netlist. The margin test repeats the run with MKICK at half its width and, apart, with MPU at twice its width.

| MKICK | MBON | Nominal | MKICK at half width | MPU at twice its width |
|---|---|---|---|---|
| 4 um | 2 um | fails (seeds 9 and 21, ss_hot and ss_cold at 1.0 V) | | |
| 4 um low-threshold | 2 um | wins | fails at ss_cold | |
| 8 um low-threshold | 2 um | wins | wins | wins |
| 4 um | none | wins | wins at a quarter width | wins |
| 4 um | 1 um | wins | fails at tt, ss_hot, ss_cold | fails at tt, ss_hot, ss_cold |
| 4 um | 0.42 um | wins | wins | wins |

On the extraction the 8 um low-threshold kick took the compensation at tt to 36.3 % (k a_out 0.746 against 0.767), past the 25 % limit, because it takes more charge out of the boost capacitor at turn-on. Without MBON the bottom plate dips further at the hold edge, where MBON still feeds it from the aux node while g_dummy falls, and junction_peak rose to 169.2 mV at ss_cold against its 170 mV bound. MBON is now 0.42 um, with MKICK at 4 um. The plate then follows the aux node only after the kick has pulled pg down, and MBON still supports it at turn-off.

On the extraction (`signoff sim signoff/muntrackhold.toml BENCH --samples 0`) the hold error reads +0.016, -0.141, -0.021 and +0.321 mV at tt, ss_hot, ss_cold and ff_cold, the compensation at tt 3.35 % (1.64 % with the 2 um MBON), junction_peak 142.6, 141.0, 155.9 and 125.2 mV (127.7 to 140.6 mV before), stress_voltage at most 2.097 V, and the restart rows at most 2.097 V and 142.3 mV. The kick also wins on the extraction at half width and against a keeper of twice its width, at every corner at 1.0 V differential (k a_aux 0.959 to 0.967). With th_half as its schematic the mismatch row reads 0.82 mV (`signoff run signoff/schematic.toml`), the 30 seeds holding 0.36 to 0.73 mV.

## MP of boot_main forward-biased at power-up

The stress bench ramps the supply in 5 ns with the clock idle high, so boot_main starts in its track state. MLIFT lifts g_main to vdd less a threshold of MCAS (1.28 V at ff_cold) at once, and MBIN holds the bottom plate at the input (0.4 V per side), so the top plate sits at the input plus the little charge that MPRE (0.42 um) has given the boost capacitor: 0.79 V at ff_cold. g_main, the drain of MP, then stood 0.49 V above top, which is MP's well, for 25 ns until the first clock edge: the largest forward bias of the run at every corner (366 mV at tt, 301 mV at ss_hot, 240 mV at ss_cold, 492 mV at ff_cold). The same state made the bottom plate of boot_main fall to -0.28 V at the first turn-on at ss_cold, where the boost capacitor held only what MPRE had given it and g_main rose too little for MBIN to conduct.

A wider MPRE charges the capacitor while the supply ramps. The first five rows come from copies of the stress deck that signoff wrote (extracted th_half, with M38 in drivers and MPU of boot_aux at 1/0.15 um, MPRE changed in the extracted netlist), run in ngspice and measured by the stress script. The last two come from `signoff sim signoff/muntrackhold.toml stress --samples 0` on the layout redrawn with those sizes.

| MPRE of boot_main | Boost capacitor side (um) | Largest forward bias at ff_cold (mV) | at tt (mV) | Junction |
|---|---|---|---|---|
| 0.42 um | 14.5 | 492 | 366 | drain of MP of boot_main, power-up |
| 2 um | 14.5 | 298 | | the same |
| 4 um | 14.5 | 215 | | the same |
| 8 um | 14.5 | 167 | 155 | the same |
| 12 um | 14.5 | 148 | 141 | pg and bottom plate of boot_aux at the tt hold edges |
| 12 um, drawn with four fingers | 15 | 179 | 164 | drain of MP of boot_main, power-up |
| 12 um low-threshold (nfet_01v8_lvt), drawn with four fingers | 16 | 125 | 141 | bottom plate of boot_aux at the hold edges |

A standard-threshold MPRE can bring the top plate only to vdd less its own threshold under body effect, about 1.23 V at ff_cold, barely above the lifted g_main, so each doubling of its width gains less. The low-threshold device settles higher, and the junction of MP is no longer the largest of the run. MPRE is off in operation, with its gate and drain at vdd and its source on the top plate at or above vdd. Its leakage at ff, 1.98 V, 125 C moves the held error by 6 uV (0.5 V differential, extracted th_half, a hold deck like the comp bench at 2 ps steps). The first turn-on at ss_cold no longer dips the bottom plate of boot_main below -0.06 V.

## Balance set again after the boost cells changed

The wide MPRE loads the top plate of boot_main and MPU of boot_aux changes the dummy's turn-on, so the dummies over-compensated at tt. The boost capacitor of boot_main sets the balance, as before. Each row below is the comp bench at tt on the layout redrawn with that capacitor and extracted (`signoff sim signoff/muntrackhold.toml comp --corner tt --samples 0`), held errors at 0.5 V differential:

| MPRE of boot_main | Side of the boot_main capacitor (um) | On (mV) | Off (mV) | Residual (%) |
|---|---|---|---|---|
| 0.42 um, before | 14.5 | -0.036 | -0.385 | 9.2 |
| 12 um | 15 | +0.062 | -0.293 | 21.2 |
| 12 um low-threshold | 16 | -0.042 | -0.397 | 10.5 |
| 12 um low-threshold | 15.75 | -0.019 | -0.374 | 5.0 |
| 12 um low-threshold, with MBOT of boot_aux at 2 um | 15.75 | -0.034 | -0.374 | 9.1 |

The side is now 15.75 um. Copies of the 15 um extraction with only the capacitor changed in the netlist had put 16 um at -0.018 mV; the redrawn layout moved it by another 24 uV, so the last step was taken on the layout.

## Enable latch node below ground at ff_cold

On the extracted th_half at ff_cold the largest voltage of the stress run was 2.116 V from gate to source on M31 of drivers, at 230.44 ns during the sine, with latch_n 0.136 V below ground. It was hidden behind the delay inverters of boot_main before. The latch_n node is held low by M29 and M30 while phi_track is high, and by M35 and M36 once track_n has risen. At ff_cold phi_track falls from a 2.06 V overshoot to 0.18 V in 40 ps, and track_n, one small inverter later, first dips to -0.07 V and then rises. In between, the gate-drain capacitance of M29 and M34 on the falling phi_track, and that of M28 on the dipping track_n, pull the lightly loaded latch_n below ground before M35 conducts.

Three changes were simulated on copies of the stress deck that signoff wrote at ff_cold, extracted th_half, run in ngspice and measured by the stress script:

| Change | latch_n lowest (V) | Largest voltage of the run (V) | Where |
|---|---|---|---|
| none | -0.136 | 2.116 | M31 of drivers, gate to source |
| clocked devices moved to the rail side of each stack (M27 with M28, M29 with M30, M33 with M34, M35 with M36) | | 2.298 | M34 of drivers; keep_up, now floating between two off devices, is lifted 0.27 V above vdd |
| PMOS gate capacitor 1/1 um from latch_n to vdd | | 2.148 | M34 of drivers, at power-up, where the capacitor holds latch_n to the rising supply |
| NMOS gate capacitor 2/1 um from latch_n to vss (M38) | -0.066 | 2.086 | MBOT of boot_aux |

M38 is kept. latch_n drives only the gates of M31 and M32, and the enable pin is static, so the slower latch costs nothing.

## MBOT of boot_aux at ff, 1.98 V, 125 C

`make crossings` on commit bd41aa1 (extracted th_half) met junction_peak at every crossing (137 to 163 mV) but read 2.124 V from gate to drain on MBOT of boot_aux at ff, 1.98 V, 125 C with R and C low. At the hold edge MP still conducts while MDIS discharges g_dummy, so the boost capacitor is drained and its bottom plate follows the top plate down to -0.16 V, which a 1 um MBOT does not hold. MBOT is now 2 um. On copies of the stress decks that signoff wrote (extracted th_half, MBOT changed in the extracted netlist):

| Corner | MBOT 1 um: largest voltage (V) | 2 um (V) | 1 um: plate lowest (V) | 2 um (V) | 2 um: largest forward bias (mV) |
|---|---|---|---|---|---|
| ff, 1.98 V, 125 C, R and C low | 2.124 | 2.080 | -0.159 | | 119 |
| ff_cold | 2.084 | 2.084 | -0.126 | -0.090 | 104 |
| tt | | 2.018 | | -0.102 | 120 |
| ss_cold | | 2.043 | | -0.075 | 141 |

The held error at 0.5 V differential with the dummies enabled moves from -0.019 to -0.030 mV at tt (a hold deck like the comp bench, 2 ps steps, extracted th_half), and the comp bench on the redrawn layout reads -0.034 mV against -0.374 mV, a residual of 9.1 % (`signoff sim signoff/muntrackhold.toml comp --corner tt --samples 0`). On the same layout the stress bench at ff_cold reads 2.084 V and a largest forward bias of 104 mV.

## Stress at 1.98 V with slow or typical transistors

The locked corners never put ss or tt at 1.98 V, where the boost is largest and the devices slowest. signoff/high_supply.toml runs the stress and restart benches at ss, 1.98 V, -40 C and 125 C (R and C high) and at tt, 1.98 V, -40 C, and the dropout bench (benches/dropout.sp) there and at ff_cold. The dropout bench lets the supply fall in 10 ns, stay off for 100 ns and return in 10 ns with the clock running and en on the same supply, and judges two periods from the moment the supply is back at its value; while it is off, the boosted plates keep their charge above the collapsed supply, outside the specification's range. On commit 86c0ce6 the configuration read 2.1254 V at ss, -40 C (MCAS of boot_aux, drain to source), 2.1031 V at ss, 125 C (MBOT of boot_aux, gate to drain) and 2.1080 V at tt, -40 C (MINVDN of boot_aux, with clkb 0.13 V above vdd at the first hold after power-up), and the dropout bench 2.1282, 2.1152 (MCHG of boot_aux at the first edge after the return), 2.1035 (M18 of drivers) and 2.0967 V. At 1.98 V every logic node that a fast edge drives stood 0.08 to 0.13 V beyond a rail, kicked through the gate-drain capacitance of the stage that the edge switches: dummy_0 and main_0 of drivers 0.12 V, clkb of boot_aux 0.11 V (0.13 V at the first edge after power-up, where the doubler refills d1 through C1), the discharge node of boot_main 0.11 V. At the hold edge MDIS of boot_aux pulled its discharge node down about 100 ps before g_dummy followed, and the boost capacitor, still joined to g_dummy through MP, drained into the discharge path and pulled the bottom plate 0.12 V below ground.

Attempts, each on copies of the decks that signoff wrote (extracted th_half, the change made in the netlist), at the three new corners and with the hold, comp and stress benches at the locked corners:

| Change | Result | Kept |
|---|---|---|
| MDIS of boot_aux 1.5 um | MCAS no longer the largest; at the first turn-off after a stop g_dummy stood above the top plate, 203 mV of forward bias on MP at ss_hot | no |
| a PMOS holding the discharge node of boot_aux at vdd through the hold, as in boot_main | MCAS 2.175 V at ss, 1.98 V, -40 C | no |
| MCAS of boot_aux 4.5 um | MCAS met, MBOT of boot_aux 2.113 V at ss, 1.98 V, 125 C | no |
| MBOT of boot_aux 2.5 and 3 um | MBOT met, MCHG 2.16 and 2.25 V at the first edge after the return, 155 and 191 mV of forward bias in the restart bench at ss_hot | no |
| MDIS of boot_aux gated by a NOR of ck_dummy and clkd, so that it waits for MBOT | g_dummy below ground, MLIFT 2.18 V, forward bias up to 481 mV | no |
| output stage of drivers at half width | the kick on clkb of boot_aux fell only from 0.128 to 0.119 V, order margin at ss_cold 65 ps against 103 ps | no |
| MINVP of boot_aux 4 um | the kick on clkb unchanged, order margin at ss_cold 31 ps | no |
| gate capacitors of 2 by 1 um on main_0 and dummy_0 | the drivers' nodes met, hold settling at ss_cold 1.89 ns and order margin 54 ps | at 1 by 1 um |
| gate capacitor of 2 by 1 um on clkb of boot_aux | clkb 0.107 V above vdd; slower MDIS, so MCAS met | at 3 by 1 um |
| gate capacitors of 1 by 1 um on the stack nodes of phase_gen | M3 of phase_gen met after the return | yes |
| C1 of boot_aux 4 um, less lift at the first edge after the return | MCHG met, but clkb lost part of its load and MBOT read 2.106 V | no |
| MCHG of boot_aux 3 um, so that the top plate follows the doubled gate | MCHG and MBOT met, every junction peak lower | yes |

The kept design adds M40 and M41 (1 by 1 um) to drivers, M25 and M26 (1 by 1 um) to phase_gen and MCLKB (3 by 1 um) to boot_aux, and widens MCHG of boot_aux to 3 um. On the extracted th_half, `signoff run signoff/high_supply.toml` reads at most 2.096 V in the stress, restart and dropout benches and 126.7 mV of forward bias. The largest figure at 1.98 V is now MDIS of boot_main, from drain to source, at every sampling edge: the rising clkb kicks the discharge node 0.11 V above vdd through the gate-drain capacitance of MLIFT and MDIS. That node sets the slope of the sampling edge, on which the balance rests, and was left as it is. `signoff sim signoff/muntrackhold.toml BENCH --samples 0` reads stress_voltage 1.954, 1.972, 1.998 and 2.088 V at tt, ss_hot, ss_cold and ff_cold (2.016, 2.001, 2.047 and 2.097 V in the CI run on commit 3fed62c), junction_peak 108 to 142 mV, stress_junction 0.155, 0.304, 0.288 and 4.61 uV (4.57 uV at ff_cold before these changes), the compensation at tt 1.04 %, hold settling at ss_cold 1.847 ns (1.759 ns before) and the order margin at ss_cold 91 ps (103 ps before).

## Open: misses at the corner crossings

`make crossings` on commit 9e782c4 (extracted th_half, schematic phase_gen and drivers) runs eight crossings, the earlier five and ss and tt at 1.98 V. It meets the hold error within 0.31 mV, the order margin at 84 ps or more, the aux node at 236 mV or more, stress_voltage and the restart bench at 2.096 V or less and junction_peak at 150 mV or less at every crossing, and the residual on the slope runs from 1 to 83 %. Only stress_junction misses, by 0.35 to 13.6 uV at every crossing. The largest, at ss, 1.62 V, -40 C with R and C low, is clkb of boot_main held above vdd at a phase end by the slow settling of d1 through C1 (entry on the doubler after a long clock stop); the same bench on commit bca597d, before the changes for the stress at 1.98 V, read 13.4 uV, and on commit 5d4ac45, before the doubler keepers, 5.6 uV. The figures are in the corner crossings table.

## Model bench on the three blocks

The first run of the model bench (`signoff sim signoff/muntrackhold.toml model --corner tt --samples 0`) stopped in ngspice with "unknown subckt" for phase_gen: with `cell = "th_half"` the netlist that signoff hands to a command holds only th_half. The bench now names all three blocks in its cell key, and its decks find phase_gen and drivers in their schematics and th_half in its extraction, as every other bench does.

The characterisation first stepped the input 1 ns into a track phase, as the comp bench does. There the step met the turn-on of g_main, out undershot, and one settling fit read 13 ps. The steps now come 4 ns into the track phase, where all twenty fits are clean exponentials (rms residual of the log error under 0.0007).

The kT/C estimate first ran .noise with the clock held high as a DC level. The boost capacitor then holds no charge, g_main sits at 1.6 V at tt and 1.24 V at ss_cold, MS is nearly off, and the estimate read 49.7 uV at tt and 3 uV at ss_cold. The noise deck therefore places a second switch of MS's size from inp to outp, outside th_top, with its gate held at the boosted level that the staircase measured at the common mode (2.327 V at tt). It reads 53.6 uV at tt against 57.2 uV for kT/C on c_out, and 44.6 uV at ss_cold against 47.7 uV. That switch is a test device of the estimate only, and no source stands in the circuit of any other run.

With the dummies disabled the held errors of one half run from -18.7 to -19.5 mV over 0.4 to 1.4 V at tt, and with them enabled from -2.5 to -2.7 mV. The linear charge equations of the model fit these to 0.025 fC for the main switch and 0.018 fC for the dummy, against charges of about 24 and 21 fC.

## Model agreement: the drive of the main switch and the measured charges

The model bench (`signoff sim signoff/muntrackhold.toml model --samples 0` at tt, ss_cold and ff_cold, and the CI run on commit 87bd5c5 at ss_hot, extracted th_half) first read the model's SFDR on the 64-point record against the transistors' on the same record as follows. Both put their largest spur at bin 29, the third harmonic.

| Corner | Model SFDR (dB) | Transistor SFDR (dB) | Difference (dB) | Model SNDR, 4096 points (dB) |
|---|---|---|---|---|
| tt | 96.5 | 97.3 | -0.8 | 79.4 |
| ss_hot | 80.8 | 84.8 | -4.0 | 76.8 |
| ss_cold | 79.3 | 83.5 | -4.1 | 77.3 |
| ff_cold | 108.1 | 91.5 | +16.6 | 80.1 |

At ss_cold the model's third harmonic came from the on-resistance, which the characterisation finds rising from 69 to 95 ohm over 0.4 to 1.4 V: with a constant 80 ohm the model read 100.3 dB. At ff_cold the on-resistance moves only from 46 to 52 ohm, and the transistors carried a third harmonic of about 27 uV that the model lacked. Three attempts were made on the parameters characterised at each corner, with the model run by hand on them:

| Attempt | tt (dB) | ss_cold (dB) | ff_cold (dB) |
|---|---|---|---|
| as characterised, input steps 4 ns into the track phase | 96.5 | 79.3 | 108.1 |
| input steps 7 ns into the track phase, so that the on-resistance is the one near the cut-off (characterisation run again) | 96.5 | 79.3 | 108.1 |
| cut-off where g_main falls through the input plus the threshold of MS with body effect (0.80 to 0.89 V at ff_cold) rather than plus 0.5 V, taken from t_cut less (vth - 0.5) over a fall rate of 50 V/ns | | | 104.9 |

The cause was then taken apart on the transistor record itself: the sfdr deck that the model bench wrote in the CI run on commit 87bd5c5, run by ngspice outside sign-off at ss_cold and ff_cold with g_main and the input node saved, at 31 cycles in 64 periods and again at 3 cycles (tt at 3 cycles only). The third harmonic is given as a phasor against the cube of the tone, so that a static bend reads in phase (real) and a timing or tracking error in quadrature (imaginary), in uV of the differential record.

| Record | Transistors | Model as first built |
|---|---|---|
| ff_cold, 3 cycles | -13.4 - 3.7j | +4.9 - 0.1j |
| ff_cold, 31 cycles | -26.8 + 5.2j | +3.6 - 1.5j |
| ss_cold, 3 cycles | +14.3 - 12.9j | -2.4 - 10.5j |
| ss_cold, 31 cycles | -23.1 - 62.6j | -19.5 - 106.5j |

Two causes came out of it.

- The static part. The two-term charge forms, A (a_m vdd - vth) + B (v + vth) and the dummy's, leave 0.023 to 0.031 fC rms at the five levels, some 20 uV of held error, and their cubic part was the whole difference at 3 cycles: the held errors of the staircase alone put the static third harmonic at -10.1 uV at ff_cold and +15.7 uV at ss_cold, as the transistors show. The model now adds what the two terms leave at each level (q_main_residual and q_dummy_residual), so that it holds the measured static error there.
- The drive of MS during the track phase. g_main less the input is not a_m(v) vdd of the level at each instant. In the staircase the drive after a step within the track phase follows the input with a gain of 1 - k_track (k_track 0.074 at ss_cold, 0.087 at ff_cold), while a track phase that starts at the new level shows the static slope of a_m vdd (0.096 and 0.116 per volt). So the drive is set when CB shares its charge at the start of the track phase, and in the 31-cycle record at ss_cold it differs from a_m(v) vdd by 10.4 mV rms. With the drive taken from the input at the start and k_track it still differs by 6.5 mV rms; a fit over both records puts the rest on the value held before the track phase, 0.011 (ss_cold) and 0.013 (ff_cold) of the drive for each volt that it stands above the input, and on a lag of the gate behind the input (23 and 5 ps), and leaves 0.13 and 0.25 mV rms. The lag is not in the model. The channel of MS forms between the input and that held value when the gate rises. This is also the memory of boot_main of the entry on the held error that depends on the previous sample. The characterisation now reads k_track across each level step, and k_prev from the run with the dummies disabled, whose input changes in the hold so that its first track phase at each level starts from the value held at the level before: 0.0105 at tt, 0.0092 at ss_hot, 0.0091 at ss_cold and 0.0122 at ff_cold.

The on-resistance enters the model at the drive of the moment, scaled by the overdrive over the threshold of MS, and the staircase's figure of each half is taken to the drive a_m vdd of a track phase that starts at the level. A check with ramps of 50 mV/ns through each level, up and down, in a track phase (ngspice on the staircase's netlists of the model bench runs, outside sign-off) gives on-resistances from the lag of out that sit 1.3 to 2.9 ohm above the step-settling ones at every level and corner, with the same bend, so the settling fit stands for a moving input.

The fourth attempt is the model as it now is, in three steps, each run by hand on the parameters that the model bench wrote at each corner (transistor SFDR as above):

| Step | tt (dB) | ss_hot (dB) | ss_cold (dB) | ff_cold (dB) |
|---|---|---|---|---|
| drive set at the start with k_track, on-resistance scaled by the overdrive, residual charges | 93.5 | 80.6 | 79.7 | 92.0 |
| the same, with the on-resistance of each level left at the drives of the two halves' steps | 94.9 | 82.8 | 82.0 | 91.8 |
| drive set at the start with k_track and k_prev, on-resistance scaled by the overdrive, residual charges | 99.2 | 83.5 | 82.3 | 93.0 |
| transistors | 97.3 | 84.8 | 83.5 | 91.5 |

The second row is shown only because it lies closer than the first: it leaves the end levels' on-resistance at drives above a_m vdd, which is not what a track phase that starts at the level has, and it was not kept. The third row is the model of the bench.

The model bench with it (`signoff sim signoff/muntrackhold.toml model --corner C --samples 0` at each corner, on copies of the working tree, extracted th_half) reads:

| Corner | Model SFDR (dB) | Transistor SFDR (dB) | Difference (dB) | Model SNDR, 4096 points (dB) | k_track | k_prev |
|---|---|---|---|---|---|---|
| tt | 99.21 | 97.34 | +1.86 | 79.40 | 0.0796 | 0.0105 |
| ss_hot | 83.54 | 84.77 | -1.23 | 77.54 | 0.0734 | 0.0092 |
| ss_cold | 82.30 | 83.45 | -1.15 | 78.76 | 0.0736 | 0.0091 |
| ff_cold | 93.05 | 91.49 | +1.56 | 79.85 | 0.0868 | 0.0122 |

model_agreement is met at every corner with these runs; the CI figures are in the datasheet.

## Dummy's share of its charge counted the order margin twice

The model first scaled the dummy's charge by a share of the order margin (all of it at zero margin or more, none at -340 ps or less). The dummy's charge in the parameter file, however, is the one measured with the dummies enabled and disabled on the circuit itself, at its own order margin, so a margin below zero was counted once in the measurement and again in the share. With M7 of the main chain typed 0.6 um (margin -330 ps) the model kept 3 % of a charge that the measurement had already reduced, and its SFDR read 22 dB above the transistors'. The rule is gone: the model uses the measured charge as it is, and the order margin stays in the parameter file for the reader.

## Second planted circuit fault: the search

The planted fault in phase_gen or drivers must fail model_sndr, and the model bench at tt reads 79.4 dB against the row's 56 dB, an SNDR set by the kT/C noise. The model run by hand shows how far its parameters must move (4096-point record with noise, on the tt parameters of the model bench or the typical parameter file of the model's tests):

| Parameter moved | SNDR (dB) |
|---|---|
| none (tt parameters) | 79.4 |
| track window 0.3 ns instead of 9.06 ns (tt parameters) | 75.4 |
| order margin -400 ps, so the dummy's charge goes back to the input (tt parameters) | 79.4 |
| track window 0.5 ns (typical file) | 70.2 |
| track window 0.3 ns (typical file) | 63.1 |
| cut-off spread of 90 ps over the input range (typical file) | 63.7 |
| 20 ps between the halves' edges (typical file) | 78.4 |

A slip whose effect is linear (a delay of both halves alike, a dummy that misses its charge by the same share at every level, a track window that stays several time constants long) changes the fundamental but adds no harmonic, so it moves neither model row. No slip tried adds the roughly 1 mV rms of nonlinear error that model_sndr needs, since the cut-off stays almost linear in the level (5 to 11 ps over 1 V) and the track window moves by less than 0.5 ns in each.

Three slips in the main-switch chain of drivers were tried at tt. The first and third were screened by the characterisation script alone, run by hand on the cells netlist that signoff wrote for the hold bench with the drivers subcircuit replaced, and the model binary on the parameters it wrote. The second ran through the whole model bench (`signoff sim signoff/muntrackhold.toml model --corner tt --samples 0`, schematic phase_gen and drivers, extracted th_half) on a patched copy of the project. The model figures in this table are those of the first model, before the entry on the model agreement.

| Slip | MS cut-off after the clock edge (ps) | Order margin (ps) | Held error a side, dummies enabled, 0.4 to 1.4 V (mV) | Model SNDR (dB) | Model SFDR (dB) | Transistor SFDR (dB) |
|---|---|---|---|---|---|---|
| none (model bench) | 622.1 to 617.0 | 90.7 | -2.60, -2.53, -2.52, -2.57, -2.66 | 79.40 | 96.53 | 97.34 |
| Cw_ck_main typed 5 pF instead of 5 fF | 1923.8 to 1913.2 | -1211 | -20.61, -20.59, -20.71, -20.94, -21.28 | 79.44 | 99.64 | not run |
| M7 typed 0.6 um instead of 6 um (model bench) | 1042.9 to 1037.7 | -330.1 | -12.15, -12.30, -12.05, -11.31, -10.64 | 79.42 | 97.30 | 75.22 |
| source of M11 on vss | 610.9 to 605.9 | 101.9 | -2.66, -2.60, -2.61, -2.67, -2.76 | 79.40 | 96.45 | not run |

With M7 at 0.6 um, the clocking bench at tt reads a ck_main fall time of 190.1 ps against 59.4 ps and a delay from the clock of 948.9 ps against 527.9 ps, and the hold bench reads an order margin of -330.1 ps, a held error of +0.991 mV against -0.034 mV and a track window of 9.55 ns against 9.10 ns. The first model read an SFDR difference of +22.08 dB against -0.82 dB there, but only because its rule for the dummy's share counted the order margin a second time (the entry on that rule). On the transistors the dummy draws its charge partly through the main switch while that still conducts, and the held error bends with the level (-12.15, -12.30, -12.05, -11.31 and -10.64 mV a side over 0.4 to 1.4 V); a cubic through the differential errors at 0.5 and 1.0 V puts the third harmonic near -76 dBc, close to the 75.2 dB of the transistor record. The model as it now is holds the measured static errors, and the model bench at tt on a copy of the working tree with the slip reads a model SFDR of 75.35 dB against the transistors' 75.22 dB (model_agreement +0.14 dB) and a model SNDR of 73.86 dB. Neither model row fails, so this slip is no longer a planted fault that the model bench catches.

Five further slips were screened with the sfdr, hold and clocking benches at tt (`signoff sim signoff/muntrackhold.toml BENCH --corner tt --samples 0` on patched copies of the project, schematic phase_gen and drivers, extracted th_half). The model bench was run on some of them, with the first model (copies of commit d5d0d81) or the model as it now is (copies of commit 184874f), as the last column says.

| Slip | Transistor SFDR (dB) | Hold bench at tt: held error, order margin, track window | Model bench |
|---|---|---|---|
| source of M7 of the main-switch chain of drivers on ck_main instead of vdd | 77.2 (tt), 75.3 (ss_cold), 29.9 (ss_hot), 20.7 (ff_cold) | -0.132 mV, 29.7 ps, 9.15 ns | model as it now is, tt: model SFDR 77.30 dB, model_agreement +0.12 dB, model SNDR 75.35 dB, not caught; first model: ff_cold model SNDR 59.3 dB, ss_hot stops in the characterisation |
| gate of M6 of the main-switch chain on ck_main instead of main_0 | 93.9 | -0.053 mV, 161 ps, 8.91 ns | not run |
| Cw_ck_main typed 5 pF instead of 5 fF | 94.2 | -0.344 mV, -1211 ps, 8.74 ns | not run |
| source of M1 of drivers on ck_dummy instead of vdd | 75.8 | +0.069 mV, -241 ps, 9.43 ns | first model, tt: model SNDR 72.3 dB, model_agreement -2.2 dB, not caught |
| source of M6 of the track chain of phase_gen on track_2 instead of vdd | 33.3 | hold bench finds no falling crossing | model as it now is, tt: stops in the characterisation (only 0 points of settling after the level step) |

From ngspice runs on copies of these decks outside sign-off: with the source of M7 on ck_main, ck_main parks near 0.85 V in the hold instead of ground and the boost of g_main falls (1.25 to 1.13 V over the levels at tt against 1.48 to 1.38 V); at ss_hot the track phase is 6.70 ns and the half stepped to 1.4 V is still 96 mV short at its end, so the characterisation stops there. The edges of ck_main barely reach MS, since the clock inverter in boot_main sharpens them again: a 6 ns fall of ck_main moved the cut-off by only 17 ps. Slips of the edge order keep the held error near -76 dBc at any delay (M7 swept from 2 to 0.42 um gave 75.7 to 84.6 dB on the transistors).

With the source of M6 on track_2, the clocking bench at tt reads a track phase of 0.76 ns (track_rise 40.55 ns, track_fall 41.31 ns) and ck_main falling 1.6 ns after the clock rises, and the hold bench finds no falling crossing to measure. The track window is cut short, as a slip of this kind should be, and the transistors lose 64 dB of SFDR, but the characterisation steps its input 4 ns after the clock rises, when MS is already off, and finds nothing to fit, so the model bench ends without a figure; signoff counts a run that stops as no catch. A characterisation that first finds the track window and then places its steps and reads the on-resistance within it (or from a run of th_half alone) would carry the short window into the model's t_track. Whether the model's SNDR would then fail has not been worked out: a 0.3 ns window on the tt parameters gave 75.4 dB in the table above, since the memory of the previous sample is mostly linear, and what else this slip does to the transistors (its 33 dB) was not taken apart. The next two entries describe that characterisation and what it found.

A 5 pF wire estimate delays the cut-off by 1.3 ns, so the dummy fires long before it and returns nothing, and the error stays nearly linear. The source of M11 on vss leaves ck_main almost as it was.

## Characterisation that finds the track window

The characterisation now runs four periods at the common mode before the staircase and finds, for each half and from the clock's rise, where g_main leaves ground (10 % of its peak), rises through the input plus vth_cut, reaches 90 % of its peak and cuts off. Where g_main has stood at 90 % of its peak for 1 ns at 4 ns and the phase runs on for 3.1 ns after the step, the levels step 4 ns after the clock rises as before. The circuit as designed does so at every corner, and its staircase deck is the one before, line for line. The model bench on it (`signoff sim signoff/muntrackhold.toml model --corner C --samples 0` at the four corners, on copies of the working tree, extracted th_half) reads the same figures as the CI run of commit 184874f: model_sndr 79.396, 77.543, 78.764 and 79.85 dB and model_agreement +1.861, -1.228, -1.151 and +1.559 dB at tt, ss_hot, ss_cold and ff_cold.

Where the window is shorter, the levels step in the hold, 0.2 ns after the clock rises, and g_main must not leave ground before 0.5 ns. Out then does not settle within one window, and each half at each level is read from its three held values. They approach their limit by a share m of the distance each period, and m and the limit follow from the two differences. The error of the charge fits is the share of the limit that one period adds, (limit - level)(1 - m), so that a model which tracks with memory m holds the measured limit. The time constant is t_track / ln(1/m). The gate's drive and k_prev are read from 90 % of the peak to the cut-off in each track phase, and k_track is not read (the model then has no gate follow within the window, and the parameter file carries 0).

Three attempts on the slip of the next entry at tt set the rest of this placement:

| Attempt | Result |
|---|---|
| t_track from 90 % of the peak to the cut-off, the shortest over the levels (0.12 ns) | on-resistance -29.2 and -20.9 ohm at 0.4 and 0.65 V, which the model refuses |
| t_track from the input plus vth_cut to the cut-off, the shortest over the levels (0.22 ns) | -12.6 ohm at 0.4 V: the window moves with the level, and the memory runs from 0.0098 at 0.4 V to 0.51 at 1.4 V, so a level that settles further in its longer window needs less than the 50 ohm source in the shortest |
| the same window, the longest over the levels (0.80 ns) | 86 to 819 ohm over the levels, model SNDR 30.1 dB and SFDR 31.0 dB against the transistors' 33.3 dB |

The third is the characterisation as it stands. A screen of a second slip (the source of M7 of the main chain of drivers on ck_main, ss_hot) then showed held values that have settled wandering by 30 to 380 uV from one period to the next as the other half steps, with ratios of -0.74 and -0.5, which are no memory. A half whose held values move by less than 0.5 mV in both periods is now taken as settled, and its on-resistance is the channel resistance of MS at its drive, 1/gds of a device run beside the threshold devices of the noise deck. The negative on-resistance that a level could still reach is refused with its figures.

## Second planted circuit fault: slips that stop the bench

With the characterisation of the entry above, the source of M6 of the track chain of phase_gen on track_2 (the label of M6's source changed from vdd to track_2) was planted in a scratch copy as a [[fault]] entry failing spec:model_sndr, and `signoff run signoff/muntrackhold.toml --only faults` was run there. The model bench of the patched copy read, with the characterisation as it stands:

| Corner | Track window found | Model SNDR (dB) | Model SFDR (dB) | Transistor SFDR (dB) | model_agreement (dB) |
|---|---|---|---|---|---|
| tt | 0.74 ns above the input plus 0.5 V, cut-off 1.72 ns after the clock rises; levels step in the hold | 30.06 | 30.97 | 33.28 | -2.31 |
| ss_hot | phi_track a runt of 0.95 V on the 1.62 V supply, so drivers never switch and g_main never rises | stops | | | |
| ss_cold | as designed (cut-off 10.88 ns after the clock rises) | 78.71 | 82.17 | 83.36 | -1.20 |
| ff_cold | 0.96 ns, cut-off 1.66 ns after the clock rises; levels step in the hold | 55.60 | 56.29 | 79.47 | -23.17 |

At tt the model takes the short window from the block runs and falls with the transistors, as the fault is meant to show. The rerun of the patched copy, however, ends with the row as an error, not a failure ("ERROR spec, 0 of 1 items passed ... error model_sndr: 1 of 4 runs gave no value" at ss_hot, in its run log), and a run that gives no value is no catch. The run as a whole then stopped on a time-out of its clean pass of the specification (60 minutes, on a machine loaded with eight other model benches), so it gave no verdict on any fault. At ss_hot the slipped circuit never samples at all, so no characterisation of a track-and-hold can give its parameters there. At ff_cold the model reads 23 dB below the transistors, with five of its ten halves settled and on the channel resistance of the device run (with the earlier floor of 10 uV, which read a memory in every half, it read 16.8 dB below). Its cause was not taken apart.

Other slips screened with the window run of the characterisation (four periods at the common mode, ngspice outside sign-off) or with the model bench (`signoff sim ... model --samples 0` on patched copies):

| Slip | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| source of M7 of the main chain of drivers on ck_main, model bench | as designed; model SNDR 75.35 dB, agreement +0.12 dB | levels step in the hold; the boost of g_main falls below the threshold of MS, which the model's on-resistance law cannot take, and the bench stops | as designed; 74.06 dB, -0.61 dB | as designed; 38.51 dB, +17.79 dB (transistors 20.69 dB) |
| gates of M1 and M3 of phase_gen (the hold_n input of the track NAND) on phi_hold, window run | g_main peaks at 1.65 V, 0.19 ns above the input plus 0.5 V | 1.49 V, 0.20 ns | not run | g_main rises 0.38 ns after the clock, with no place for a level step |
| the same gates on hold_1, window run | 1.61 V, 0.14 ns | 1.34 V, 0.08 ns | not run | no place for a level step |

A track window short enough to move the model's SNDR is a pulse of a few gate delays. Such a pulse is either too short for boot_main to reach its boost or, at ss_hot, a runt that never clocks drivers, and no slip tried gives a short but working window at every corner. The second planted circuit fault therefore stayed open at this point. The patch is not in the project, and the slip is given above by its label.

### Screen of single-terminal slips

To find a slip with a window at every corner, every gate and every source of the track NAND and the track and hold chains of phase_gen (M1 to M4, M6 to M11, M14 to M17, M19 to M24) and of the main chain of drivers (M1 to M12) was moved in turn to each other net of its cell: 904 slips. Each ran the window deck of the characterisation (four periods at the common mode) at tt and at ss_hot, ngspice outside sign-off with a 10 ps maximum step instead of 2 ps (the M6 slip above gives the same window either way at tt: 0.737 ns, cut-off 1.718 ns against 1.717 ns), and track_windows and step_place of model/characterise.tcl read the result.

| Outcome at tt | Slips |
|---|---|
| no track window found (g_main never rises, or never falls back within the period) | 282 |
| window from the input plus 0.5 V to the cut-off under 3 ns | 11 |
| of these, a window at ss_hot too | 10 |
| of these, g_main at 2.09 V or more at its peak (at or near its boost) | 3 |

The three, with the window deck at ss_cold and ff_cold as well and the model bench (`signoff sim signoff/muntrackhold.toml model --corner C --samples 0` on patched copies of the working tree, extracted th_half) where it was run:

| Slip | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| source of M4 of phase_gen (the clock input at the foot of the track NAND) on phi_track | window 1.29 ns, peak 2.09 V; model SNDR 34.69 dB, model SFDR 37.63 dB, transistors 29.86 dB, agreement +7.77 dB | 1.81 ns, 2.21 V; 48.33 dB, 48.17 dB, 22.95 dB, +25.22 dB | 4.22 ns, 2.22 V; 59.71 dB, 59.72 dB, 17.51 dB, +42.21 dB | 0.16 ns, 1.75 V; stops: at the 1.4 V level g_main stands at most 0.48 V above the input, so MS never conducts there |
| source of M4 of the main chain of drivers on ck_main | 1.30 ns, 2.11 V; 35.74 dB, 38.69 dB, 29.45 dB, +9.24 dB | 1.85 ns, 2.21 V; not run | 5.53 ns, 2.22 V; not run | 0.16 ns, 1.75 V; stops as the phase_gen slip does |
| source of M5 of the main chain of drivers on main_2 | 1.76 ns, 2.33 V; stops: a half that has nearly settled moves its held value once and then by a ratio of -0.0002 | 3.61 ns, 2.11 V | as designed | as designed in the window run; stops: the boost of g_main collapses from 2.44 V to 2.08 V 3.5 ns into the phase, so the settling after the level step is not exponential |

The two slips at the foot of a NAND turn it into a relaxation: the NAND output falls, the chain output rises and pulls the NAND's foot up with it, and the phase ends when the foot has risen far enough. Its length therefore spreads 26 times over the corners (0.16 to 4.22 ns), far more than a gate delay does. Where it is long enough for boot_main to boost, the model takes the short window and fails model_sndr at tt and ss_hot, and model_agreement at all three corners, most at ss_cold, where the transistors lose far more than the model (17.5 dB against 59.7 dB; that difference was not taken apart); at ff_cold the pulse is too short for boot_main to boost at all, g_main stops near 1.75 V whatever the input, and the half never samples the top of the range. A characterisation cannot give the parameters of a switch that never closes, so the bench stops at ff_cold and the row has no value there.

What the screen shows: a track window cut short by a gate delay or a chain of them (the track phase less a delay) disappears at the slow corner first, and one made by a pulse disappears at the fast corner first. A window short enough to fail a model row at one corner has, in each slip screened, no window or no conduction at another, because a delay spreads over the corners by more than the room between a window that moves the model and one that still samples. The second planted circuit fault therefore stayed open after this screen, the fourth recorded attempt, after the M6 slip, the M7 slip and the two NAND gate slips above.

## Second planted circuit fault: a length typed 15 um

The screen above moved terminals to other nets. A slip of another kind, a length typed 15 um instead of 0.15 um (the decimal point lost), turns one stage into a slow ramp of a few nanoseconds, a delay that is long but graded, on the one edge of the device. Such a slip was tried on each device that drives the start of the track phase (M3, M4, M6, M9 and M10 of phase_gen, M3, M4, M5 and M8 of the main chain of drivers), with 1.5 um and 15 um, in the window run of the characterisation with the inputs at the ends of the range (1.4 V on inp and 0.4 V on inn, so that the p half shows the shortest window), ngspice outside sign-off with 10 ps steps, on the cells netlist that signoff wrote for the model bench in the CI run on commit ff69ae9 (extracted th_half) with the one device line changed. Window from g_main through the input plus 0.5 V to the cut-off, p half at 1.4 V, in ns:

| Slip | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| none | 9.21 | 8.86 | 8.78 | 9.49 |
| any of the nine at 1.5 um | 8.60 to 9.15 | 7.99 to 8.76 | 7.75 to 8.69 | 9.11 to 9.45 |
| M3 of phase_gen at 15 um | 4.95 | 2.67 | 3.60 | 6.54 |
| M4 of phase_gen at 15 um | 7.03 | 4.66 | 6.50 | 8.36 |
| M6 of phase_gen at 15 um | 3.88 | 1.26 | no window | 6.11 |
| M9 of phase_gen at 15 um | 6.09 | 4.21 | 4.78 | 7.31 |
| M10 of phase_gen at 15 um | 4.34 | 1.55 | 1.12 | 6.48 |
| M3 of drivers at 15 um | 7.52 | 6.25 | 6.50 | 8.41 |
| M4 of drivers at 15 um | 9.20 | 8.86 | 8.75 | 9.48 |
| M5 of drivers at 15 um | 0.91 | 0.37 (g_main 1.13 V above the input) | 0.21 (0.87 V above) | 4.29 |
| M8 of drivers at 15 um | 5.89 | 4.00 | 4.66 | 7.21 |

With M10 at 15 um the window stays at every corner and is shortest at ss_cold, and g_main reaches its usual boost at all four. Its 15 um gate couples the edges of track_2 onto phi_track, which swings from -0.55 V to 2.17 V at tt, and the sampling edge comes 1.5 ns later than designed at tt, since the long device's gate charge slows the fall of phi_track too. The model bench on patched copies of the working tree (`signoff sim signoff/muntrackhold.toml model --corner C --samples 0`, extracted th_half) placed its level steps in the hold at all four corners and read t_track 4.89, 2.29, 1.94 and 6.78 ns and an on-resistance over 0.4 to 1.4 V of 44 to 60, 76 to 292, 50 to 359 and 25 to 33 ohm at tt, ss_hot, ss_cold and ff_cold. The model's SNDR, from its 4096-point record by the bench's own measurement, is 78.28, 56.54, 44.15 and 78.80 dB there: at ss_cold the track window no longer settles the upper levels (the time constant on 359 ohm and 1.42 pF is 0.58 ns, a third of the window), so the held error grows with the level, and model_sndr fails by 12 dB. The slip is written as tests/faults/phi_track_pullup_long.patch, for a [[fault]] entry failing spec:model_sndr. It is the fifth recorded attempt, and the first that gives the model bench a value at every corner.

The same runs simulated the 64-point record on the transistors beside the characterisation, as the bench does:

| Corner | Model SNDR (dB) | Model SFDR (dB) | Transistor SFDR (dB) | model_agreement (dB) |
|---|---|---|---|---|
| tt | 78.28 | 86.96 | 94.29 | -7.33 |
| ss_hot | 56.54 | 56.94 | 72.95 | -16.01 |
| ss_cold | 44.15 | 44.67 | 58.35 | -13.68 |
| ff_cold | 78.80 | 87.25 | 88.95 | -1.70 |

The slip is a real defect: at ss_cold the transistors' SFDR falls to 58.35 dB, below the 60 dB of the sfdr row. The model, however, overstates it. On the 64-point record at ss_cold the error left after a fitted sine is about 7 mV at its peak in the model against 1.5 mV on the transistors, with the same fundamental (0.982 V against 0.985 V). The levels of the characterisation step by 0.25 V a side from one level to the next, so the memory that gives the on-resistance of each level is that of a small step, and the model has one window, the longest over the levels, with the on-resistance of each level carrying the rest. Near Nyquist the held value jumps by up to 1 V a side between samples; on the transistors the channel then forms between the input and a held value far below it, with the gate well above the lower terminal, earlier and with more overdrive than in a small step, which the one-window model does not have. This cause is probable, not shown. Two variants of the model's track equation were tried on copies of model/th_model.sv built outside the project, on the four parameter files of these runs, and rejected: the on-resistance taken at the input level instead of at out read a model SFDR of 86.92, 56.20, 42.98 and 87.24 dB, and the overdrive raised by the input's height above out (the gate over the lower terminal) 86.41, 57.47, 45.57 and 87.30 dB, no nearer the transistors; the second also took the product's model SFDR from 98.87 to 89.38 dB at tt and from 81.18 to 77.40 dB at ss_cold on the parameter files of the CI run on commit ff69ae9, away from its transistors. What is left is the window itself, which on the transistors opens earlier for a held value far below the input (g_main passes the held value plus the threshold first), and which the model, with one window, cannot follow. The product is characterised with its levels stepping within the track phase at every corner, and its model_agreement stays within 3 dB there; a model for circuits whose window is this short would need the window to follow the level, and is not built.

### The fault pass in CI

With the entry in signoff/muntrackhold.toml, `.ci/run` on a clean clone of commit f8f8504 with an empty HOME ran the specification as before (20 of 21 items, stress_junction the open one, 5834 s; its spec/values.csv equal, line for line, to that of the CI run on commit ff69ae9) and caught the two compensation faults (534.139 % and 42.9171 % at tt). signoff ran the fault's copy with two jobs (`--only =spec --items=model_sndr -j 2`), so the model bench ran two corners at a time, each about 40 minutes, set by the 68-period transistor record at 2 ps steps beside the 20-minute characterisation. After 60 minutes, with tt and ss_hot done (model_sndr 78.2826 and 56.5392 dB, as in the single-corner runs) and ss_cold and ff_cold still running, signoff stopped it: "signoff had not finished after 60 minutes (patience = 3 triples every time-out)". The faults check then read ERROR (2 of 3 items passed, 3601 s), the verdict SIGNOFF FAIL, and CI failed after 9482 s of wall time (847 CPU-minutes of user time).

A larger patience would let the run finish, but CI would then take the clean pass (about 97 minutes here) plus some 80 minutes of fault pass, beyond the 120 minutes that CI is given, so the entry was taken out again and the fault is listed in signoff/pending. What would bring it in: the model bench's transistor record split into pieces with their own warm-up, run side by side (the startup row shows the held values settling to 10 nV within three holds, so a piece after a few warm-up periods holds the same samples), which would take each corner of the fault pass to about the 20 minutes of the characterisation; and a CI whose clean pass is shorter, as signoff/pending, ci_time, says.

What the pieces may rely on was read from the four transistor records of the model bench in that CI run (68 periods from a cold start, extracted th_half), with measure::hold_samples of meas/measure.tcl. Over the 64 held values of each record, a value and the one 32 periods later (half the record, where the tone of 31 cycles in 64 periods has turned its sign) add to at most 0.13, 0.07, 0.24 and 0.08 uV at tt, ss_hot, ss_cold and ff_cold: the record repeats with the opposite sign to a fraction of a microvolt. Of the four warm-up holds, the third is still 3.7 uV, 0.24 mV, 3.0 mV and 6.0 uV away from its partner and the fourth 0.16, 0.13, 0.10 and 0.13 uV, so a piece from a cold start needs three warm-up periods, and the record's four leave one in hand. Two pieces of 36 periods, the second with the tone's sign turned, would therefore give the record that one run of 68 gives, to under a microvolt, in about half its time on two cores.

## Hold-mode feed-through, cancelled by a replica of MS

While the comparator decides, the held differential moved with the input: 0.38 to 0.48 % of the input's change over a hold in the 64-point records of a CI run (design review, section "Review of the drawn core and the model", R19). The path was 5.51 fF from in to out in the extracted th_half (the interleaved source and drain stripes of MS, their stubs and the tracks), against 1.27 pF on out.

The feedthrough bench (benches/feedthrough.sp, meas/feedthrough.tcl) runs the sfdr bench's tone (31 cycles in 64 periods, 1 Vpp a side) for eight periods with 2 ps steps, and reads each hold after the first 60 ns from 2 ns after the clock's fall to 0.5 ns before its rise, each end averaged over 0.2 ns. Its figure is the largest drift of the held differential as a share of the source's differential change over the same time, over the holds whose input moves by at least a quarter of the largest move. On th_half as drawn before (`signoff sim signoff/muntrackhold.toml feedthrough --corner tt --samples 0`, extracted th_half) it read 0.4249 %, 0.4246 to 0.4249 % in all five holds, 2.30 mV for a change of 0.54 V.

Each held node now also sees the other half's input through MSR, a replica of MS (20 um in four 5 um fingers) whose gate is on vss, drawn beside MS by the same device procedure with its stripes on inx and out and its own track for inx. th_half has a port inx, and th_top brings inn to the replica of the p half and inp to that of the n half. Out then couples 5.61 fF to inx and 5.56 fF to in in the extraction, and what the input feeds through is the sum of both inputs, which a differential input holds constant. The same bench, on copies of the working tree with the replica, extracted th_half:

| Corner | Before (%) | With the replica (%) | Largest drift with the replica (mV) |
|---|---|---|---|
| tt | 0.4249 | 0.0014 | 0.0046 |
| ss_hot | not run | 0.0148 | 0.0301 |
| ss_cold | not run | 0.0071 | 0.0121 |
| ff_cold | not run | 0.0010 | 0.0056 |

The project row holdmode_feedthrough (0.08 % or less at every corner) reads this figure. The replica adds the junctions of a 20 um device to each input and each held node, and th_half grows from 6901.3 to 7106.9 um2. The mirrored pair th_pair is drawn for the area and the picture only; it does not route the inputs across to the replicas, which th_top does in the netlist.

## Balance set again for the replica

With MSR in place the compensation at tt rose to 24.18 % against the 25 % limit and missed the 10 % stretch (hold error -0.111 mV with MD at 10 um; comp and hold benches, `signoff sim signoff/muntrackhold.toml comp --corner tt --samples 0` on a copy of the working tree, extracted th_half). At the sampling edge the other half's input takes the kick of its own switch, and MSR now carries that kick onto this half's held node with the opposite sign of the differential, so the main switch's share of the held differential grew by about a quarter. MD was widened from 10 to 13 um (two fingers of 6.5 um against the 5 um fingers of MS, same length), drawn by the same procedure; DRC and LVS of th_half pass. The same benches then read, at tt: compensation 1.53 % at 0.5 V (1.50 % at 0.25 V, 0.25 % at 1.0 V, 0.27 % on the slope), hold error -0.0071 mV, order margin 90.2 ps, dummy done 449 ps, track window 9.09 ns. The finger of MD is now wider than that of MS, so the two no longer share a finger geometry; the corner balance of the dummy against the main switch (design review, R22) is left for the later balance over the corners.

## Converged stress

The stress bench integrated with 10 ps steps and no maximum step. With a 2 ps maximum step (`signoff sim signoff/muntrackhold.toml stress --corner C --samples 0` on copies of the working tree, extracted th_half), track_n of drivers, the output of the 0.42 um inverter on phi_track, jumps above vdd at every track start: the rising phi_track couples through the gate-drain capacitance of M25 and M26 before M26 pulls track_n down. The bench now has a 2 ps maximum step, and prints its time column with nine digits, since six left two points at the same time once the step fell below 1 ps.

| Attempt, ff_cold | stress_voltage (V) | Device | peak_forward (mV) |
|---|---|---|---|
| as before, 2 ps | 2.1133 | M26 of drivers, drain to source (track_n 133 mV above vdd) | 133.3 |
| a 2 by 1 um gate capacitor (M39) on track_n, 2 ps | 2.0966 | M18 of drivers, gate to source (dummy_0 117 mV above vdd) | 116.5 |
| the same, 1 ps | 2.0975 | M18 of drivers | 117.5 |
| also 2 by 1 um gate capacitors on main_0 and dummy_0, 2 ps (not kept) | 2.0890 | MDIS of boot_main, drain to source (its discharge node 109 mV above vdd) | 108.9 |

M39 is kept. Halving the step moves the figure by 0.9 mV. The third attempt shows what the next loads would buy: 7 mV, after which the nodes inside th_half set the figure. At ff_cold every logic node that a fast edge drives overshoots the rails, from 40 to 117 mV above vdd (dummy_0, main_0, the discharge node and clkbd of boot_main, clkb of boot_aux, ck_main, phi_hold, phi_track) and up to 105 mV below ground, so the 2.0 V that the design aims at (the 1.98 V supply plus 20 mV) needs slower edges throughout, not one more load. stress_voltage is met at every corner on the converged bench; the 2.0 V aim stays open in signoff/pending.

## Stress on the schematic of th_half

With the hold and stress decks probing nets that both views have, both run on the schematic again (`signoff sim signoff/muntrackhold.toml stress --corner tt --samples 0 --schematic` on a copy of the working tree at commit ff69ae9). Without the wiring of the drawn core the stress bench reads 2.2004 V at tt, on MCAS of boot_aux from drain to source at 60.72 ns, and a transient forward bias of 190.5 mV on the source of MLIFT of boot_main at 50.61 ns, against 2.02 V and 119 mV for the extracted core. The boost nodes of both cells lean on the capacitance of their wiring, so a schematic without it misses stress_voltage and junction_peak at tt; every row judges the extracted core. The hold bench on the schematic reads a held error of +0.521 mV at tt (order margin 87.2 ps). Like the loss of linearity of the schematic at ss_hot (design review, R23), this is a margin against the layout that is not taken apart here.

## kT/C estimate below kT/C

The .noise estimate of the track-phase network read 53.6 uV at tt against 57.2 uV for kT/C on c_out: the test switch's channel at zero drain-source voltage and the finite band give less than any network of a resistor and c_out must. sigma_n is now the larger of the two, and the model bench prints both (ktc_estimate_uv, ktc_floor_uv) beside the one used (ktc_rms_uv).

## Simulation time of CI

The CI run of `.ci/run` on a clean clone at commit ff69ae9 took 8635 s of wall time and 50,335 CPU-s (user and system time of all its processes, from `time`), on 8 cores of a 2.0 GHz Xeon. For its first 100 minutes `make crossings` ran five lanes beside it on the same machine (load 12 to 16), so both figures are above what CI alone would take there; the 30 minutes that CI should stay within are not met on this machine. The sum of run times in each bench's folders (wall time under that load, not CPU time) shows where it goes: sfdr 18,700 s over its four corners (the longest 4,800 s), model 11,500 s (the longest 3,150 s), hold 8,600 s over 34 runs (the four corners and the 30 mismatch samples), stress 3,700 s, startup 3,600 s, func 3,500 s, power 1,100 s, comp 1,000 s at tt (and its other corners and the two faults beside it), settle 900 s, edges 350 s, with DRC, LVS, extraction and the tests a few minutes. One 68-period record at 2 ps steps takes about 33 minutes of one core here at tt with a few other runs beside it, and about 48 CPU-minutes under full load.

What was cut, with no bench weakened:

- The model bench runs its copy of the sfdr record beside the characterisation (two processes, one thread each) instead of after it: at tt on a copy it ended in 35 minutes, where the bench in turn did not end within its 45-minute time-out.
- The hold bench held a second run at 1.0 V differential that only the order margin read, and the 30 mismatch samples and th_half.toml ran it too. It is now the edges bench, run once per corner, with its own row order_margin_ends: 34 runs of 5 periods fewer.
- The two sign-off configurations run side by side: th_half.toml (DRC, LVS, extraction, the hold bench at four corners) ends within the first ten minutes of the other.
- sfdr and model have 90-minute time-outs, since one record alone takes about 33 minutes of one core here.

What more would cut it: the two 68-period records (sfdr and the model bench's copy, which benches may not share) started first, since sign-off starts them after the rows before them and they then set the end (sfdr began about 29 minutes and the model bench about 51 minutes into the run); each record split into pieces of a few periods with their own warm-up, run side by side (the startup row shows the held value settled to 10 nV within three holds), which cuts wall time but not CPU time; and a faster machine. Under full load the comp bench at the crossing tt_hot stopped at its 30-minute time-out during this run and was run again alone (445 s); a time-out of its own for comp would keep a loaded machine from stopping it.

## Settling of the held value and the feed-through window

The held differential reached its final value late in the hold at the slow corners, and the feedthrough bench read part of that tail as drift (design review, R26). The hold bench now prints settle_ns, the time from the clock's fall (clk through its mid level) to the moment after which the held differential stays within 0.49 mV, a quarter LSB, of its average over the last nanosecond of the hold. The project row hold_settling bounds it at 2 ns. The bench also prints k_a_out, the differential gain of g_dummy over out, beside k_a_aux, its gain over the aux node (design review, R28). Boot_aux pulls the aux node down during the hold, so k_a_aux overstates how closely g_dummy follows the held voltage. The hold bench at 0.5 V differential (`signoff sim signoff/muntrackhold.toml hold --corner C --samples 0`, extracted th_half, circuit of commit 43cf8b6) reads:

| Corner | settle_ns | k_a_out | k_a_aux | a_m |
|---|---|---|---|---|
| tt | 1.165 | 0.7671 | 0.9630 | 0.8947 |
| ss_hot | 1.632 | 0.7839 | 0.9658 | 0.9040 |
| ss_cold | 1.798 | 0.7885 | 0.9653 | 0.9041 |
| ff_cold | 0.867 | 0.7485 | 0.9598 | 0.8837 |

The edges bench, at 1.0 V differential, reads settle_ns of 1.70 ns at ss_hot and 1.88 ns at ss_cold.

The start of the feedthrough bench's window was taken from the same records. The table gives, for each start after the clock's fall, how far the held differential moves from that start to 0.5 ns before the clock's rise, first with each end averaged over 0.2 ns as the feedthrough bench reads it, then as the largest move of any sample in the window from the value at its end.

| Start (ns) | tt (uV) | ss_hot (uV) | ss_cold (uV) | ff_cold (uV) |
|---|---|---|---|---|
| 2.0 | -1.30 / 2.41 | -16.56 / 19.80 | -2.72 / 25.34 | +0.18 / 0.19 |
| 2.6 | +0.35 / 0.38 | -5.30 / 10.33 | -2.13 / 5.51 | +0.06 / 0.08 |
| 2.8 | +0.38 / 0.38 | -1.61 / 2.67 | +0.52 / 1.57 | +0.03 / 0.08 |
| 3.0 | +0.37 / 0.38 | -0.40 / 0.83 | +1.28 / 1.57 | +0.00 / 0.08 |

The bench now reads from 3 ns after the clock's fall, where the held value moves by 1.6 uV or less at every corner, against 5 uV allowed. The read part of a hold is then 6.5 ns, over which the full-scale tone moves the input by up to about 0.95 V differential. At tt the bench reads 0.0015 % (0.0080 mV for an input change of 0.53 V).

## 32-point transistor record and three warm-up periods

The model bench simulates one transistor record (benches/record.sp), 15 cycles in 32 periods at 1 Vpp a side, read from the fourth hold after three warm-up periods, 35 periods in all. Every harmonic up to the 16th falls on a bin of its own, the third on bin 13. Before, the sfdr bench and the model bench each simulated a 64-point record of 31 cycles over 68 periods. The model runs the same 32-point record, so sfdr_delta_db compares the two on one record, and the sfdr rows read transistor_sfdr_db from the same run. The characterisation now warms up for three periods instead of four, and still holds each level for three periods, so it simulates 33 periods instead of 36.

Both changes were compared with the model bench before them by `signoff sim signoff/muntrackhold.toml model --corner C --samples 0` (extracted th_half, schematic phase_gen and drivers), run once at each corner on commit f6a5172 and once before it, on commit afd4c58 at tt and ff_cold and on commit 43cf8b6 at ss_cold, whose model benches are the same. The SFDR of the two records, with the bin of the largest spur (the third harmonic in every case):

| Corner | Transistors, 64 points (dB) | Transistors, 32 points (dB) | Model, 64 points (dB) | Model, 32 points (dB) |
|---|---|---|---|---|
| tt | 98.05 (bin 29) | 97.84 (bin 13) | 98.87 (bin 29) | 98.64 (bin 13) |
| ss_cold | 82.96 (bin 29) | 83.02 (bin 13) | 81.18 (bin 29) | 81.36 (bin 13) |
| ff_cold | 92.35 (bin 29) | 92.32 (bin 13) | 94.41 (bin 29) | 94.29 (bin 13) |

The records differ by at most 0.21 dB on the transistors and 0.23 dB on the model, within the 0.3 dB resolution of an SFDR, and sfdr_delta_db moves from 0.82 to 0.80 dB at tt, from -1.78 to -1.66 dB at ss_cold and from 2.06 to 1.97 dB at ff_cold. The three warm-up periods suffice for the record: the fourth hold and the one 16 periods later, where the tone has turned its sign, add to 0.28, 0.20 and 0.20 uV at tt, ss_cold and ff_cold, while the third hold is still 7.9 uV, 6.1 mV and 8.6 uV away from its partner.

The characterisation with three warm-up periods against four, from the same runs at tt and ff_cold. A parameter given at five levels is shown at 0.4 and 1.4 V, and the difference is the largest over the levels. The charges are judged as held error on c_h (1 aC is 0.78 uV there at tt), and the held errors are those printed by the characterisation for one half at each level. The model's SFDR on the 32-point record for the four-period parameters comes from the model at the same sources, run with the bench's arguments on the parameter file of that run.

| Figure | tt, four periods | tt, three periods | ff_cold, four periods | ff_cold, three periods | Largest difference | Resolution |
|---|---|---|---|---|---|---|
| vdd, vcm, tper, rs, levels, vth_cut (settings of the corner and the bench) | equal | equal | equal | equal | 0 | none given |
| ron (ohm) | 66.555 to 81.497 | 66.556 to 81.497 | 47.661 to 54.961 | 47.661 to 54.961 | 0.0002 ohm | none given |
| t_cut (ps) | 623.180 to 618.083 | 623.180 to 618.083 | 470.572 to 465.395 | 470.572 to 465.395 | 0.0001 ps | 1 ps |
| t_track (ns) | 9.0585 | 9.0585 | 9.3370 | 9.3370 | 0.0000004 ns | 0.01 ns |
| a_m | 0.82145 to 0.76281 | 0.82145 to 0.76281 | 0.80505 to 0.74606 | 0.80505 to 0.74606 | 0.000000002 | 0.001 |
| k_a_aux | 0.94625 to 0.92948 | 0.94625 to 0.92948 | 0.94174 to 0.92563 | 0.94174 to 0.92563 | 0 | 0.001 |
| vth (V) | 0.7781 to 0.8870 | 0.7781 to 0.8870 | 0.8033 to 0.8932 | 0.8033 to 0.8932 | 0 | none given |
| k_track | 0.080825 | 0.080825 | 0.088069 | 0.088069 | 0.000000005 | 0.001 |
| k_prev | 0.010583 | 0.010584 | 0.012321 | 0.012321 | 0.0000001 | 0.001 |
| order_margin (ps) | 90.226 | 90.225 | 74.967 | 74.967 | 0.0002 ps | 1 ps |
| c_out and c_h (fF) | 1276.28 | 1276.28 | 1135.81 | 1135.81 | 0 | none given |
| q_main, A and B (fC/V) | -23.2448, -5.5679 | -23.2448, -5.5679 | -26.3679, -5.4816 | -26.3679, -5.4816 | under 0.001 uV on c_h | 2 uV |
| q_dummy, C and D (fC/V) | 18.5103, 3.8756 | 18.5103, 3.8756 | 19.1594, 3.6163 | 19.1594, 3.6163 | under 0.001 uV on c_h | 2 uV |
| q_main_residual (aC) | -20.560 to -33.837 | -20.560 to -33.837 | -7.526 to -30.754 | -7.526 to -30.754 | under 0.001 uV on c_h | 2 uV |
| q_dummy_residual (aC) | -33.687 to -18.332 | -33.687 to -18.332 | -42.001 to -27.650 | -42.001 to -27.650 | under 0.001 uV on c_h | 2 uV |
| main and dummy charge at the levels, as held error on c_h (mV) | -17.913 to -18.856, +19.777 to +20.718 | -17.913 to -18.856, +19.777 to +20.718 | -24.170 to -24.652, +25.077 to +26.117 | -24.170 to -24.652, +25.077 to +26.117 | 0.0001 uV | 2 uV |
| held error, dummies enabled (mV) | +1.8642 to +1.8618 | +1.8642 to +1.8618 | +0.9067 to +1.4653 | +0.9067 to +1.4653 | under 0.1 uV | 2 uV |
| held error, dummies disabled (mV) | -17.9132 to -18.8564 | -17.9132 to -18.8564 | -24.1701 to -24.6521 | -24.1701 to -24.6521 | under 0.1 uV | 2 uV |
| sigma_n, ktc_rms_uv (uV) | 56.982 | 56.982 | 53.236 | 53.236 | 0 | none given |
| ktc_estimate_uv, ktc_floor_uv (uV) | 53.057, 56.982 | 53.057, 56.982 | 49.136, 53.236 | 49.136, 53.236 | 0 | none given |
| skew_pn (ps) | -0.000004 | -0.000005 | 0.000001 | 0.000002 | 0.000001 ps | 1 ps |
| sndr_db (dB) | 78.871 | 78.871 | 79.334 | 79.334 | 0 | 0.3 dB |
| model_sfdr_db, 32-point record (dB) | 98.645 | 98.643 | 94.288 | 94.288 | 0.002 dB | 0.3 dB |

Every figure moves by far less than its resolution. The warm-up runs at the common mode, and each level is read at its third hold.

The time of each run is the user and system time of signoff and all its processes, from /usr/bin/time, on this machine while other runs shared it (a load average of 10 to 80 on 8 cores, which raises the wall times most). The run at ff_cold on f6a5172 was made twice with the same figures, and the second was timed.

| Corner | Before, 68-period record and 36-period characterisation | f6a5172, 35-period record and 33-period characterisation |
|---|---|---|
| tt | 1,758 CPU-s, 3,014 s of wall time | 910 CPU-s, 567 s |
| ss_cold | 1,387 CPU-s, 975 s | 817 CPU-s, 422 s |
| ff_cold | 1,724 CPU-s, 2,995 s | 1,020 CPU-s, 521 s |

On f6a5172 the record and the characterisation run side by side and end within about a minute of each other (9.4 and 8.1 minutes at tt, 7.0 and 6.4 at ss_cold), where the 68-period record ran 6.6 minutes longer than the characterisation at ss_cold on 43cf8b6.

## Time step of the benches

Every transient of the project ran with the trapezoidal rule, the default reltol (1e-3) and a 2 ps maximum step, about 10,000 time points a period. The held errors turned out to be set by the Newton tolerance more than by the step, so a tighter reltol buys a much larger step. Each bench was run at tt and ff_cold at that setting, at a reference (trapezoidal, 1 ps maximum step, reltol 1e-6) and at cheaper settings, by `signoff sim signoff/muntrackhold.toml BENCH --corner C --samples 0` on copies of commit 43cf8b6 (the benches with three warm-up periods) whose time-step lines alone were changed, the model bench on copies with the 32-point record and three warm-up periods (extracted th_half, schematic phase_gen and drivers). The figures of the hold, edges and feedthrough benches were read again from the same records with the measurement scripts of commit 9e413e7, which print settle_ns and k_a_out and read the feedthrough window from 3 ns. The time points are the "No. of Data Rows" that ngspice prints for each transient run.

The settings kept:

| Benches | Method | reltol | Maximum step |
|---|---|---|---|
| clocking, func, startup, hold, edges, comp, settle, feedthrough, power | trapezoidal | 1e-6 | 20 ps |
| stress | gear | 1e-6 | 20 ps |
| model (transistor record and characterisation) | trapezoidal | 1e-7 | 20 ps |

Each figure at the old setting, at the reference and at the setting kept:

| Bench | Figure | tt, 2 ps | tt, 1 ps ref. | tt, chosen | ff_cold, 2 ps | ff_cold, 1 ps ref. | ff_cold, chosen |
|---|---|---|---|---|---|---|---|
| clocking | nonoverlap_ps (ps) | 86.76 | 86.75 | 86.76 | 71.35 | 71.33 | 71.33 |
| clocking | order_ps (ps) | 111.83 | 111.82 | 111.83 | 90.30 | 90.29 | 90.29 |
| clocking | main_delay_ps (ps) | 527.74 | 527.72 | 527.71 | 403.74 | 403.71 | 403.71 |
| clocking | dummy_delay_ps (ps) | 639.57 | 639.54 | 639.54 | 494.04 | 494.00 | 494.00 |
| clocking | edge_ps (ps) | 81.88 | 81.85 | 81.88 | 65.39 | 65.37 | 65.43 |
| func | err_mv (mV) | 0.1282 | 0.1299 | 0.1312 | 0.6177 | 0.6188 | 0.6186 |
| startup | delta_mv (mV) | 0.000014 | 0.000014 | 0.000053 | 0.000015 | 0.000003 | 0.000001 |
| startup | final_err_mv (mV) | 0.0071 | 0.0076 | 0.0087 | 0.2907 | 0.2888 | 0.2898 |
| hold | err_mv (mV) | -0.0071 | -0.0076 | -0.0087 | 0.2907 | 0.2891 | 0.2898 |
| hold | a_m | 0.89473 | 0.89473 | 0.89473 | 0.88373 | 0.88373 | 0.88373 |
| hold | k_a_aux | 0.96296 | 0.96296 | 0.96297 | 0.95982 | 0.95982 | 0.95982 |
| hold | k_a_out | 0.76708 | 0.76708 | 0.76709 | 0.74853 | 0.74853 | 0.74853 |
| hold | order_ps (ps) | 91.75 | 91.72 | 91.72 | 76.57 | 76.56 | 76.55 |
| hold | done_ps (ps) | 448.91 | 448.91 | 448.94 | 337.14 | 337.13 | 337.19 |
| hold | track_ns (ns) | 9.0924 | 9.0926 | 9.0926 | 9.3583 | 9.3583 | 9.3583 |
| hold | settle_ns (ns) | 1.1651 | 1.1651 | 1.1652 | 0.8666 | 0.8665 | 0.8666 |
| edges | err_mv (mV) | -0.0023 | -0.0032 | -0.0022 | 0.5587 | 0.5570 | 0.5579 |
| edges | order_ps (ps) | 90.23 | 90.21 | 90.24 | 74.97 | 74.95 | 74.97 |
| edges | done_ps (ps) | 471.04 | 471.03 | 471.19 | 347.46 | 347.45 | 347.50 |
| edges | track_ns (ns) | 9.0585 | 9.0587 | 9.0586 | 9.3369 | 9.3370 | 9.3369 |
| edges | settle_ns (ns) | 1.2201 | 1.2200 | 1.2202 | 0.9046 | 0.9045 | 0.9046 |
| comp | err_on_250_mv (mV) | -0.0034 | -0.0036 | -0.0046 | 0.1461 | 0.1444 | 0.1455 |
| comp | err_off_250_mv (mV) | -0.2291 | -0.2293 | -0.2306 | -0.1011 | -0.1032 | -0.1021 |
| comp | err_on_500_mv (mV) | -0.0071 | -0.0076 | -0.0087 | 0.2907 | 0.2891 | 0.2898 |
| comp | err_off_500_mv (mV) | -0.4642 | -0.4645 | -0.4657 | -0.2146 | -0.2183 | -0.2178 |
| comp | err_on_1000_mv (mV) | -0.0024 | -0.0032 | -0.0035 | 0.5586 | 0.5571 | 0.5578 |
| comp | err_off_1000_mv (mV) | -0.9432 | -0.9439 | -0.9441 | -0.4820 | -0.4836 | -0.4826 |
| settle | err_mv (mV) | 0.000003 | 0.000003 | 0.000003 | 0.000002 | 0.000002 | 0.000003 |
| stress | vmax_v (V) | 2.0156 | 2.0158 | 2.0158 | 2.0966 | 2.0974 | 2.0968 |
| stress | forward_mv (mV) | 0.000155 | 0.000155 | 0.000155 | 0.000116 | 0.000116 | 0.000116 |
| stress | peak_forward_mv (mV) | 124.12 | 124.20 | 124.04 | 116.55 | 117.44 | 116.82 |
| stress | aux_mv (mV) | 273.17 | 273.18 | 273.08 | 257.15 | 257.15 | 257.04 |
| feedthrough | share_pct (%) | 0.00151 | 0.00151 | 0.00151 | 0.00252 | 0.00252 | 0.00252 |
| feedthrough | drift_mv (mV) | 0.00802 | 0.00802 | 0.00802 | 0.01339 | 0.01339 | 0.01339 |
| power | supply_mw (mW) | 0.3083 | 0.3083 | 0.3083 |  |  |  |
| model | transistor_sfdr_db (dB) | 97.84 | 97.96 | 97.96 | 92.32 | 92.69 | 92.63 |
| model | model_sfdr_db (dB) | 98.64 | 98.74 | 98.78 | 94.29 | 94.77 | 94.48 |
| model | sfdr_delta_db (dB) | 0.80 | 0.78 | 0.81 | 1.97 | 2.08 | 1.85 |
| model | sndr_db (dB) | 78.87 | 78.87 | 78.87 | 79.33 | 79.35 | 79.34 |

Every figure of the setting kept lies within its resolution of the reference: held errors within 1.35 uV (2 uV allowed), edge times within 0.16 ps, the track window and settle_ns within 0.0002 ns, a_m and the gains of g_dummy within 0.00002, stress_voltage within 0.6 mV and the SFDR and SNDR within 0.29 dB. stress_junction keeps its sign and reads the reference's value to 0.1 % at both corners under gear, so the stress bench takes gear. The old setting was itself off at ff_cold by 0.37 dB on the transistors' SFDR and 0.48 dB on the model's.

The per-half held errors that the characterisation prints at each level, against the reference, reach 0.4 uV at tt and 2.1 uV at ff_cold with reltol 1e-7 (1.5 and 4.0 uV with reltol 1e-6). The reference itself was checked once at half its step and a tenfold tighter reltol (trapezoidal, 0.5 ps, reltol 1e-7): the hold bench moved by 0.10 uV at tt and 1.4 uV at ff_cold, and the transistor record at tt read 97.90 dB against 97.96 dB. At ff_cold the reference therefore carries about 1.4 uV of its own error. The characterisation at ff_cold was run once more at that tighter setting (model bench, characterisation at 0.5 ps and reltol 1e-7, the record at the setting kept): the setting kept reads the per-half held errors within 0.6 uV of it and the model's SFDR within 0.03 dB (94.48 against 94.45 dB), while the 1 ps reference lies 2.4 uV and 0.32 dB away, so the 2.1 uV above is the reference's error.

Settings tried and not kept:

| Setting | Bench and corner | Figure against the reference | Points a period |
|---|---|---|---|
| gear, reltol 1e-6, 20 ps | comp, tt | held errors up to 2.3 uV off | 2,230 |
| gear, reltol 1e-6, 10 ps | comp, tt | up to 2.9 uV off | 3,070 |
| gear, reltol 1e-7, 20 ps | comp, tt | within 0.53 uV | 3,960 |
| gear, reltol 1e-6, trtol 1, 20 ps | comp, tt | within 0.62 uV | 3,600 |
| trapezoidal, reltol 1e-6, 20 ps | stress, tt and ff_cold | stress_junction 0.392 and 0.241 uV against 0.155 and 0.116 uV | 1,820 |
| trapezoidal, reltol 1e-6, 20 ps | transistor record, tt | 98.74 dB against 97.96 dB | 1,880 |
| trapezoidal, reltol 1e-6, 10 ps and 5 ps | transistor record, tt | 98.68 and 98.61 dB | |
| gear, reltol 1e-7, 20 ps | transistor record, tt | 98.04 dB | |
| trapezoidal, reltol 1e-6, 20 ps | characterisation, tt and ff_cold | model SFDR 99.21 dB against 98.74 dB at tt, per-half held errors 4.0 uV off at ff_cold | |

Time points a period (tt / ff_cold), from the same runs:

| Bench | Periods a run | Points a period, 2 ps (tt / ff_cold) | Points a period, 1 ps ref. | Points a period, chosen |
|---|---|---|---|---|
| clocking | 12.0 | 10,018 / 10,018 | 20,054 / 20,071 | 1,591 / 1,621 |
| func | 12.0 | 10,022 / 10,022 | 20,083 / 20,120 | 1,899 / 1,995 |
| startup | 6.0 | 10,019 / 10,019 | 20,074 / 20,107 | 1,818 / 1,927 |
| hold | 4.0 | 10,019 / 10,019 | 20,074 / 20,113 | 1,831 / 1,939 |
| edges | 4.0 | 10,019 / 10,019 | 20,078 / 20,111 | 1,839 / 1,945 |
| comp | 20.0 | 10,020 / 10,020 | 20,074 / 20,107 | 1,830 / 1,923 |
| settle | 5.5 | 10,020 / 10,020 | 20,077 / 20,114 | 1,871 / 1,973 |
| stress | 12.0 | 10,018 / 10,018 | 20,072 / 20,106 | 2,217 / 2,314 |
| feedthrough | 8.0 | 10,019 / 10,019 | 20,078 / 20,117 | 1,881 / 1,984 |
| power | 11.0 | 10,018 /  | 20,078 /  | 1,877 /  |
| model | 68.1 | 10,022 / 10,022 | 20,079 / 20,115 | 3,208 / 3,351 |

The CPU times of these runs are not given, since up to 70 simulations shared the machine's eight cores while they ran and the CPU time of a run rose by up to 2.5 times with the load; the cost per period of the settings kept is taken from the CI run (section "Simulation time of CI").

## Simulation budget of CI

CI's cost is the count of simulated clock periods of the pair times the cost of each. Both were cut with no bench weakened: the sfdr rows read the model bench's transistor record, which is now a 32-point record, every bench warms up for three periods, startup reads its fifth hold as the settled value, and each bench integrates at the setting of the section above. The clocking bench, which simulates phase_gen and drivers alone, is not run by sign-off, since no row reads it.

| Part | Periods before | Periods now | How |
|---|---|---|---|
| func, startup, hold, edges, settle, stress, feedthrough, comp at four corners | 330 | 286 | three warm-up periods; startup reads its fifth hold |
| sfdr bench at four corners | 272 | 0 | the sfdr rows read the model bench |
| model bench at four corners | 416 | 272 | 32-point record (35 periods), characterisation with three warm-up periods (33) |
| power at tt, 30 mismatch samples, th_half's own hold row | 182 | 147 | three warm-up periods |
| compensation faults at tt | 44 | 40 | three warm-up periods |
| model fault at four corners | 416, not in CI | 272 | the model bench above |
| sum | 1,244 (1,660 with the model fault) | 1,017 | |

The CI run of `.ci/run` on a clean clone at commit 3fed62c, with an empty HOME, on this machine (Intel Xeon at 2.8 GHz, eight cores of one thread each, as `lscpu` reports it), took 1308 s of wall time and 7773 CPU-s (user and system time of all its children): 742 s for the rows and 547 s for the faults of muntrackhold.toml, with th_half.toml beside them. Its transient runs took 2.72 million time points in all, counted from the "No. of Data Rows" of every log that sign-off kept:

| Part | Transient runs | Time points |
|---|---|---|
| rows of muntrackhold.toml other than the model bench | 67 | 788,282 |
| model bench at four corners | 28 | 863,401 |
| hold row of th_half.toml | 4 | 29,091 |
| model fault at four corners | 28 | 965,202 |
| the two compensation faults | 4 | 73,480 |
| sum | 131 | 2,719,456 |

That is about 2,670 time points and 7.6 CPU-s a period, against about 10,000 time points and 10.7 CPU-s a period before (13,330 CPU-s for about 1,240 periods). The time points fell by 3.7 times, but a time point at reltol 1e-6 and 20 ps costs about 2.5 times one at the 2 ps rule (more Newton iterations a step), so the CPU time a period fell by 1.4 times only, short of the 4 CPU-s a period aimed at. The same code pinned to two CPUs of different cores (`taskset -c 0,1 bash .ci/run` on commit 97b987b) took 3982 s of wall time and 7594 CPU-s, with values.csv equal line for line, and the model fault's whole run, its four corners under one time-out, took 1439 s there (from 19:04:34 to 19:28:34 in its run folder; 1223 s in an earlier two-core run of the same code on commit 9e413e7, 3682 s in all). A two-core machine of the 2.0 GHz Xeon of earlier landings, about three times slower, would need about three hours for CI and about an hour for the model fault, so a cheaper period is still needed there (signoff/pending, ci_time).

## Three warm-up periods in the benches

The benches other than the model bench now warm up for three periods and read from the fourth hold (comp holds 0.5 V for four holds, then 0.25 V and 1.0 V for three each), and startup takes its fifth hold after power-up as the settled value instead of the tenth. Each bench was run at tt and ff_cold before and after the cut, both at the 2 ps rule (`signoff sim signoff/muntrackhold.toml BENCH --corner C --samples 0` on commits afd4c58 and 43cf8b6, the newer measurement scripts read on both records); stress and feedthrough did not change.

| Figure | tt, before | tt, after | ff_cold, before | ff_cold, after | Resolution |
|---|---|---|---|---|---|
| func err_mv (mV) | 0.12822 | 0.12822 | 0.61765 | 0.61765 | 0.002 |
| startup delta_mv (mV) | 0.0000143 | 0.0000144 | 0.0000157 | 0.0000147 | 0.002 |
| startup final_err_mv (mV) | 0.0071210 | 0.0071211 | 0.29068 | 0.29068 | 0.002 |
| hold err_mv (mV) | -0.0071209 | -0.0071084 | 0.290681 | 0.290697 | 0.002 |
| hold order_ps, done_ps (ps) | 91.746, 448.914 | 91.747, 448.913 | 76.565, 337.138 | 76.566, 337.137 | 1 |
| hold track_ns, settle_ns (ns) | 9.09245, 1.16513 | 9.09243, 1.16513 | 9.35827, 0.86655 | 9.35827, 0.86655 | 0.01 |
| hold a_m, k_a_aux, k_a_out | 0.894735, 0.962965, 0.767081 | equal | 0.883735, 0.959821, 0.748529 | 0.883734, 0.959821, 0.748528 | 0.001 |
| edges err_mv (mV) | -0.0023607 | -0.0023365 | 0.558630 | 0.558661 | 0.002 |
| edges order_ps, done_ps (ps) | 90.225, 471.036 | 90.226, 471.035 | 74.967, 347.462 | 74.968, 347.462 | 1 |
| comp, six held errors (mV) | | within 0.000013 | | within 0.00002 | 0.002 |
| settle err_mv (mV) | 0.000003 | 0.000003 | 0.0000024 | 0.0000024 | 0.002 |
| power supply_mw (mW) | 0.30831 | 0.30831 | | | |

Every figure moves by 0.03 uV or less, far inside its resolution.
