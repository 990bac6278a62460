Design review
=============

The cases R1 to R12 were found in the architecture before any circuit was designed, by hand calculation and by reading the specification, the architecture and the locked limits. Nothing was simulated to find them. Cases S1 and S2 were found later in the same way. Cases R13 to R17 came from sign-off runs of the first drawn core. Cases R18 to R23 come from the second review, of the drawn core and the model (design review, section "Review of the drawn core and the model"), which read the decks, logs and data of a CI run and ran single benches on copies. Cases R24 to R30 come from the third review, after the feed-through repair, and R31 to R35 from the review of the simulation budget and the drawn macro (design review, sections "Review after the feed-through repair" and "Review of the simulation budget and the drawn macro"). The table gives each failing case, its severity, the fix, and the bench, test or run that shows it closed or open. Figures are from the schematic, from ``make benches`` (``signoff sim`` at tt) on 2026-12-24 unless a corner is named. The figures at every corner are in the results table of the README, from the sign-off run named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by, and what it printed
   * - R1
     - With the bottom plate of CH grounded, both channel charges enter the balance, and first-cut gains left a residual of 60 to 140 % at tt.
     - serious
     - The hold bench prints a_m and k a_aux. The balance was set by simulation: a steep fall of g_main (20 um discharge path) and a 295 fF boost capacitor in boot_aux.
     - hold and comp at tt: a_m 0.924, k a_aux 0.926, residual 0.78 %. Open at the other corners, where the dummies under-compensate (design notes, main-switch error).
   * - R2
     - boot_aux pulls the aux node below ground at 0.4 V a side, at ff_cold and low capacitance.
     - serious
     - MBON feeds the bottom plate of boot_aux from the aux node, and the aux node is printed by the stress bench.
     - stress: aux node 144 mV at tt and 96 mV at ff_cold at the end of the hold at 0.4 V a side, just under the 100 mV budget. No junction of MSA is forward-biased at a phase end.
   * - R3
     - The skew window measured the wrong events. MS and MSA must be off before boot_aux draws on CA.
     - serious
     - The hold bench prints the order margin (cut-off of MS to g_dummy at 10 %), held to 20 ps or more by the project row order_margin.
     - hold at tt: order margin 95 ps, dummy done 293 ps.
   * - R4
     - Rows with only a maximum were fed signed figures.
     - serious
     - Every lone-max figure is a magnitude. The junction figure is floored at 0. tcltest cases feed negative and unequal values in both orders.
     - ``tclsh tests/all.tcl``: 86 passed, 0 failed.
   * - R5
     - A PMOS charging device in a well on the boosted plate is forward-biased by its own current.
     - serious
     - NMOS charging device (MCHG) with a doubled gate. The only PMOS on the boosted node are MP and its keeper MPU.
     - stress at tt: no junction of the boost cells forward-biased at a phase end. The worst, 0.010 mV, is a stack node in drivers (open).
   * - R6
     - The stress bench did not apply the first track phase after a full-scale step.
     - serious
     - The stress bench applies the 2 V differential step both ways, then the full-scale sine.
     - stress: 2.27 V at tt and 2.43 V at ff_cold, on MP of boot_aux at its turn-on. MS is not the worst device. Open, see the design notes.
   * - R7
     - A circuit fault planted in boot_aux cannot reach the rows once th_half is drawn.
     - serious
     - Circuit faults go in drivers or phase_gen. The layout fault goes in the script of th_half.
     - The fault dummy_chain_on_track (a patch to drivers) fails compensation at tt, 189 % in a trial run on a patched copy. The layout fault g_dummy_long_way fails compensation too, and both are [[fault]] entries that CI runs. The circuit fault that moves the model, phi_track_pullup_long (M10 of phase_gen typed 15 um long), fails model_sndr at ss_cold (44.15 dB in a single-corner run of the model bench on a patched copy), but its [[fault]] run stopped at the 60-minute fault time-out in CI, so it is not in the configuration and is listed in signoff/pending; the slips tried before it are in the design notes.
   * - R8
     - The en-low run of comp was not pinned down.
     - minor
     - One deck run twice with alterparam and reset. The en-low run measures no g_dummy edge.
     - comp at tt: g_dummy stayed under 1.3 mV with en low. Residual 0.78 %.
   * - R9
     - The en latch can start metastable if clk starts low.
     - minor
     - Every bench starts the clock high. No bench measures before its fourth cycle except startup.
     - clocking at tt: the latch comes up with en_latched equal to en. dummy_low_mv 0.022 with en low.
   * - R10
     - The CI time estimate left out fault reruns, builds and extraction.
     - minor
     - One period of the whole circuit was timed at ss_cold before the long benches.
     - hold at ss_cold, one thread: 1.6 s a period (8.4 s for five periods with its operating point). CI wall time is printed by .ci/run.
   * - R11
     - Three budget lines could not judge what they claimed.
     - minor
     - a_m is measured, the settling bench judges the error directly, and the track window runs from g_main at 90 % to cut-off, held to 8 ns or more by the row track_window.
     - hold at tt: track window 9.33 ns. settle at tt: 0.0005 mV.
   * - R12
     - Model noise would set the SFDR of the short agreement record.
     - minor
     - The model runs noiseless on the 64-point record and with noise on the 4096-point run.
     - model/bench.tcl runs both. CI run on commit 184874f: model_agreement +1.86, -1.23, -1.15 and +1.56 dB at tt, ss_hot, ss_cold and ff_cold.
   * - S1
     - The startup row passes a circuit that never starts, because both held values would be 0 V.
     - serious
     - The startup bench applies 0.5 V differential, and the project row startup_tracks holds the tenth held value within 4 mV of the input.
     - startup at tt: change 0.001 mV, tenth held value 0.003 mV from the input.
   * - S2
     - The NMOS that charges a boost capacitor sees about 2.5 V from gate to source at the first clock edge after power-up, with the capacitor empty.
     - serious
     - MPRE holds the boosted plate near vdd less a threshold from power-up. The stress bench ramps the supply with the clock idle high, so the first edges meet empty boost capacitors, and judges from the first edge.
     - stress at ff_cold: MCHG of boot_main 2.07 V. The doubler devices reach 2.35 V and MCHG of boot_aux 2.20 V at the first edges. Open, listed under stress_voltage.
   * - R13
     - The func bench stopped at plus and minus 0.875 V differential, short of the full scale that the function row claims. At ff_cold the full span read 4.32 mV against 4 mV.
     - serious
     - The bench spans minus to plus 1.0 V in nine levels, both ends included.
     - CI run of commit 3d145c0, extracted th_half: function 0.19, 0.43, 0.14 and 0.57 mV at tt, ss_hot, ss_cold and ff_cold.
   * - R14
     - The compensation figure was a null at one level (0.8 % at 0.5 V, 16 and 34 % at 0.25 and 1.0 V).
     - serious
     - The comp bench prints the residual at 0.25, 0.5 and 1.0 V and on the fitted slope, at every corner through the project row compensation_levels, which has no bound.
     - Same run: 9.0, 9.1 and 8.0 % at tt at the three levels and 7.5 % on the slope. 33.6 and 3.1 % on the slope at ss_hot and ss_cold. At ff_cold the disabled error is only -0.11 mV, so the ratio reads 155 % while the enabled error is +0.26 mV.
   * - R15
     - The error of the main switch moved with the corner while the dummy's share did not, so the compensated error reached -1.93 mV at ff_cold.
     - serious
     - MS halved to 20 um (pedestal halved), boost capacitors set on the extracted layout, MLIFT on the discharge node of boot_main and benches held to 2 ps steps, which had hidden up to 0.7 mV of integration error (design notes).
     - Same run: hold error -0.034, -0.185, -0.049 and +0.256 mV at the four corners, also in th_half.toml (SIGNOFF PASS). Crossings table (make crossings on the same commit): within 0.23 mV at the five crossings.
   * - R16
     - The order margin was timed on g_dummy at 10 %, after boot_aux had begun to draw on CA.
     - minor
     - The margin now runs from MS cut-off to the first rise of the boot_aux bottom plate 10 mV above its lowest level, at 0.4 and 1.4 V a side. The downward kick of MBOT and MSA's own feed-through no longer count, since neither draws on CA. A gate capacitor on dummy_1 of drivers holds the dummy chain back after the lift on g_main delayed the cut-off.
     - Same run: 91, 132, 94 and 75 ps at tt, ss_hot, ss_cold and ff_cold.
   * - R17
     - The delay inverters of boot_main forward-biased their drains on every clock edge, by 0.37 V at crossing (c).
     - minor
     - Gate capacitors on clkbm (MLOADP, MLOADN) with MDLY1P reshaped at the same gate area. The project row junction_peak bounds the transient forward bias at 170 mV, from the kit's junction model.
     - The delay inverters now peak at 90 to 111 mV. The drain of MP of boot_main at power-up (492 mV at ff_cold) and pg of boot_aux at the hold edges (244 mV at tt) followed. A wide low-threshold MPRE in boot_main, a 1/0.15 um MPU and a 2 um MBOT in boot_aux bring the row to 104 to 141 mV at the four corners in the CI run on commit 3d145c0, and to 141 mV or less at the crossings (design notes).
   * - R18
     - The stress bench integrated with 10 ps steps and no maximum step. With a 2 ps maximum step the drain of M26 of drivers reached 2.113 V at ff_cold at each track start, where phi_track kicks track_n above vdd through the gate-drain capacitance of the inverter that it drives.
     - serious
     - The stress bench now has a 2 ps maximum step (1 ps moves the figure by 0.9 mV at ff_cold). A 2 by 1 um gate capacitor (M39) loads track_n. clkbd of boot_main (about 104 mV above vdd) and every other logic node stay inside the 170 mV junction bound of the row junction_peak, so they were not loaded. The 2.0 V design aim is not reached (signoff/pending, stress_margin): at ff_cold every node that a fast edge drives overshoots the rails by 40 to 117 mV, so the aim needs slower edges throughout (design notes, converged stress).
     - stress_voltage and junction_peak at every corner: CI run on commit ff69ae9, extracted th_half: stress_voltage 2.016, 2.002, 2.047 and 2.097 V and junction_peak 124, 125, 139 and 117 mV at tt, ss_hot, ss_cold and ff_cold, met. At the five crossings (make crossings on commit 5d4ac45): at most 2.079 V and 141 mV. Closed for the rows; the 2.0 V aim open.
   * - R19
     - No bench measured hold-mode feed-through: the held differential moved by 0.38 to 0.48 % of the input's change over a hold, through 5.5 fF of wiring from in to out and the off capacitance of MS.
     - serious
     - MSR, an always-off replica of MS (20 um, gate on vss), from the other half's input (port inx) to each held node, drawn beside MS with its own inx track; th_top brings each input to the other half's replica. The feedthrough bench and the project row holdmode_feedthrough (0.08 % or less at every corner) read the largest drift over a hold as a share of the input's change. MD was widened from 10 to 13 um to keep the balance (design notes).
     - holdmode_feedthrough: 0.4249 % at tt before the replica (``signoff sim`` on a copy, extracted th_half); CI run on commit ff69ae9: 0.0022, 0.0125, 0.0063 and 0.0024 % at tt, ss_hot, ss_cold and ff_cold (at most 0.029 mV of drift within a hold), and at most 0.0094 % at the crossings. Closed.
   * - R20
     - The remainder of stress_junction is a smooth tail on track_n, not numerical ringing.
     - minor
     - The row is measured on the converged bench and its pending reason gives the converged figures, the nodes and the cause. M39 did not move it (0.1154 to 0.1162 uV at ff_cold).
     - Open, listed in signoff/pending with three recorded attempts: 0.155, 0.304, 0.201 and 0.116 uV at tt, ss_hot, ss_cold and ff_cold in the CI run on commit ff69ae9.
   * - R21
     - The kT/C estimate read below kT/C on the held node (53.6 uV against 57.2 uV at tt).
     - minor
     - sigma_n is the larger of the .noise estimate and the square root of kT over the capacitance on the held node, and the model bench prints both (ktc_estimate_uv, ktc_floor_uv) beside the one used (ktc_rms_uv).
     - model bench at tt (``signoff sim`` on a copy, extracted th_half): estimate 53.06 uV, floor 56.98 uV, used 56.98 uV. CI run on commit ff69ae9: estimate 53.1, 58.0, 44.2 and 49.1 uV against the floor of 57.0, 62.1, 47.5 and 53.2 uV at tt, ss_hot, ss_cold and ff_cold; the floor is used. Closed.
   * - R22
     - The dummy's share of the held error is nearly constant over the corners while the main switch's error moves, so the compensation holds only where it was balanced.
     - minor for the rows, serious for the technique
     - Not done here. The balance over the corners waits until phase_gen and drivers are drawn, since their edges set the fall of g_main. Here the balance was only set again where MSR moved it, at tt.
     - Open. compensation_levels at every corner: 0.3, 24.9, 2.8 and 107.1 % on the slope at tt, ss_hot, ss_cold and ff_cold in the CI run on commit ff69ae9; hold error within 0.6 mV at every corner and level.
   * - R23
     - The schematic of th_half, without the wiring of its layout, lost its linearity at ss_hot (51.7 dB SFDR, errors of plus and minus 5.6 mV near 0.5 V differential).
     - serious as a margin
     - Not done here: the mechanism is to be found with the balance over the corners, once phase_gen and drivers are drawn and the edges move again.
     - Open. The extracted core, which every row judges, reads 98.0, 84.0, 83.0 and 92.3 dB SFDR at tt, ss_hot, ss_cold and ff_cold in the CI run on commit ff69ae9. The schematic of th_half also misses stress_voltage and junction_peak at tt (2.20 V and 190 mV, design notes, stress on the schematic of th_half).
   * - R24
     - MD is 13 um against the 20 um of MS, not half its width, and the balance is a null at tt only: at 0.5 V differential the residual runs from 1.5 % at tt to 129 % at ff_cold, where the dummies reverse the sign of the error.
     - serious for the technique
     - Not done here. MD goes back to half the width of MS in its own finger, with the missing share recovered through the boosters and the balance centred between ff_cold and ss_hot. The README and the datasheet no longer call MD half-width, and signoff/pending lists the departure (dummy_width).
     - Open, listed in signoff/pending. compensation_levels at every corner in the CI run on commit 3fed62c: 0.29, 24.8, 2.9 and 107.3 % on the slope at tt, ss_hot, ss_cold and ff_cold.
   * - R25
     - The locked compensation row, which the specification states on the schematic, is met on the extraction only.
     - serious
     - Not done here. th_half's schematic is to carry wire estimates taken from its extraction, and the balance is to be set on both views. signoff/pending lists the row on the schematic (compensation_schematic), and the README and the datasheet say which view each compensation figure comes from.
     - Open. ``signoff sim signoff/muntrackhold.toml comp --corner tt --schematic --samples 0`` on commit 9e413e7: +0.520 mV with the dummies on, -0.528 mV off, 98.4 % (81.0 % on the slope); the extraction reads 1.86 % at tt in the CI run.
   * - R26
     - The hold settled late at the slow corners, and the feedthrough bench read part of that tail as drift.
     - minor
     - The hold bench prints settle_ns, the time from the clock's fall after which the held differential stays within 0.49 mV (a quarter LSB) of its final value, held by the project row hold_settling at 2 ns or less. The feedthrough bench reads from 3 ns after the clock's fall, where the held value moves by 1.6 uV or less with a steady input at every corner (design notes, settling of the held value).
     - Closed. CI run on commit 3fed62c: settle_ns 1.17, 1.63, 1.80 and 0.87 ns and holdmode_feedthrough 0.0015, 0.0014, 0.0005 and 0.0025 % at tt, ss_hot, ss_cold and ff_cold.
   * - R27
     - The stress margin at ff_cold is 3 mV, set by Miller kicks on logic nodes that carry no wire estimate.
     - minor
     - Not done here: the drawn phase_gen and drivers replace the estimates with extraction, and the phase edges are to be slowed where they kick a small stage.
     - Open, listed in signoff/pending (stress_margin). stress_voltage 2.016, 2.001, 2.047 and 2.097 V at tt, ss_hot, ss_cold and ff_cold in the CI run on commit 3fed62c.
   * - R28
     - The printed k a_aux is the gain of g_dummy over the aux node, not over the held voltage.
     - minor
     - The hold bench also prints k_a_out, the gain of g_dummy over out.
     - Closed. CI run on commit 3fed62c: k_a_out 0.767, 0.784, 0.789 and 0.749 against k_a_aux 0.963, 0.966, 0.965 and 0.960 at tt, ss_hot, ss_cold and ff_cold.
   * - R29
     - The reason of junction_peak quoted MD's junction before the widening.
     - minor
     - The reason quotes the merged source and drain of MD as extracted now (15.9 um2 and 104 um), 34 nA at 170 mV forward and 125 C in the kit's model (a single operating-point run, the same at every process corner), about 0.14 LSB over a whole phase.
     - Closed. The reason of the row in signoff/muntrackhold.toml.
   * - R30
     - CI no longer fitted its time, and the fault that moves the model could not run in it.
     - serious for the project
     - The sfdr rows read the model bench's transistor record, a 32-point record of 35 periods; warm-ups of three periods; the time step of each bench set against a converged reference (design notes, time step of the benches); the model fault is a [[fault]] entry.
     - Closed. CI run of ``.ci/run`` on a clean clone at commit 3fed62c on eight cores: 1308 s of wall time and 7773 CPU-s, 1,017 simulated periods of the pair and 2.72 million time points in all, every planted fault caught (model_sndr 44.13 dB at ss_cold under the model fault). Closed on this machine.
   * - R31
     - The budget held on the faster host only, and the model fault would time out on two cores of the slower one.
     - serious
     - The time step is the main lever: 1,800 to 3,400 time points a period instead of 10,000. The model fault is listed first among the faults.
     - Open for the slower host. Pinned to two CPUs of different cores the same code took 3982 s and 7594 CPU-s, and the model fault's whole run 1439 s (commit 97b987b). The cost is 7.6 CPU-s a period against the 4 CPU-s aimed at, since a time point at the tighter reltol costs about 2.5 times one at the 2 ps rule, so a two-core machine of the 2.0 GHz Xeon would take about three hours and its model fault about an hour (signoff/pending, ci_time).
   * - R32
     - A characterisation of one period a level on one half contradicts the project's own data.
     - serious
     - The characterisation keeps the pair and three holds a level; only its warm-up shrinks to three periods (33 periods).
     - Closed. The characterisation with three warm-up periods reads every parameter within its resolution of that with four at tt and ff_cold (design notes, 32-point transistor record and three warm-up periods).
   * - R33
     - The macro's top-level wiring would be judged by no row that can see it.
     - serious
     - The macro's configuration is to carry the feed-through, the order margin, dummy_done and the compensation at tt as project rows, with a layout fault in the top script.
     - Open, waits for the drawn macro (signoff/pending, drawn_macro).
   * - R34
     - A top cell named muntrackhold cannot sign off under a locked file that names the cell th_top.
     - serious
     - The locked file muntrackhold_macro.limits.toml names the cell muntrackhold, and is copied into signoff/ with the files of phase_gen and drivers.
     - Open, waits for the drawn macro (signoff/pending, drawn_macro). ``signoff lock``: LOCK PASS.
   * - R35
     - Wire estimates sent to vss lose the couplings that set the balance, and the schematic configuration was not costed.
     - serious
     - Not done here: two-terminal Cw_ for every coupling of 0.1 fF or more between signal nets, and a schematic configuration with a tt corner and one project compensation row, come with the balance of R24 and R25.
     - Open, with R25 (signoff/pending, compensation_schematic).
   * - R36
     - After a long clock stop, the first edge overstressed both doublers: 2.79 V at tt.
     - serious
     - Keepers on the doubler nodes, a 4 um cross-coupled pair.
     - Closed: restart rows, extracted, at most 2.097 V and 138 mV.
   * - R37
     - The schematic's mismatch row read 12.69 mV: MBON lifted the plate ahead of MKICK, and the keeper won.
     - serious
     - MBON 0.42 um.
     - Closed: 0.82 mV (schematic.toml); kick wins at half width.
   * - R38
     - At 1.98 V, ss or tt, stress reached 2.128 V: MCAS of boot_aux, kicks on fast edges.
     - minor
     - Gate capacitors on kicked nodes; MCHG of boot_aux 3 um.
     - Closed: high_supply.toml, at most 2.096 V.
