# hop-ramp

hop-ramp is a single-ended 1.5-bit comparator-based switched-capacitor (CBSC) residue stage in IHP SG13G2 at 1.2 V. It is the front stage of a duty-cycled 8-bit pipelined ADC that sleeps between bursts, so it has no op-amp. The input is sampled on the bottom plates of two 150 fF cap_cmim capacitors. In the transfer phase a coarse PMOS current ramp charges the output until a continuous-time detector sees the summing node x cross a held replica node xr, a fine NMOS ramp 6.6 times slower brings it back, and the second detection stops the fine sink and then opens the next stage's sampling switch. Only the detector and a small bias generator have to wake from power-down.

```
 vin ─TG─┬─ bs ─┤Cs├─┐                 xr ─┐
         │           ├─ x ─────────────► detector ─► stop_logic ─┬─► coarse off
 vref(D)─TG─ bs      │  (x ─TGa─ vcm)         ▲                   ├─► fine on, then off
 vin ─TG─┬─ out ┤Cf├─┤  (x ─┤Cos├─ kick)      pd                  └─► samp, once the load settles
         │              (xr ─TGr─ vcm, xr ─┤Cr├─ vssa)
         │
 out ◄── coarse_source (up)  fine_sink (down)  preset (to ground)  ──► load_replica (bench)
 vin ──► strongarm x2 ──► dp, dn ──► reference TGs
 bias_gen (pd) ──► detector, coarse_source, fine_sink        sequencer (RTL) ──► ctrl_buffer ──► phases
```

The ideal residue is Vres - Vcm = 2 (Vin - Vcm) - D (Vrefp - Vcm), with D in {-1, 0, +1} from two StrongARM comparators at Vcm -/+ 62.5 mV. Input and residue run from 0.35 to 0.85 V about a 0.6 V common mode.

## Results

The figures below come from `.ci/run` on a clean clone of commit 27c0d12 (its `signoff run` of each configuration in `signoff/`), and a second `.ci/run` on a clean clone of a96c6ea, after changes to documents, comments and the layout scripts' shared procedures only, gave every figure the same, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). The detector, coarse_source and fine_sink are drawn (below), and every bench that holds one of them simulates it from its extracted netlist (Magic, capacitance only); every other cell is simulated from its schematic. Those benches are marked "extracted core" in the last column; signoff's own wording for each such row is "met on the schematic". The model is not built.

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| bad conversions (function) | 0 of 16 | 0 | 0 | 0 | stage | extracted core |
| residue nonlinearity | 1.5 mV | 0.51 | 0.42 | 0.37 | stage | extracted core |
| transfer margin | 3 ns or more | 13.0 | 8.7 | 15.7 | stage | extracted core |
| gain error | 1% | 0.08 | 0.08 | 0.11 | stage | extracted core |
| gain error, 30 mismatch samples, worst | 1% | 0.18 | | | gain | extracted core |
| detector offset sigma, 30 samples | 5 mV | 2.53 | | | offset | extracted detector |
| detector input noise (stretch, .noise estimate) | 0.3 mV rms | 0.23 | 0.22 | 0.24 | noise | extracted detector |
| average supply power, transistors (the row is set at tt) | 1 mW | 0.55 | | | stage | extracted core |
| wake-up | 200 ns | 89 | 143 | 86 | wake | extracted core |
| start-up, bad conversions among the last 4 of 8 | 0 | 0 | 0 | 0 | startup | extracted core |
| bias loop gain | 0.8 | 0.53 | 0.54 | 0.53 | bias_loop | schematic |
| model agreement | 0.8 mV | not built | | | model | |
| SNDR on the model (stretch) | 47 dB | not built | | | sndr | |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sequencer | RTL |
| sequencer slack and routing | | not built | | | flow | |

Rows of our own, from the design review:

| row | limit | tt | ss_cold | ff_hot | bench | netlist |
|---|---|---|---|---|---|---|
| fit offset | -15 to 15 mV | 3.97 | 0.64 | 1.21 | stage | extracted core |
| lowest, highest residue | 0.35 to 0.85 V | 0.364, 0.844 | 0.360, 0.841 | 0.361, 0.841 | stage | extracted core |
| TGa open to input TGs open | 50 ps or more | 186 | 267 | 141 | stage | extracted core |
| input TGs open to transfer switches closed | 50 ps or more | 394 | 649 | 296 | stage | extracted core |
| residue read drift | 0.1 mV | 0.005 | 0.006 | 0.005 | stage | extracted core |
| Cout flatness, 0.3 to 0.85 V | 2% | 1.30 | 1.88 | 1.55 | cout | extracted core |
| reference switch mismatch | 500 Ohm | 83 | 242 | 32 | tgate | schematic |
| TG unit on-resistance, worst | 5 kOhm | 1.53 | 3.14 | 0.78 | tgate | schematic |
| bias generator starts from 0 V | yes | yes | yes | yes | bias_startup | schematic |
| fine sink output resistance, 0.25 to 0.85 V | 50 MOhm or more | 273 | 790 | 100 | fine_sink | extracted |
| fine sink booster loop, phase margin | 60 degrees or more | 74.6 | 72.5 | 79.6 | fine_sink_loop | extracted |
| sleep current | 1 uA | 0.03 | 0.007 | 0.93 | wake | extracted core |
| conversion with no detection ends at tick 20, late raised, next three good | yes | yes | yes | yes | overrange | extracted core |

The drawn cells, each with a configuration of kind analog in `signoff/` (DRC clean and LVS matched in the same run) and one row on that block alone, simulated from its extracted netlist:

| cell | area | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| detector | 892 um2 | delay at the fine slope, biased by bias_gen and loaded by stop_logic | 1.1 ns | 0.57 | 1.03 | 0.41 |
| coarse_source | 192 um2 | coarse current into out at 0.6 V | 48 to 140 uA | 83.2 | 49.7 | 131.3 |
| fine_sink | 757 um2 | fine current from out at 0.6 V | 7.5 to 22 uA | 12.9 | 7.7 | 20.4 |

What is not built yet is listed with its reason in `signoff/pending`: the model and its agreement row, SNDR, the sequencer's flow and its three rows, and two of the four faults. Two faults are planted: a transmission gate whose PMOS takes en in place of enb (caught by the row sample_switch_resistance) and coarse_source's out vias moved onto nd (caught by LVS).

![Residue and its error after the best fit, stage bench at tt, extracted core](doc/plots/residue_tt.png)

The crossings of the specification's ranges (slow devices with fast passives, fast devices at 1.08 V, fast devices with slow passives, both skewed processes cold) are recorded in `doc/crossings.md`, from `make crossings`: every row is met there, and the fit offset runs from -8.1 to +8.2 mV over the eight corners.

One whole-stage conversion takes about 30 s of one core with the three drawn cells extracted (the stage bench at tt, 18.5 conversions in 548 s of the CI run, with all eight cores busy). The whole `.ci/run` took 29.0 and 25.6 minutes in those two runs on 8 cores (204 and 181 CPU minutes).

The supply power is that of the transistors alone. The sequencer runs in d_cosim, which draws nothing from vdd, and its power from the flow is not available yet.

## Drawn cells

![detector](doc/plots/layout_detector.png)
![coarse_source](doc/plots/layout_coarse_source.png)
![fine_sink](doc/plots/layout_fine_sink.png)

Each is drawn by a short Magic Tcl script in `layout/` (with the shared procedures in `layout/draw.tcl`), built by `make layout` into build/layout. The detector's input pair is a common-centroid cross-quad with dummies, its loads mirrored about it, and its bias mirror in one row; each ramp cell's current device and cascode sit about their replica. `layout/rules.py` measures the latch-up tie distance (LU.b) and the wide-metal spacing on each GDS (`make rules`), and `layout/extblock.py` adds the EXTBlock over each rppd that Magic leaves out.

## Use

The main job, the whole stage at tt:

    make stage

The tests (unit tests of the residue arithmetic and of the rule script, the rule script on the drawn cells, then `signoff run` on each configuration in `signoff/`):

    make test

`signoff` is a tool that the project needs: it runs every bench at the corners of the locked limits and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which also names every part of the specification that is not built yet.

Outside CI, `make crossings` runs the block benches and the stage at the five crossings (about 16 minutes on 8 cores).

The machine needs signoff, xschem, ngspice 45 with XSPICE d_cosim, Icarus Verilog, Magic and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the rest (make from apt, pytest and klayout from PyPI).

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf cells, xschem schematics, netlisted by make into build/cells |
| spice | the stage (hop_ramp) and the next-stage load (load_replica), SPICE above the leaf cells |
| layout | Magic Tcl scripts of the drawn cells, the EXTBlock step and the LU.b and wide-metal rule script |
| rtl | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches | ngspice decks, one a bench, and residue.py, the residue arithmetic |
| tests | unit tests of residue.py and of the rule script (with their cases), the planted faults, and the sequencer's Icarus benches |
| sizing | the gm/Id sweep of sg13_lv devices |
| signoff | the configurations, the locked limits and the pending list |
| crossings | the configuration of the crossings, outside CI |
| doc | design review, design failures, crossings, plots |

## Notes on the design

- The detector compares x with a replica node xr: TGr, a copy of TGa on the same gate lines, samples vcm onto Cr, which returns to vssa, a quiet analog ground shared with the detector. Cr equals Cs + Cf + Cos in area, and x's other capacitance has its twin on xr (the other input gate, TGr's junctions, an equal wire), so TGa's injection lands on both alike.
- The residue is read as V(ld_in) - V(ld_top) + V(ld_ref): load_replica holds the next stage's own replica node ld_ref, sampled from vcm by a copy of its top-plate switch. The next stage's top-plate switches return through a vcm route of their own (vcm_load in the benches), as in a pipeline, rather than a vcm source held to 15 Ohm.
- The offset cancel Cos (7.0 fF) lifts every residue by about 23 mV. It is untrimmed and sized on the three corners and the five crossings together, with the drawn cells extracted.
- The coarse ramp stops one gate after det (NOR2 of det and stopped), and the fine sink one gate after det (NAND2 of det and armed). The ramps bench measures 0.1 to 0.7 mV of fall of out after the fine stop at the five crossings (`make crossings`).
- The stage benches give vdd, vss and vssa 1 Ohm returns each.
- The stage carries estimated wire loads (0.2 fF/um over the routes of a compact floorplan) on the nets between cells. None of them stood for wiring inside a drawn cell, so all stay until the stage itself is drawn.
- The ctrl_buffer, stop_logic and the StrongARM's latch use the kit's sg13g2 standard cells as gates. The analog cells are built from sg13_lv devices.
- The next stage's load is hand-written SPICE: its input switch (boot_switch, 5 um), its top-plate and replica switches (boot_switch_top, 2 um), two 75 fF cap_cmim, the replica capacitor and two StrongARM comparators held in reset.
- The capacitance of out is measured in a transient with a 20 mV triangle on out. An .ac run can't hold the bootstrapped switches on, because their boost capacitors have no DC path.
- The fine ramp runs at S1/6.6 rather than S1/8, so the transfer ends well before the end of the phase at ss_cold.
- The sequencer's d_cosim clock-to-output delay is 200 ps, an estimate from the kit's typical Liberty until the flow gives one.
- Every bench runs with rshunt = 1 TOhm, because the boost capacitors and the summing node have no DC path and the operating point fails at ss_cold without it. Two conversions run before the measured ones, so the latches are set by the sequencer first.
