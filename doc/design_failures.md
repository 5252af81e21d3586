# Design failures

Each note gives what failed, why, and what fixed it. Figures come from schematic runs at tt unless a corner is named.

## Detector

- **Mirror-fed decision stage was slow.** A preamplifier with PMOS diode loads mirrored into an NMOS positive-feedback stage gave a 2.1 ns rising delay, because the off-side decision node fell to 0.05 V and had to recharge before the crossing. Rppd loads in both gain stages limit the swings, and the decision stage is now an NMOS pair.
- **Complementary buffer was slow.** A buffer with NMOS and PMOS pairs sharing one self-bias node cost 0.35 to 0.6 ns by itself, because its bias node swung 0.25 to 0.75 V between states and Cgd was multiplied by a gain of 25. It is now a single-ended self-biased amplifier whose bias node is the mirror diode.
- **Hysteresis doubled the fine-ramp delay.** Cross-coupled PMOS wider than the loads raised the falling delay from 0.9 to 2.1 ns, since the stage must first cross its own hysteresis. The positive feedback is kept weak, with a loop gain below 0.1 at the trip point.
- **Narrow load resistors cost offset.** Rppd loads 0.5 um wide mismatched by 1.1% in a pair, about 1 mV of input offset. The preamplifier loads are now 1 um wide (0.5%).
- **Sleep current at ff_hot.** 0.5 uA flowed through the cross-coupled PMOS, tied to vdd, into the off tail mirrors. A header on the loads and on their sources brought it to 47 nA.
- **False operating point in the noise bench.** An unbounded trip-point search settled at inp = -34 V and reported 108 mV. The search is limited to vcm +/- 100 mV, and the figure is dropped unless the output settles at mid-supply.

## Bias generator and ramps

- **Plain cascode sink held too little output resistance.** The kit's NMOS has an Early voltage of only 1.5 to 3 V at any length, so a plain cascode fine sink gave 0.8 to 3 MOhm. It is now a regulated cascode, three to eight times better but still short of 50 MOhm (5.2 MOhm at tt and 2.1 at ff_hot near 0.25 V, with the sink at 12.5 uA).
- **Two-stage booster was too slow at turn-on.** A Miller-compensated booster reached 82, 232 and 36 MOhm at tt, ss_cold and ff_hot, but stalled for about 8 ns at turn-on at ss_cold, slew-limited by its tail current into Cc, and rang with a smaller Cc. It was not adopted.
- **Booster poles made I2 ring.** The booster's first sizes (a 16 um / 1 um pair and a 2 um / 2 um mirror) put internal poles near 70 MHz, and I2 rang for 10 ns. The devices were shrunk.
- **Booster drew 75 uA while off.** With the booster tied straight to the cascode gate, one pair device conducted backwards while the gate was held at vss. A TG now isolates the booster while off, and a 30 fF capacitor on its output precharges the gate at turn-on.
- **Booster followers lost headroom.** Body effect starved the PMOS source followers, so each now sits in its own well.
- **Ramp ratio came out at 7.8.** The fine sink's reference replica has its drain at vdd, and drain-induced barrier lowering put its target 18 to 24 mV above the bias replica. MR1 was narrowed from 1 um to 0.7 um.
- **Coarse ramp barely ran at ss_cold.** A 0.5 um / 0.13 um NMOS in the coarse TG could not pull the cascode gate down to the 0.36 V of vbpc within 8 ns, so I1 averaged 11 uA. It is now 2 um / 0.3 um, whose threshold is lower.
- **Slow wake with long core devices.** With 2 um core lengths the mirror gate carried about 0.7 pF and wake took 86 ns. The core is now 1 um long, which gives 23 ns.
- **Slow cascode bias lines.** vbp and vbpc settled in 80 to 100 ns at tt with a 10 uA replica on 0.6 pF. The vbp replica now runs at 20 uA and the vbpc capacitor is 0.3 pF, which gives 57 ns.

## Sequencer

- **Reset edge lost in co-simulation.** With rst_n high from time zero, late stayed unknown, because the first value that ngspice's Icarus interface writes arrives before the always blocks wait. Every bench holds rst_n low for the first ticks.
- **Missing build gave silent zeros.** Without the compiled sequencer, d_cosim only warns about mismatched port counts and holds its outputs at 0. The smoke target fails on that warning.
- **Icarus reported false unknowns.** $isunknown on one bit of an array element gave 224 false unknowns, so the reset test compares each bit against 0 and 1.

## Sub-ADC

- **StrongARM decided by its latch's state.** With a NAND SR latch on outp and outn, both comparators gave the same decision for +/-2 mV inputs. A latch gate loads its two inputs unequally according to its state, which outweighed the input. Equal inverters now buffer outp and outn ahead of a NOR latch.

## Stage

- **Residues with D = +1 sat 3.5 mV high.** The fine ramp's current through Cs (about 2.3 uA) flows in the selected reference switch, and two TG units on vrefp gave 770 Ohm against 165 Ohm on vcm and vrefn, because only the PMOS conducts well at 0.85 V. The reference switches are now eight, six and three units, within about 80 Ohm at tt and 250 Ohm at ss_cold.
- **The planned offset cancel was far too large.** With Cos = 8 fF kicked from vrefp to vrefn, the fit's offset was +33 mV at tt, because the next stage's top-plate switch injection and TGa's injection nearly cancel the final overshoot there. Cos is now the smallest MIM (1.14 um square, about 2 fF).
- **Transfer margin fell to 2.7 ns at ss_cold with wire loads.** The estimated wire loads slowed both ramps by a few percent, and every 100 ps on the coarse stop costs 0.8 ns of fine phase when the ramps differ by eight. The stop logic now reaches each ramp within three gates, the ramp cells' enable inverters are 1 um wide, and the fine sink runs at 12.5 uA (S1/S2 = 6.6), which gives 5.2 ns at ss_cold.

## Benches

- **No operating point at ss_cold.** The boost capacitors of the bootstrapped switches and the summing node x have no DC path, and at -40 C the leakage that gmin leans on is too small, so gmin stepping, source stepping and the transient fallback all failed on the stage. Every bench now runs with rshunt = 1 TOhm, which leaks 1 pA.
- **Start-up bench ran for tens of minutes.** With the largest step at 50 ps, the 10 us supply ramp cost 200,000 steps. The start-up bench allows 1 ns steps, and its judged conversions are checked only against the function test.

## Flow

- **Netlists without devices.** The environment set PDK to another kit, so xschem found no device symbols and wrote netlists whose devices were only comments. The Makefile now sets the kit itself and fails on a netlist with a missing symbol.
