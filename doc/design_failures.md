# Design failures

Each note gives what failed, why, and what fixed it. Figures come from schematic runs at tt unless a note names a corner or another run.

## Detector

- **Mirror-fed decision stage was slow.** A preamplifier with PMOS diode loads mirrored into an NMOS positive-feedback stage gave a 2.1 ns rising delay, because the off-side decision node fell to 0.05 V and had to recharge before the crossing. Rppd loads in both gain stages limit the swings, and the decision stage is now an NMOS pair.
- **Complementary buffer was slow.** A buffer with NMOS and PMOS pairs sharing one self-bias node cost 0.35 to 0.6 ns by itself, because its bias node swung 0.25 to 0.75 V between states and Cgd was multiplied by a gain of 25. It is now a single-ended self-biased amplifier whose bias node is the mirror diode.
- **Hysteresis doubled the fine-ramp delay.** Cross-coupled PMOS wider than the loads raised the falling delay from 0.9 to 2.1 ns, since the stage must first cross its own hysteresis. The positive feedback is kept weak, with a loop gain below 0.1 at the trip point.
- **Narrow load resistors cost offset.** Rppd loads 0.5 um wide mismatched by 1.1% in a pair, about 1 mV of input offset. The preamplifier loads are now 1 um wide (0.5%).
- **Sleep current at ff_hot.** 0.5 uA flowed through the cross-coupled PMOS, tied to vdd, into the off tail mirrors. A header on the loads and on their sources brought it to 47 nA.
- **False operating point in the noise bench.** An unbounded trip-point search settled at inp = -34 V and reported 108 mV. The search is limited to vcm +/- 100 mV, and the figure is dropped unless the output settles at mid-supply.

- **The self-biased buffer starved at ss_cold.** Its tail fell to 5 uA at ss_cold against 49 uA at tt, because M18 at 0.13 um has a 0.53 V threshold there while nb sits near 0.5 V. A floor of four tail units (MT4) from the bias mirror fixes it.
- **The buffer's output crawled from the rail.** o rested at 0.1 to 0.2 V or at 1.18 V and had to travel 0.3 to 0.6 V at about 1 V/ns before the next gate switched. The clamp MCN holds o 0.15 V under the trip point on the fine side. A matching clamp on the high side burned 30 uA for no speed and was dropped.
- **The loaded NOR tripped late.** With its series PMOS it switched at o = 0.75 V. Three inverters with a low-threshold first stage replace it, and power-down goes through ob.
- **Short NMOS have high thresholds.** 0.46 V at 0.13 um against 0.33 V at 0.3 um (0.53 and 0.42 V at ss_cold), so the first inverter's NMOS and the buffer pair use longer channels.
- **More positive feedback slowed the decision stage.** Wider cross-coupled PMOS, or an NMOS cross-coupled pair, latched it and moved e's crossing from 0.17 to 0.47 ns after x's, so M9 and M10 stay weak. A 2 fF capacitor from the second inverter back to o loaded o more than it helped.
- **A short buffer pair cost offset.** M16 and M17 at 1u/0.13u added about 1.4 mV, for 3.8 mV of sigma. At 1.5u/0.2u, with a 16 um input pair, it is 2.76 mV.
- **The fine-slope delay stops at 0.51 ns at tt.** The two gain stages take 0.17 to 0.19 ns to bring e through zero and then raise it at only 0.25 V/ns, and the buffer and inverters add about 0.3 ns. More bandwidth at the front needs a smaller M5, which costs offset, or more current than the 300 uA budget leaves (the detector now draws 287 uA at tt).

## Bias generator and ramps

- **Plain cascode sink held too little output resistance.** The kit's NMOS has an Early voltage of only 1.5 to 3 V at any length, so a plain cascode fine sink gave 0.8 to 3 MOhm. It is now a regulated cascode, three to eight times better but still short of 50 MOhm (5.2 MOhm at tt and 2.1 at ff_hot near 0.25 V, with the sink at 12.5 uA).
- **Two-stage booster was too slow at turn-on.** A Miller-compensated booster reached 82, 232 and 36 MOhm at tt, ss_cold and ff_hot, but stalled for about 8 ns at turn-on at ss_cold, slew-limited by its tail current into Cc, and rang with a smaller Cc. It was not adopted.
- **Booster poles made I2 ring.** The booster's first sizes (a 16 um / 1 um pair and a 2 um / 2 um mirror) put internal poles near 70 MHz, and I2 rang for 10 ns. The devices were shrunk.
- **PMOS-input folded booster had too little gain.** Its NMOS fold sinks carried the pair current and the branch current at 0.15 to 0.25 V of drain voltage, so the output resistance reached only 17 to 27 MOhm at ff_hot. The booster now takes NMOS inputs behind the followers and folds into PMOS sources, so the NMOS output mirror carries only the branch current.
- **The booster's mirror path cost the phase margin.** Its poles near 100 MHz left 9 to 31 degrees. An RC filter on the output mirror's gate (MRF, CF) keeps that path below the loop's crossing, which gives 75 to 82 degrees.
- **A cascode gate held at its on level leaked into out while off.** MN1 conducted in reverse from nd into out, 68 nA at out = 0.35 V at ff_hot. The off-state replica now runs at a twentieth of the current, so cg rests 0.1 to 0.15 V lower (2 nA), and CC steps cg back at each edge.
- **A floating cascode gate started wrong.** Cut off by a switch while off, cg started anywhere from 0.18 V (ss_cold) to 0.9 V (ff_hot), and the first fine ramp stalled for 3 ns. cg is now always driven by the booster.
- **The sense node caught the turn-off kick.** A kick of nd straight from enb lifted the sense node 0.2 to 0.3 V before its switch opened, and the booster then drove cg 80 mV low for several nanoseconds. The kick is split, a small part from enb and the rest two inverters later. The late part alone took 108 ps to stop the sink at ss_cold.
- **The booster lagged the ramp.** While out ramps, MN1's Cgd and the finite loop gain move cg by 2 to 9 mV/ns, and nd trailed by about 10 mV, so the ramp ratio was 7.18. MN1 was halved to 5 um and nref raised 16 mV.
- **The steering leaked at power-down.** MX held nd near vdd while vbn was at ground, so MN0 leaked 180 nA at ff_hot. MX is now fed through MXP, which a weak bias-sensing stage turns off when vbn collapses.
- **The old fall after the stop was Cgd, not delay.** With the stop logic's NAND2 driving it, the old sink already stopped within 20 to 30 ps of enb. Its 8 mV fall came from the cascode gate's swing through Cgd, which the nd kick now avoids.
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

- **The sequencer draws four times its budget.** The plan allowed about 0.25 mW at 400 MHz. The routed sequencer (149 cells, 28 flip-flops and the clock gate) draws 1.02 mW at the typical library from the bench's activity (flow bench), 70% in its flip-flops and 26% in its clock tree, so the stage with its 0.55 mW of transistors draws about 1.57 mW. The power row counts the transistors and is met. Cutting the clocked flip-flops (the tick counter, the phase registers and the wake count all see every edge while converting) is left for the next revision.
- **The routed strobe arrives 1.9 ns after the clock.** The d_cosim benches give every sequencer output a 200 ps delay. Timed on the routed sequencer at typical, phi1, preset and ramp arrive 0.65 to 0.82 ns after the clock port, and strobe, launched on the falling edge, 1.9 to 2.0 ns. Every phase then moves together by about 0.5 ns except strobe, which still lands in the sample phase. No transistor bench runs with the routed delays.

## Sub-ADC

- **StrongARM decided by its latch's state.** With a NAND SR latch on outp and outn, both comparators gave the same decision for +/-2 mV inputs. A latch gate loads its two inputs unequally according to its state, which outweighed the input. Equal inverters now buffer outp and outn ahead of a NOR latch.

- **The thresholds sit 10 to 20 mV low.** The sub-ADC block of the model bench finds the comparators' thresholds 14.5 and 13.5 mV below the ladder's taps at tt, 10.5 and 7.5 mV at ss_cold, and 19.5 and 17.5 mV at ff_hot. That is inside the 62.5 mV redundancy, but the stage bench's input at 0.649 V is 13.5 mV below the upper tap, so it is decided D = +1 at every corner. At ss_cold the sub-ADC block puts that threshold at 0.652 V, 3 mV above what the stage decides, so the model's own sub-ADC decides D = 0 there, and at ff_hot it decides D = -1 at 0.518 V, which the stage decides D = 0. The model bench now gives the model the transistor stage's decisions and prints how many of its own differ (model_decisions_differ: 0, 1 and 1 at tt, ss_cold and ff_hot).

## Stage

- **Residues with D = +1 sat 3.5 mV high.** The fine ramp's current through Cs (about 2.3 uA) flows in the selected reference switch, and two TG units on vrefp gave 770 Ohm against 165 Ohm on vcm and vrefn, because only the PMOS conducts well at 0.85 V. The reference switches are now eight, six and three units, within about 80 Ohm at tt and 250 Ohm at ss_cold.
- **The planned offset cancel was far too large.** With Cos = 8 fF kicked from vrefp to vrefn, the fit's offset was +33 mV at tt, because the next stage's top-plate switch injection and TGa's injection nearly cancel the final overshoot there. Cos is now the smallest MIM (1.14 um square, about 2 fF).
- **Transfer margin fell to 2.7 ns at ss_cold with wire loads.** The estimated wire loads slowed both ramps by a few percent, and every 100 ps on the coarse stop costs 0.8 ns of fine phase when the ramps differ by eight. The stop logic now reaches each ramp within three gates, the ramp cells' enable inverters are 1 um wide, and the fine sink runs at 12.5 uA (S1/S2 = 6.6), which gives 5.2 ns at ss_cold.

- **The load's tracking switch closed inside TGa's opening.** The next-stage load tracked straight from phi1, so its input switch closed about 100 ps after phi1 fell, while TGa was still opening, and the charge it drew from out went into x's sample. The load now waits two delay cells (about 1 ns), as a next stage driven from this stage's transfer phase would.
- **The replica node left a part of TGa's injection that followed vin.** With TGa and TGr at 8 um, the residue's gain on vin ran 0.2% above its gain on the reference, which made 1 mV of nonlinearity at tt. The share of TGa's charge that stays on x depends on the junctions and switches behind Cs and Cf, which follow vin, while xr has only Cr behind it. TGa and TGr are now half size (4 um, still twelve time constants at ss_cold), which brings the mismatch to 0.07% and the nonlinearity to 0.49 mV. Slower gate edges on tga made it worse (0.15%), and a quarter-size TGa settles too slowly at ss_cold.
- **The next stage's top-plate injection moved over corners.** With a 5 um top-plate switch, its replica node left +1.6, 0 and -2.1 mV at ss_cold, tt and ff_hot, because ld_top's junctions follow the corner and Cref does not. A 2 um top-plate switch (boot_switch_top) leaves a steady 1.7 to 1.8 mV (stage bench at the three corners, extracted core), which the offset cancel takes. Cref is sized for the least spread, not for a zero at tt (162 fF gave -0.9 mV at tt but a 1.8 mV spread).
- **A 2 um input switch on the load made Cout look 2.5% steeper at ss_cold.** Body effect raises a bootstrapped switch's resistance with the level, and the 5 ns triangle of the cout bench saw the load through it. The load's input switch keeps its 5 um, and only the top-plate switches are 2 um.
- **The fine overshoot was mostly the detector, not the stop path.** With the fine sink stopped one gate after det, out still fell 40 mV after x crossed xr at tt: 0.8 ns of detector delay at the fine slope, against about 0.15 ns of logic.

## Benches

- **No operating point at ss_cold.** The boost capacitors of the bootstrapped switches and the summing node x have no DC path, and at -40 C the leakage that gmin leans on is too small, so gmin stepping, source stepping and the transient fallback all failed on the stage. Every bench now runs with rshunt = 1 TOhm, which leaks 1 pA.
- **No operating point once the capacitor array was drawn.** Each of the array's 86 units and 83 dummies is the kit's cap_cmim, a 55 mOhm resistor in series with the MIM, so the stage gained about 170 nodes held only by 18 S to their plate and by rshunt. Dynamic gmin stepping, source stepping and the transient fallback all failed at tt, with the extracted array and with its schematic alike (the same deck with four separate capacitors converged). rshunt at 100 GOhm converged. Once the load's input bootstrap grew to 216 fF, the cout bench lost its operating point at ss_cold again. rshunt at 10 GOhm in every bench mended it, but every node leaks through rshunt, and the wake bench then read 1.035 uA asleep at ff_hot against 1 uA (a clean-clone .ci/run), where 100 GOhm gives 0.989 uA. rshunt stays at 10 GOhm, and the wake bench, which reads the sleep current, sets 100 GOhm in its own deck.
- **x - xr at the input TGs' opening is not the replica's leftover.** The first offset breakdown printed it, and it followed vin by up to 60 mV, because TGa's own edge still moves out and bs through the input TGs when they open. The breakdown now splits out at x's crossing of xr, and the leftover is the cross term less the kick.
- **The first detection was found in the sample phase.** det is undecided while x and xr are both held, so the breakdown took its high level there as the first detection. The first detection is now det's first rise after preset has pulled it low.
- **The noise bench lost its trip point at ff_hot.** The larger input pair's gate leakage through the 1 GOhm loop resistor left inp 30 mV off the loop's voltage, so out missed vdd/2 and the figure was dropped. The loop resistor is now 1 MOhm.
- **Start-up bench ran for tens of minutes.** With the largest step at 50 ps, the 10 us supply ramp cost 200,000 steps. The start-up bench allows 1 ns steps, and its judged conversions are checked only against the function test.

## Model

- **The ramp block ran before its bias had settled.** With pd falling 30 ns before the coarse run, the coarse rate read 0.14 V/ns at tt, half the stage's 0.28 V/ns. The block now starts with the bias on.
- **Bench devices on out slowed the fine ramp.** Four 4 um PMOS that pulled out to its levels added about 12 fF of drain, and the fine rate read 3.6% below the stage's. One transmission gate of 0.5 um devices now does it.
- **The load fell off out while samp was open.** A handover run placed after the stop runs had samp open, so the next stage's capacitors floated and the fine rate read 81 mV/ns. The handovers now run with samp closed.
- **The fine current had not settled at the crossing.** After a coarse stop at full current the fine sink's current rises by 3 to 7% over 2 to 3 ns at tt and ff_hot, and falls from above at ss_cold. A fine rate taken long after its start overstated the overshoot. The model now carries the settling (settle2, tau2) fitted on two handovers.
- **The fine sink stops before its enable reaches vdd/2.** Taking the overshoot as the fine rate times the delay to fine_enb at vdd/2 overstated it by 2.2 mV at tt, and the first comparison missed by 2.2 to 2.8 mV. The fall after the stop is now taken from the fine ramp's line, and the model at tt agreed within 0.58 mV.
- **The crossing level came from a stiff out.** The network block forces out through 10 Ohm, and at ff_hot the model's crossing level sat 0.55 to 0.60 mV low on every conversion against the stage bench's breakdown, which made the near-constant miss of 0.79 mV (16 grid inputs) and 0.81 mV (24 inputs off the grid). A first stops block closed the stage's own loop on copies of its cells with D forced and read the leftovers 0.5 to 0.9 mV above the network's, so the model read 0.2 to 0.4 mV high (0.425 mV at ff_hot). The stops block now runs the hop_ramp subcircuit itself with its own sub-ADC, strobed at tick 9.5, at inputs 8 mV either side of the measured thresholds and at 0.36 and 0.84 V, and opens samp through the stop logic. On the stage with CMOS switches that gave 0.217 mV at ff_hot (16 grid inputs, blocks rerun by hand against a saved stage run) and 0.179 mV at tt (model bench).
- **The network block had no ladder on the references.** The sub-ADC's ladder draws its current through the 50 Ohm reference sources, which moves vrefp down and vrefn up by about 0.3 mV in the stage. Without it the block's crossing levels stepped too little between decisions, and the model missed by 1.03 mV at ff_hot (0.58 at tt, 0.74 at ss_cold), low for D = +1 and high for D = -1. With the ladder in the block, and the fine handovers read about 0.4 and 0.75 V, the model bench gives 0.43, 0.20 and 0.79 mV at tt, ss_cold and ff_hot (CI run of the README's table).

## Sampling

- **The bootstrap's PMOS on enb broke the gate limit.** boot_switch's M3 had its gate on enb and its source on the boosted plate, 2.1 V apart at vin = 0.85 V and 1.32 V. Its gate now follows the bottom plate through a small NMOS while the switch is on. In the first cut of that fix the NMOS turned on with en, one inverter before the gate's pull-down let go, so the boosted plate drained into the pull-down, the floating bottom plate fell to -0.38 V and the NMOS saw 1.70 V at ff_hot. It now turns on from a delayed copy of en, and the bottom plate is grounded only once a sense of the gate shows it down. The largest figure is then 1.50 V at ff_hot (bootstrap bench).
- **Cout lost its flatness at ss_cold.** With the P1 fix, the gate of the load's input switch carried p's devices as well, CB's boost fell from about 0.95 to 0.8 vdd, and at 1.08 V and -40 C the switch's channel on out thinned toward the top of the range: flatness read 2.05% at ss_cold and 2.12% at ss with fast passives (cout bench). A PMOS junction on out to stand for the old input TG's took it only to 1.86%. CB at 216 fF restores the boost, and the same deck read 1.75% at ss_cold.
- **The transfer switches closed 68 ps after the input switches opened.** With the input switches bootstrapped, their gates fell several gates after the smp line, while xfer still followed the line, so the gap row read 67.8 ps at tt against 50. ctrl_buffer now takes sampled, the input bootstrap's own sense of its gate, into the NAND that makes xferb, and the gap reads 716 ps at tt and 567 ps at ff_hot.
- **A typed factor for x's share misread the held sample.** The sampling bench first read the level as the plates less x - xr times a typed 1.05. x - xr was still 6 to 25 mV at the read, from the kick of TGa's own edge and the tracking since, so the figure hung on the factor: one run of the bootstrapped network at tt read 62.8 dB with 1.15, 65.4 dB with 1.2 and 76.2 dB with 1.35. The factor is now measured in the same run, from x's motion against the plates between two reads while x floats, with an intercept for xr's own drift.

## Layout

- **Shorted dummies doubled a junction.** Magic gives a dummy whose source and drain are one net that net's whole junction area again, so nd gained 14.7 um2 in the coarse source. Its cascode's dummies now sit on diffusions of their own, tied to vdd.
- **The extracted coarse ramp ran 0.5% slow, not only from wiring.** The extracted netlist sets pre_layout=0, which drops the model's overlap allowance (2.8% faster alone), the devices without wiring run 1.2% fast, and the wiring takes 1.7% back.
- **The fine sink lost ramp current and phase margin to its wiring.** cg's 8.9 fF of wiring shrinks CC's turn-on step, so the ramp ratio rose about 1% at every corner (6.75 at tt, 6.89 at ff_hot). cg and mg ran side by side for 10 um and en beside okb, which cost 3 degrees, and splitting those runs brought the couplings to 1.6 and 1.7 fF.
- **Odd finger counts moved a centroid.** With vss between every two devices that share a diffusion, a device with an odd finger count must end an island, so the fine sink's reference MR0 sits 1.2 um from MN0's centroid.
- **Magic stops on a script error and waits.** It then exits 0 with no GDS or half a cell, so make feeds it /dev/null and checks both the GDS and the log.
- **Magic writes no cut into a 0.19 um via area.** It only says that problems occurred, so via areas are 0.2 um, and its MIM generator refuses sides under 2 um unless its minimum is lowered to the rule's 1.14 um.
- **The kit's DRC deck misses two wide lines facing each other.** Its M1.e check flagged a wide line beside a narrow one but not two 0.5 um Metal1 lines 0.2 um apart. layout/rules.py measures that case.
- **Magic writes rppd without its EXTBlock.** The kit's rules want EXTBlock 0.18 um past a resistor's body and heads (Rppd.d), which Magic's generator leaves out, so layout/extblock.py adds it to the GDS after Magic.
- **Rppd head metal is only the strip over the contacts.** With vias 0 the head's metal1 is 0.16 um over its contacts, not the whole head, so a via onto a load head needs metal1 of its own.
- **A free tie end was short of diffusion.** Magic sets the last contact of a free substrate-tie end 0.04 um from its end, so the detector's tie that ends beside the mirror row gets more diffusion there.
- **A 0.16 um diffusion has no room for a via.** The detector's MCN has strips 0.16 um tall, so its via pad hangs below the diffusion.
- **Wiring slowed the detector, and Cos was sized again.** The extracted detector's delay at the fine slope is 0.57, 1.03 and 0.41 ns at tt, ss_cold and ff_hot (its own configuration, in the CI run of the README's table) against the schematic's 0.51, 0.94 and 0.36 ns, 10 to 15% more, and a longer delay deepens the fine overshoot. In the stage bench with all three cells extracted and Cos at 6.1 fF, the fit offset was -2.3 mV at ss_cold and -11.1 mV at ss with fast passives, whose lowest residue fell to 0.348 V (`make crossings`). Cos at 7.0 fF brought the eight corners and crossings to -8.1 to +8.2 mV.
- **The input pair's two sides differ by 0.061 fF.** In the extracted detector, inp carries 3.815 fF of wiring to other nets and inn 3.876 fF, left by the cross-quad's routing. That is 0.02% of x's 300 fF, well inside the 0.5% to which x and xr are matched (extracted netlist of the stage bench at tt).

## Flow

- **Met rows left on the pending list failed CI.** signoff fails a pending row under which nothing fails, so the submission that met residue_offset, residue_low, residue_high and fine_sink_rout without taking them off `signoff/pending` failed. The list is now rewritten with each change that meets a row.
- **The flow's routed bench lost the model.** The flow script was written while the sequencer bench still had its stand-in for done, and runs that bench on the routed netlist. Once the bench ran around the model, the script compiled it without the model and its input files, and the first CI run with the flow failed its three rows. The script now compiles the model and gives the bench the same parameters and inputs as its range run.
- **Netlists without devices.** The environment set PDK to another kit, so xschem found no device symbols and wrote netlists whose devices were only comments. The Makefile now sets the kit itself and fails on a netlist with a missing symbol.
