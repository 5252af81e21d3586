# hop-ramp

hop-ramp is a single-ended 1.5-bit comparator-based switched-capacitor (CBSC) residue stage in IHP SG13G2 at 1.2 V. It is the front stage of a duty-cycled 8-bit pipelined ADC that sleeps between bursts, so it has no op-amp. The input is sampled on the bottom plates of two 148 fF capacitors of a drawn array of cap_cmim units, through bootstrapped NMOS switches, so the sample holds near Nyquist. In the transfer phase a coarse PMOS current ramp charges the output until a continuous-time detector sees the summing node x cross a held replica node xr, a fine NMOS ramp 6.6 times slower brings it back, and the second detection stops the fine sink and then opens the next stage's sampling switch. Only the detector and a small bias generator have to wake from power-down.

```
 vin ─SB─┬─ bs ─┤Cs├─┐                 xr ─┐
         │           ├─ x ─────────────► detector ─► stop_logic ─┬─► coarse off
 vref(D)─TG─ bs      │  (x ─SBa─ vcm)         ▲                   ├─► fine on, then off
 vin ─SB─┬─ out ┤Cf├─┤  (x ─┤Cos├─ kick)      pd                  └─► samp, once the load settles
         │              (xr ─SBr─ vcm, xr ─┤Cr├─ vssa)
         │              SB: bootstrapped NMOS; Cs, Cf, Cos, Cr: one drawn array (cap_array)
 out ◄── coarse_source (up)  fine_sink (down)  preset (to ground)  ──► load_replica (bench)
 vin ──► strongarm x2 ──► dp, dn ──► reference TGs
 bias_gen (pd) ──► detector, coarse_source, fine_sink        sequencer (RTL) ──► ctrl_buffer ──► phases
```

The ideal residue is Vres - Vcm = 2 (Vin - Vcm) - D (Vrefp - Vcm), with D in {-1, 0, +1} from two StrongARM comparators at Vcm -/+ 62.5 mV. Input and residue run from 0.35 to 0.85 V about a 0.6 V common mode.

## Results

The figures below come from `.ci/run` on a clean clone of commit 2e0e04a (its `signoff run` of each configuration in `signoff/`), at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C), unless a row says otherwise. The stage samples through the bootstrapped switches onto the drawn capacitor array. The detector, coarse_source, fine_sink and cap_array are drawn (below), and every bench that holds one of them simulates it from its extracted netlist (Magic, capacitance only); every other cell is simulated from its schematic. Those benches are marked "extracted core" in the last column; signoff's own wording for each such row is "met on the schematic". That run set rshunt to 10 GOhm in every bench, which put 46 nA of its own leakage into the sleep current, and it missed sleep_current at ff_hot (1.035 uA). The wake bench now sets 100 GOhm in its own deck, and its figures come from `signoff sim` of that bench (marked below). The four drawn cells' configurations ended in SIGNOFF PASS in that run. The full datasheet is `doc/datasheet.md`.

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| bad conversions (function) | 0 of 16 | 0 | 0 | 0 | stage | extracted core |
| residue nonlinearity | 1.5 mV | 0.63 | 0.56 | 0.35 | stage | extracted core |
| transfer margin | 3 ns or more | 12.9 | 7.3 | 15.0 | stage | extracted core |
| gain error | 1% | 0.09 | 0.08 | 0.10 | stage | extracted core |
| gain error, 30 mismatch samples, worst | 1% | 0.26 | | | gain | extracted core |
| detector offset sigma, 30 samples | 5 mV | 2.53 | | | offset | extracted detector |
| detector input noise (stretch, .noise estimate) | 0.3 mV rms | 0.23 | 0.22 | 0.24 | noise | extracted detector |
| average supply power, transistors (the row is set at tt) | 1 mW | 0.55 | | | stage | extracted core |
| wake-up | 200 ns | 90 | 140 | 87 | wake (ff_hot from signoff sim at 100 GOhm) | extracted core |
| start-up, bad conversions among the last 4 of 8 | 0 | 0 | 0 | 0 | startup | extracted core |
| bias loop gain | 0.8 | 0.53 | 0.54 | 0.53 | bias_loop | schematic |
| model against transistors, largest residue difference | 0.8 mV | 0.16 | 0.12 | 0.14 | model | model and extracted core |
| SNDR on the model, 4096 samples near fs/4 (stretch) | 47 dB | 47.33 | | | sndr | model |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sequencer | RTL with the model |
| sequencer setup slack, slow and fast corners, 5% derate | 0 ns or more | 0.31 | | | flow | routed sequencer |
| sequencer hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.12 | | | flow | routed sequencer |
| violations after detailed routing | 0 | 0 | | | flow | routed sequencer |

The power row counts the transistors, bootstraps included. The routed sequencer draws 1.03 mW at 400 MHz by OpenSTA on the kit's Liberty (flow bench), a figure that the Liberty overstates; measuring it from transistors is separate work.

Rows of our own, from the design review:

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| fit offset | -15 to 15 mV | 0.71 | -3.08 | -0.85 | stage | extracted core |
| lowest, highest residue of the 16 inputs (0.355 to 0.845 V) | 0.35 to 0.85 V | 0.360, 0.841 | 0.356, 0.837 | 0.359, 0.839 | stage | extracted core |
| TGa's gate drive down to the input switches' down | 50 ps or more | 288 | 451 | 208 | stage | extracted core |
| input switches' gate drive down to the first transfer switch on | 50 ps or more | 715 | 1217 | 572 | stage | extracted core |
| residue read drift | 0.1 mV | 0.007 | 0.012 | 0.004 | stage | extracted core |
| held-sample SNDR near fs/2 (15/32 fs), -1 dBFS | 60 dB | 69.2 | 66.9 | 70.0 | sampling | extracted core |
| held sample's lag behind the source at TGa's opening, near fs/2 | | 263 ps | 383 ps | 205 ps | sampling | extracted core |
| largest gate-source or gate-drain voltage of a bootstrap device | 1.65 V | 1.40 | | 1.49 | bootstrap (ff_hot from signoff sim, tree of 74e3182) | schematic |
| Cout flatness, 0.3 to 0.85 V | 2% | 0.77 | 1.91 | 0.91 | cout | extracted core |
| held-sample SNDR at 3/32 fs, -1 dBFS | 60 dB | 85.8 | | | sampling_low | extracted core |
| reference switch mismatch | 500 Ohm | 83 | 242 | 32 | tgate | schematic |
| TG unit on-resistance, worst | 5 kOhm | 1.53 | 3.14 | 0.78 | tgate | schematic |
| bias generator starts from 0 V | yes | yes | yes | yes | bias_startup | schematic |
| fine sink output resistance, 0.25 to 0.85 V | 50 MOhm or more | 273 | 790 | 100 | fine_sink | extracted |
| fine sink booster loop, phase margin | 60 degrees or more | 74.6 | 72.5 | 79.6 | fine_sink_loop | extracted |
| sleep current | 1 uA | | | 0.989 | wake (signoff sim of the final wake deck at 100 GOhm) | extracted core |
| conversion with no detection ends at tick 20, late raised, next three good | yes | yes | yes | yes | overrange | extracted core |

At inputs of 0.35 and 0.85 V, the ends of the range, the residue leaves 0.35 to 0.85 V by about the fit's offset: it falls below 0.35 V at ss_cold and ff_hot and rises above 0.85 V at tt.

In that run every spec row of hop_ramp but sleep_current at ff_hot passed (35 of 36 items); its faults were still running when these notes were written. The sleep current at tt and ss_cold on the final wake deck was not run; the cold crossings give 0.012 to 0.015 uA asleep. The model's own sub-ADC decided otherwise for one input at ss_cold, inside the redundancy. The block rows below them (tgate, fine_sink, fine_sink_loop, bias_startup, overrange) are those of the CI run of a6242a6, whose cells are unchanged but for the overrange bench's, which holds the new sampling network.

The drawn cells, each with a configuration of kind analog in `signoff/` (DRC clean and LVS matched in the same run) and one row on that block alone, simulated from its extracted netlist:

| cell | area | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| detector | 892 um2 | delay at the fine slope, biased by bias_gen and loaded by stop_logic | 1.1 ns | 0.57 | 1.03 | 0.41 |
| coarse_source | 192 um2 | coarse current into out at 0.6 V | 48 to 140 uA | 83.2 | 49.7 | 131.3 |
| fine_sink | 757 um2 | fine current from out at 0.6 V | 7.5 to 22 uA | 12.9 | 7.7 | 20.4 |
| cap_array | 3188 um2 | x against xr in capacitance, every other port held, % | 0.1% | 0.00026 | 0.00024 | 0.00028 |

Every row and part of the specification is built. `signoff/pending` holds one project row, residue_low at the crossing ss_fastpass (0.3492 V, outside CI, `doc/crossings.md`). Four faults are planted, each a patch that signoff applies to a copy: a transmission gate whose PMOS takes en in place of enb (caught by sample_switch_resistance), coarse_source's out vias moved onto nd (caught by LVS), the vrefn reference switches left on the vcm group's enables, which moves the crossing levels that the model's blocks read (caught by function_tt), and a third done synchroniser stage in the sequencer with the late read left where it was (caught by the sequencer bench). The circuit fault on Cs's length went with Cs into the drawn array.

![Residue and its error after the best fit at three corners, stage bench, extracted core](doc/plots/residue.png)

The crossings of the specification's ranges (slow devices with fast passives, fast devices at 1.08 V, fast devices with slow passives, both skewed processes cold) are recorded in `doc/crossings.md`, from `make crossings` and a rerun of the benches that the last changes touch: every row is met there but residue_low at ss_fastpass (0.3492 V), and the fit offset runs from -10.2 to +4.4 mV over the crossings. The model and sampling benches were not run at the crossings.

With the bootstraps and the array, one whole-stage conversion takes about 37 s of one core (the stage bench at tt, 20 conversions in 12.5 minutes, drawn cells extracted). The clean-clone `.ci/run` of 2e0e04a was still running after 75 minutes on 8 cores when these notes were written, far over the 30-minute aim: the sampling benches add about 20 minutes of one core each at four corner runs, and the model bench's stops block runs the whole stage again at each corner. The sndr bench takes about 5 minutes at tt.

## Drawn cells

![detector](doc/plots/layout_detector.png)
![coarse_source](doc/plots/layout_coarse_source.png)
![fine_sink](doc/plots/layout_fine_sink.png)
![cap_array](doc/plots/layout_cap_array.png)

Each is drawn by a short Magic Tcl script in `layout/` (with the shared procedures in `layout/draw.tcl`), built by `make layout` into build/layout. The detector's input pair is a common-centroid cross-quad with dummies, its loads mirrored about it, and its bias mirror in one row. The capacitor array interleaves Cs and Cf about its centre with Cr in mirrored blocks about the same centre, inside a ring and grid of dummies, and routes x and xr as a mirrored pair between vssa shields; its schematic is typed out from the script's sizes by `cells/cap_array_sch.tcl`; each ramp cell's current device and cascode are drawn in rows ended by dummies. The replicas that set the ramp currents are in bias_gen today, not beside the ramp cells, and bias_gen is not drawn yet, so the ramp currents follow the mismatch between two cells that are not placed together. `layout/rules.py` measures the latch-up tie distance (LU.b) and the wide-metal spacing on each GDS (`make rules`), and `layout/extblock.py` adds the EXTBlock over each rppd that Magic leaves out.

## Model

`rtl/hop_ramp_model.sv` is a real-number SystemVerilog model of the stage, one module that follows the transfer step by step: the bottom-plate sample with its lag behind a moving input and the kT/C of x and xr, the comparators' decision at the strobe's edge, 1.25 ns ahead of the sample, the two comparators' thresholds with their offsets, the preset, the coarse ramp and its overshoot past the first detection, the fine ramp with its current settling after the handover, the second detection's delay to the fine sink's stop, the fall of out after it, the charge equation through Cs, Cf and the kick through Cos with the replicas' leftovers, and the next stage's read with the kT/C of its capacitors and of its replica node. Its 37 parameters come from block decks that the model and sndr benches run at the same corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (`benches/model/parameters.py`):

| block deck | parameters |
|---|---|
| capacitors, from the stage's netlists | Cs/Cf, Cos/Cf, Cr, the next stage's capacitors and its replica capacitor |
| ramp cells on the stage's output (`benches/model/ramps.sp`) | coarse and fine currents, the capacitance of out, the fine current's settling and its change with out |
| sampling network, detector and stop path (`benches/model/network.sp`) | x's share of out, the detector and stop-path delays at the coarse and fine slopes, done and samp |
| the stage under bench phases, without its sequencer (`benches/model/stops.sp`) | the crossing level against vin and D (the replicas' leftovers) at both edges of each decision region, the fall after the fine stop, the next stage's read as a line in out |
| sampling network with a moving input (`benches/model/sampling.sp`) | the held sample's lag behind vin at phi1's fall, and its change with the level |
| sub-ADC (`benches/model/subadc.sp`) | each comparator's threshold |
| bias wake, detector noise (`benches/noise.sp`) | the bias time constant, the detector's input noise |

The model bench then runs the stage bench's deck at its 16 inputs and the model at the same inputs, with the transistor stage's decisions given to the model, and prints the largest residue difference with no fit (agreement_mv) and how many of the model's own decisions differ. With `--inputs FILE` (one level a line) agreement.py runs both at other inputs on the same ticks, for instance the 24 off-grid inputs of `benches/model/offgrid_inputs.txt`, each at least 3 mV from a grid input. Beside each difference it prints the model's crossing level, the fall from the crossing to samp's opening and the next stage's read, each less the stage's. The sequencer bench runs the RTL around the model with parameters from the plan's budgets (`tests/cases/model/plan.txt`). The sndr bench takes the model's parameters from the block decks at tt and passes a -1 dBFS sine of 4096 samples through it with an ideal 7-bit back end (`doc/sndr.md`). The sine moves in time through each conversion, so the model's sub-ADC and sample see it where the sequencer's edges put them.

## Sequencer layout

`flow/run.sh` takes the sequencer through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 to a routed block. The flow repairs it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate on a 2.5 ns clock, and each corner is then timed on its own from the flow's extracted parasitics. The Icarus bench tb_sequencer runs on the routed netlist, once in full as a check and once to dump ten back-to-back conversions (500 ns), from which OpenSTA reads the power at the typical library. The flow bench runs the script, which writes only to its run folder (build/flow by hand), in about 65 s on 4 cores. The routed block has 149 cells (2,506 um2, with 28 flip-flops and the clock gate) in a 150 by 150 um die, whose size the stock power ring sets. The flow's own `make lvs` fails as installed, so the script does not call it, and no KLayout DRC or LVS of the sequencer's GDS is run.

## Use

The main job, the whole stage at tt:

    make stage

The tests (unit tests of the residue arithmetic and of the rule script, the rule script on the drawn cells, then `signoff run` on each configuration in `signoff/`):

    make test

`signoff` is a tool that the project needs: it runs every bench at the corners of the locked limits and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which also names every part of the specification that is not built yet.

Outside CI, `make crossings` runs the block benches and the stage at the five crossings (about 16 minutes on 8 cores), `make sndr` passes a sine of 16384 samples through the model at tt (about 5 minutes, recorded in `doc/sndr.md`), and `make plots` draws the datasheet's plots (with a Python that has matplotlib, given as PLOT_PYTHON).

The machine needs signoff, xschem, ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the rest (make from apt, pytest, klayout and numpy from PyPI).

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf cells, xschem schematics, netlisted by make into build/cells |
| spice | the stage (hop_ramp) and the next-stage load (load_replica), SPICE above the leaf cells |
| layout | Magic Tcl scripts of the drawn cells, the EXTBlock step and the LU.b and wide-metal rule script |
| rtl | the sequencer in SystemVerilog, its d_cosim wrapper, and the stage's real-number model |
| benches | ngspice decks, one a bench, and residue.py, the residue arithmetic |
| benches/model | the model's block decks and parameter script, the model and sndr benches |
| flow | the sequencer's OpenROAD flow script and its settings |
| sndr | the configuration of the long SNDR run, outside CI |
| tests | unit tests of residue.py, the rule script, the SNDR arithmetic and the model's parameter fits (with their cases), the planted faults, and the sequencer's Icarus benches |
| sizing | the gm/Id sweep of sg13_lv devices |
| signoff | the configurations, the locked limits and the pending list |
| crossings | the configuration of the crossings, outside CI |
| doc | datasheet, design review, design failures, crossings, SNDR, plots and their scripts, the datasheet's wave decks |

## Notes on the design

- The input switches on bs and out are two NMOS pass devices on one bootstrap (input_bootstrap), and TGa and its replica TGr two on another (summing_bootstrap), each with a constant gate drive of about 0.8 vdd above its source. Every bootstrap device stays within 1.65 V from gate to source or drain (the bootstrap bench). TGa and TGr share one boosted gate from one vcm point, so they release together. The input switches stay on until a sense of TGa's gate shows it has come down (hold), and the transfer switches wait for the input bootstrap's own sense (sampled into ctrl_buffer), so the order of the sample lives on the switches' gates rather than on their control lines.
- The detector compares x with a replica node xr: TGr samples vcm onto Cr, which returns to vssa, a quiet analog ground shared with the detector. Cs, Cf, Cos and Cr are one drawn array of one unit (doc/cap_array.md), Cr with the units of Cs + Cf + Cos, and x's other capacitance has its twin on xr (the other input gate, TGr's junctions), so TGa's injection lands on both alike.
- The residue is read as V(ld_in) - V(ld_top) + V(ld_ref): load_replica holds the next stage's own replica node ld_ref, sampled from vcm by a copy of its top-plate switch. The next stage's top-plate switches return through a vcm route of their own (vcm_load in the benches), as in a pipeline, rather than a vcm source held to 15 Ohm.
- The offset cancel Cos (one 5.09 fF unit of the array) lifts every residue by about 17 mV. It is untrimmed and sized with the bootstrapped switches and the drawn array so that the fit's offset sits within 2 mV of zero at tt.
- The coarse ramp stops one gate after det (NOR2 of det and stopped), and the fine sink one gate after det (NAND2 of det and armed). The ramps bench measures 0.1 to 0.7 mV of fall of out after the fine stop at the five crossings (`make crossings`).
- The stage benches give vdd, vss and vssa 1 Ohm returns each.
- The stage carries estimated wire loads (0.2 fF/um over the routes of a compact floorplan) on the nets between cells. None of them stood for wiring inside a drawn cell, so all stay until the stage itself is drawn.
- The ctrl_buffer, stop_logic and the StrongARM's latch use the kit's sg13g2 standard cells as gates. The analog cells are built from sg13_lv devices.
- The next stage's load is hand-written SPICE: its input switch (boot_switch, 5 um), its top-plate and replica switches (boot_switch_top, 2 um), two 75 fF cap_cmim, the replica capacitor and two StrongARM comparators held in reset. Its replica capacitor returns to vss, not to a quiet ground of its own as the stage's Cr does.
- The capacitance of out is measured in a transient with a 20 mV triangle on out. An .ac run can't hold the bootstrapped switches on, because their boost capacitors have no DC path.
- The fine ramp runs at S1/6.6 rather than S1/8, so the transfer ends well before the end of the phase at ss_cold.
- The sequencer's d_cosim clock-to-output delay is 200 ps. The routed sequencer gives 0.65 to 0.82 ns from its clock port at typical (strobe, launched on the falling edge, 1.9 to 2.0 ns), so every phase lands about 0.5 ns later than in the benches. No transistor bench runs with the routed delays.
- Every bench runs with rshunt = 10 GOhm, because the boost capacitors and the summing node have no DC path and the operating point fails without it (at ss_cold first, then at every corner once the capacitor array's units were drawn, and at 100 GOhm in the cout bench at ss_cold once the load's bootstrap grew). It leaks 60 pA from x, about 4 uV over a transfer. All nodes together leak about 46 nA through it, so the wake bench, which reads the sleep current, sets 100 GOhm in its own deck. Two conversions run before the measured ones, so the latches are set by the sequencer first.
