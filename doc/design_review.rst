Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each finding below was worked from the plan. The fix went into the plan, and the last
column names the run or test that covers it. Figures in the table come from schematic runs of
those benches, unless a row names another run. A second reading of the plan later added cases S1
and S2, and a review of the first circuit and of the offset amendment added O1 to O8. A review of
the built stage added the B cases and the P cases below it; only those that the bootstrapped
sampling network, the drawn capacitor array and the model's parameters answer are entered here so
far. Runs marked "not built yet" come with the part that they test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain TG on out adds about 140 fF of channel that follows the residue, so Cout moves
       between 380 and 475 fF, the final overshoot by 6 mV, and the residue bends by 3 to 5 mV.
     - blocker
     - The next stage's input switch and its top-plate switch are bootstrapped NMOS switches
       (boot_switch). The fine sink stops before samp opens. Cout is budgeted at 350 fF, flat
       within 2%.
     - cout bench (capacitance of out with the load, 0.3 to 0.85 V, from a transient because
       the bootstrapped switches have no DC operating point), row cout_flatness; stage
       inl_mv, gain_error_pct and margin_ns
   * - R2
     - At ss_cold a minimum-length TG passing 0.6 V is off, so TGa, the vcm reference and the
       input TGs would not settle.
     - major
     - Settle-only switches are CMOS TGs with 0.5 um channels (tgate). Switches on out while a
       ramp runs are bootstrapped.
     - tgate bench r_unit_max_ohm over 0.35 to 0.85 V at every corner, row
       sample_switch_resistance; stage bench at ss_cold
   * - R3
     - Preset and the reference TGs switch on the same edge as TGa, so skew pulls out toward
       ground while x is still held, a gain error of 1 to 4%.
     - major
     - ctrl_buffer orders TGa open, then the input TGs open, then the transfer switches close,
       each gated on the previous gate line.
     - stage bench gap_tga_phi1_ps and gap_phi1_transfer_ps, rows transfer_gap_tga_phi1 and
       transfer_gap_phi1_switches (50 ps or more)
   * - R4
     - Waiting for ready after 80 ticks uses the whole 200 ns wake-up allowance.
     - major
     - Conversions start at the first sample phase after pd falls. ready is a flag after a
       parameter count (50 ticks).
     - sequencer bench (ticks from pd falling to phi1 and to ready); wake bench wake_ns
   * - R5
     - The final overshoot (about 38 mV) puts the residue of Vin = 0.35 V below the range.
     - major
     - Cos from x to a kick line that falls from vrefp to vrefn at preset lifts every residue
       by 0.5 Cos/Cf. It is not trimmed. Sized at tt alone it left -23 to +25 mV over the
       corners (case O1), and it is now sized on the corners and crossings together.
     - stage bench offset_mv, residue_low_v and residue_high_v, rows residue_offset,
       residue_low and residue_high at every corner
   * - R6
     - The sequencer's 400 MHz clock costs 0.2 to 0.28 mW that d_cosim never draws, and 170 uA
       if it runs in sleep.
     - major
     - The sequencer gates its clock with the kit's sg13g2_lgcp_1 in sleep. The transistor
       power target is 0.6 mW, and the flow's power is added beside the power row.
     - wake bench sleep_ua, row sleep_current; stage power_mw (transistors only); flow bench
       power_mw. The routed sequencer draws 1.02 mW, four times the plan's 0.25 mW, so the
       stage draws about 1.57 mW with its transistors (a design failure, recorded)
   * - R7
     - The lowest residue less the overshoot and a 3 sigma offset reaches 0.27 V, below the
       fine sink's planned 0.3 V compliance.
     - major
     - The fine sink holds 50 MOhm down to 0.25 V. The first cut, a regulated cascode with a
       single-stage booster, held 2.1 to 13.6 MOhm. The second, with a folded-cascode booster,
       holds 273, 790 and 99.96 MOhm at tt, ss_cold and ff_hot (extracted fine sink, in the
       CI run of the README's table).
     - fine_sink bench rout_min_mohm from 0.25 to 0.85 V, row fine_sink_rout
   * - R8
     - The load's top plate has about 4 fF of its own, so a later move of the load input shifts
       the read residue.
     - minor
     - The residue is read 1 ns after samp opens and before tick 20.
     - residue.py test with a load step after sampling; stage read_drift_mv, row
       residue_read_drift
   * - R9
     - A second detection 20 to 22 ns after preset reaches the sequencer only after tick 20
       and would be flagged late.
     - minor
     - stop_logic holds done until the next preset, and the sequencer reads it two ticks into
       the next conversion.
     - sequencer bench around the model, cases at 19.5, 21.5 and 24 ns and with no detection
       (model parameters with a fifth of the plan's ramp currents)
   * - R10
     - kT/C and detector noise add 0.36 mV rms at the input, so a noise-free model overstates
       SNDR.
     - minor
     - The model carries the three noise terms from seeded generators, and the detector's
       noise target is 0.2 mV.
     - sndr bench with and without noise; a unit test holds the model's input noise to the
       value worked from its own parameters (0.285 mV with the plan's); noise bench
       input_noise_mv
   * - S1
     - With Cs/Cf = 1 + d the interstage gain is off by d/2, but a fit against 2 Vin - D Vref
       lets the D term absorb most of it: at d = 3% and six inputs the figure reads 0.73%.
     - major
     - residue.py also fits residue = a + g Vin + b D and reports the larger of |g/2 - 1| and
       the slope error as gain_error_pct.
     - residue.py test with Cs/Cf = 1.03 (gain error 1.5%); gain bench over the mismatch run
   * - S2
     - The fine ramp's current through Cs flows in the selected reference switch. With a TG
       sized only for settling, the trip point moves by 1 to 6 mV with D, a step the fit
       can't remove.
     - major
     - The reference switches are sized to match: eight TG units on vrefp, six on vcm and
       three on vrefn, within 83 Ohm at tt and 242 Ohm at ss_cold. At tt the first cut with
       two units on vrefp put D = +1 residues 3.5 mV high, which confirmed the case.
     - tgate bench ref_spread_ohm, row reference_switch_match (500 Ohm or less); stage inl_mv
       at every corner
   * - O1
     - The fit's offset is four large terms of opposite sign that move apart over the corners:
       TGa's injection (+9 to +57 mV), the fine overshoot (-47 to -61 mV), the fall of out
       after the stop (-5 to -8 mV) and the next stage's switch (+24 to +33 mV), which gave
       -23 to +25 mV at the corners.
     - major
     - The detector compares x with a replica node xr (TGr, Cr on vssa), the load reads the
       residue against its own replica node ld_ref, the fine sink stops one gate after det
       and its fall after the stop is under 1 mV, the detector's fine-slope delay is 0.51 ns
       at tt (was 0.80), and Cos (7.0 fF) cancels the middle of the rest.
     - stage bench term_cross_mv, term_overshoot_mv, term_fall_mv and term_load_mv at every
       corner; rows residue_offset, residue_low and residue_high; the crossings record
   * - O2
     - After the injections go, the overshoot and the fall after the stop still spread over
       corners and crossings, and a Cos sized on the three corners misses ss with fast
       passives.
     - serious
     - The overshoot was cut first (stop path, fine sink, detector) and Cos was sized on the
       corners and the five crossings together.
     - crossings record (doc/crossings.md, make crossings); stage bench at ss_cold
   * - O3
     - An offset of 15 mV does not keep the residues inside 0.35 to 0.85 V with the gain error.
     - serious
     - The design target for the offset is 8 mV at every corner and crossing. The rows are not
       changed.
     - rows residue_low and residue_high at three corners; the crossings record
   * - O4
     - Replicas matched within 2%, and an ld_ref capacitor copied from the load, leave up to
       2.5 mV that a model of ramps, delays and the capacitor ratio can't reproduce.
     - serious
     - TGa and TGr are half size, and ld_ref's capacitor is sized for the least spread of the
       read over corners with a 2 um top-plate switch (boot_switch_top), which leaves a steady
       1.7 to 1.8 mV (extracted core, CI run of the README's table). x and xr are matched by
       equal devices on both, Cr = Cs + Cf + Cos and equal wiring; the detector is drawn with
       inp and inn routed alike.
     - stage bench term_cross_mv and term_load_mv at every corner; the model bench's block
       decks of the sampling network (leftover per decision) and of the next stage's read,
       and row model_agreement at every corner
   * - O5
     - With xr held, the load's ramp current in the shared 50 Ohm vcm source moves bs alone
       when D = 0, a step of 0.2 to 0.6 mV.
     - moderate
     - The next stage's top-plate switches return through a vcm route of their own
       (vcm_load in the benches), as in a pipeline.
     - stage bench residues by decision region; inl_mv at three corners
   * - O6
     - xr follows its capacitor's ground almost fully, so Cr on the logic's vss would take the
       logic's ground bounce into the residue.
     - moderate
     - Cr and the detector return to vssa, a quiet ground of their own. The stage benches give
       vdd, vss and vssa 1 Ohm each.
     - stage bench with those returns; inl_mv at three corners
   * - O7
     - The fine sink's booster is a feedback amplifier with no stability shown; its first
       sizes rang for 10 ns.
     - major
     - The booster is a single-stage folded cascode with its dominant pole on cg and an RC
       filter on its output mirror.
     - fine_sink_loop bench, row fine_sink_booster_margin (60 degrees or more) at every corner
   * - O8
     - The noise and offset benches fed the detector an ideal 10 uA and a 10 fF load.
     - minor
     - They take idet from bias_gen and load the detector with stop_logic's input.
     - offset and noise benches at their corners
   * - B1
     - A -1 dBFS sine near fs/2 through the CMOS input TGs and TGa holds at 38.2 dB SNDR at
       ss_cold and 48.8 dB at tt, because a mid-rail TG's resistance follows the level.
     - serious
     - The input switches on bs and out are one bootstrap with two NMOS pass devices
       (input_bootstrap), and TGa and TGr one bootstrap with two (summing_bootstrap). The model
       takes the sample's lag from a block run of the sampling network.
     - sampling and sampling_low benches (held sample at 15/32 and 3/32 of fs, its SNDR and lag,
       benches/sampling.py with tests/test_sampling.py), rows sampling_sndr and
       sampling_sndr_low (60 dB) at every corner; doc/sndr.md near fs/4 and fs/2
   * - B6
     - The model misses the transistors by up to 0.81 mV at ff_hot at inputs off the grid, a
       near-constant offset from terms taken where the stage does not work.
     - serious
     - The stage bench judges from its fifth conversion, so the wake has settled at ss_cold.
       A stops block runs the stage itself under bench phases with its own sub-ADC, 8 mV either
       side of each measured threshold and at 0.36 and 0.84 V, so the leftovers, the fall after
       the stop and the read line come from the stage's own loop, with samp opened by the stop
       logic, and a third point checks the read line. The crossing level no longer comes from
       the network block's forced out.
     - row model_agreement at every corner; agreement.py --inputs with the 24 inputs of
       benches/model/offgrid_inputs.txt (run at ff_hot on the CMOS stage only)
   * - B8
     - The README called each ramp cell's devices "about their replica", while the replicas sit
       in bias_gen, which is not drawn.
     - serious
     - The README and the datasheet now say where the replicas are. Drawing them with their
       ramp cells waits for bias_gen's layout.
     - README and datasheet; the margin across mismatch at ss_cold is not run yet
   * - B9
     - Magic extracts each MIM's top-plate edge onto its bottom plate on top of the kit
       model's 40 aF/um, about 0.29 fF a unit in the array.
     - moderate
     - x and xr have equal MIM perimeters (59 units each) and equal strips, so the term stays
       common. doc/cap_array.md says which figure the extraction carries.
     - configuration cap_array, row x_xr_match (0.1%) on the extracted array at its three
       corners
   * - B12
     - The gap rows timed one control line of each gate, while the PMOS line switches an
       inverter earlier.
     - minor
     - Both gaps are timed on each switch's own gate drive, its gate less its source crossing
       0.3 V.
     - rows transfer_gap_tga_phi1 and transfer_gap_phi1_switches at the corners, and the
       stage at the crossings
   * - P1
     - boot_switch's PMOS M3, gate on enb, sees 2.1 V from gate to source at vin = 0.85 V and
       1.32 V, against 1.65 V.
     - blocker
     - M3's gate follows the bottom plate through a small NMOS while the switch is on and is
       held at vdd while it is off, in every bootstrap. Its pull-down waits one inverter after
       the gate's release, or the floating plate fell to -0.38 V.
     - bootstrap bench, row bootstrap_gate_stress (1.65 V) at every corner, over the sample
       phase, its edges and power-down, with vin at 0.85 V
   * - P2
     - Each bootstrapped gate falls after its own pull-down, so the input switches could open
       before TGa while the control lines still show the right order.
     - major
     - The input bootstrap stays on while TGa's boosted gate is up (hold), and the transfer
       switches wait for the input bootstrap's own gate (sampled into ctrl_buffer).
     - gap rows on the gate drives at the corners and the crossings
   * - P3
     - A bootstrapped TGa's pull-down could crowbar vcm at the release, and two releases 10 ps
       apart would leave millivolts between x and xr.
     - major
     - One boosted gate drives TGa and TGr from one vcm point, and the bottom-plate pull-down
       waits for a sense of that gate.
     - bootstrap bench, release_gap_mv and vcm_droop_mv at every corner
