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

Every node held at a rail through a conducting device shows the same oscillation at the microvolt level. After the stack node, the largest at a phase end are the stack of the dummy NAND (XM15, XM16) and the output of XM19 in drivers (3 uV at tt), XM21 and XM23 of phase_gen (9 and 4 uV at ff_cold), clkb of boot_aux and the drain of MPU of boot_main (9 and 7 uV at ff_cold). No node sits beyond a rail at a phase end because of a physical current. The row stays open until the integration method or its tolerances are settled for the whole project.

## Open: doubler at the first clock edges after power-up

The stress bench ramps the supply with the clock idle high, so the first edges meet empty boost capacitors. MPRE holds the boosted plate near vdd less a threshold from power-up. The doubler itself is not yet protected. At power-up the node on the high clock plate (d1 of boot_aux, d2 of boot_main) follows the supply ramp to about 0.95 vdd instead of 2 vdd, and the other node sits at vdd less a threshold. At the first edge the low node falls by the whole lift, to about 0.15 V, in 20 ps, faster than the cross-coupled device can refill it, while the other node is lifted to about 3.0 V. The cross-coupled devices then reach 2.17 V (boot_aux, tt), 2.35 V (boot_aux, ff_cold), 2.41 V (boot_aux, ff, 1.98 V, 125 C) and 2.22 V (boot_main, ff_cold) from gate to source. MCHG of boot_aux reaches 2.13 V at ff_cold on the next edge, because the boosted plate still sits near vdd less a threshold when d1 is lifted.

A diode-connected NMOS from vdd on each doubler node (1 and 2 um) changed little (2.31 and 2.25 V at ff_cold), because the plate charge of C1 leaves within 20 ps. Driving each doubler capacitor from its own inverter, with a slow edge where the node lifts and a fast edge where MCHG must turn off, brought the cross-coupled devices and MCHG to 2.02 to 2.05 V at ff_cold. The bottom plates of C1 and C2 then float during the fast edge of the other node, and their driver devices reached 2.11 to 2.27 V. That drive also takes C1 off clkb, which moved the hold error at tt from -0.03 to +0.14 mV (see the delay inverters below), so it was not kept. The row stays open.

## Open: Miller kick of the delay inverters of boot_main

The first delay inverter of boot_main (MDLY1P and MDLY1N, L 0.6 um) couples each clkb edge into clkbm through its gate-drain capacitance, so clkbm overshoots the rails by 0.36 to 0.38 V and forward-biases the drains transiently. At ff_cold it also sets 2.34 V on MDLY1P and MDLY2P, and MBOT of boot_main reaches 2.21 V from gate to source because the bottom plate kicks clkbd through MBOT while the weak second stage holds it. A first stage of the same gate area with four times the drive and a MIM load on clkbm, or a short-channel first stage with a MIM load, removes the kick (2.04 V at ff_cold with a strong second stage) at the same delay to MBOT (360 and 458 ps against 350 and 425 ps at tt).

Every such trial moved the hold error at tt from -0.03 mV to between -0.39 and -1.00 mV, while a_m and k a_aux stayed within 0.0002. The first stage loads clkb, which also drives MDIS of boot_main, and the kick couples back into clkb, so both set the fall of g_main and with it the charge split of MS. The delay chain can only be mended together with the balance of the two switches, and it was not changed.

## Non-overlap spread too wide with inverter delay stages

The first phase_gen took each feedback of the NAND pair after inverter delay stages. The non-overlap then varied by a factor of 3.0 to 3.2 between ss and ff, which cannot fit 50 to 150 ps. The NAND outputs now feed each other directly, each loaded with an NMOS gate capacitor (W 2 um, L 1.8 um). The spread is about 1.7, and the non-overlap is 71 ps at ff_cold and 120 ps at ss_hot.

## Binned models abort on wide NMOS at ss

A prototype of drivers run with the kit's binned library stopped at ss (Pclm not positive) on an NMOS of 7 um or more at L 0.15 um, because the bin is chosen on total width. The continuous models that sign-off loads do not show the fault, but every NMOS of drivers stays under 7 um and the output device is repeated instead. The binned library also gave a non-overlap about 15 % away from the continuous models, so the MOS load was tuned with the sign-off header.

## Enable change at the sampling edge

A change of en applied exactly at the falling clock edge still reached that hold, because phi_track stays high for 0.3 to 0.5 ns after clk falls and the latch is transparent until then. A change during the hold phase never reaches the running hold. en therefore needs about 0.5 ns of setup before the sampling edge.
