# hop-ramp

hop-ramp is a single-ended 1.5-bit comparator-based switched-capacitor (CBSC) residue stage in IHP SG13G2 at 1.2 V. It is the front stage of a duty-cycled 8-bit pipelined ADC that sleeps between bursts, so it has no op-amp. The input is sampled on the bottom plates of two 150 fF cap_cmim capacitors. In the transfer phase a coarse PMOS current ramp charges the output until a continuous-time detector sees the summing node x cross Vcm, a fine NMOS ramp 6.6 times slower brings it back, and the second detection stops the fine sink and then opens the next stage's sampling switch. Only the detector and a small bias generator have to wake from power-down.

```
 vin ─TG─┬─ bs ─┤Cs├─┐                   vcm ─┐
         │           ├─ x ─────────────► detector ─► stop_logic ─┬─► coarse off
 vref(D)─TG─ bs      │  (x ─TGa─ vcm)         ▲                   ├─► fine on, then off
 vin ─TG─┬─ out ┤Cf├─┤  (x ─┤Cos├─ kick)      pd                  └─► samp, once the load settles
         │
 out ◄── coarse_source (up)  fine_sink (down)  preset (to ground)  ──► load_replica (bench)
 vin ──► strongarm x2 ──► dp, dn ──► reference TGs
 bias_gen (pd) ──► detector, coarse_source, fine_sink        sequencer (RTL) ──► ctrl_buffer ──► phases
```

The ideal residue is Vres - Vcm = 2 (Vin - Vcm) - D (Vrefp - Vcm), with D in {-1, 0, +1} from two StrongARM comparators at Vcm -/+ 62.5 mV. Input and residue run from 0.35 to 0.85 V about a 0.6 V common mode.

## Results

All figures below come from the schematic (leaf-cell netlists, whose junction areas the kit's device models estimate from w and ng), from one `signoff run signoff/hop_ramp.toml` at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). No block is drawn yet, so no figure comes from an extracted core, and the model is not built.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| bad conversions (function) | 0 of 16 | 0 | 0 | 0 | stage |
| residue nonlinearity | 1.5 mV | 0.97 | 0.46 | 0.85 | stage |
| transfer margin | 3 ns or more | 12.0 | 5.2 | 15.3 | stage |
| gain error | 1% | 0.52 | 0.25 | 0.48 | stage |
| gain error, 30 mismatch samples, worst | 1% | 0.55 | | | gain |
| detector offset sigma, 30 samples | 5 mV | 3.43 | | | offset |
| detector input noise (stretch, .noise estimate) | 0.3 mV rms | 0.26 | 0.22 | 0.32 | noise |
| average supply power, transistors | 1 mW | 0.41 | 0.21 | 0.73 | stage |
| wake-up | 200 ns | 42 | 99 | 36 | wake |
| start-up, bad conversions | 0 of 8 | 0 | 0 | 0 | startup |
| bias loop gain | 0.8 | 0.53 | 0.54 | 0.53 | bias_loop |
| model agreement | 0.8 mV | not built | | | model |
| SNDR on the model (stretch) | 47 dB | not built | | | sndr |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sequencer |
| sequencer slack and routing | | not built | | | flow |

Rows of our own, from the design review:

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| fit offset | -15 to 15 mV | 6.1 | -23.2 | 25.0 | stage |
| lowest, highest residue | 0.35 to 0.85 V | 0.365, 0.848 | 0.336, 0.817 | 0.384, 0.867 | stage |
| TGa open to input TGs open | 50 ps or more | 186 | 268 | 142 | stage |
| input TGs open to transfer switches closed | 50 ps or more | 394 | 649 | 295 | stage |
| residue read drift | 0.1 mV | 0.002 | 0.001 | 0.006 | stage |
| Cout flatness, 0.3 to 0.85 V | 2% | 0.58 | 1.40 | 0.92 | cout |
| reference switch mismatch | 500 Ohm | 83 | 242 | 32 | tgate |
| TG unit on-resistance, worst | 5 kOhm | 1.53 | 3.14 | 0.78 | tgate |
| fine sink output resistance | 50 MOhm or more | 5.2 | 13.6 | 2.1 | fine_sink |
| sleep current | 1 uA | 0.02 | 0.004 | 0.85 | wake |
| conversion with no detection ends at tick 20, late raised, next three good | yes | yes | yes | yes | overrange |

The misses (fit offset, residue range at the corners, fine sink output resistance) and every part not built yet are listed with their reasons in `signoff/pending`. The offset spread comes from the next stage's top-plate switch injection and TGa's injection, which follow vdd less the threshold, against a final overshoot of about 40 mV at tt. At tt most of the nonlinearity is a step of about 1 mV between the residues with D = +1 and the rest, whose cause is not found yet (the reference switches account for about 0.2 mV of it).

![Residue and its error after the best fit, stage bench at tt, schematic](doc/plots/residue_tt.png)

One whole-stage conversion takes about 14 s of one core on the schematic (the stage bench at tt: 18.5 conversions in 258 s). The whole `signoff run` takes 13 minutes on 8 cores (101 CPU minutes).

The supply power is that of the transistors alone. The sequencer runs in d_cosim, which draws nothing from vdd, and its power from the flow is not available yet.

## Use

The main job, the whole stage at tt:

    make stage

The tests (unit tests of the residue arithmetic, then `signoff run` on each configuration in `signoff/`):

    make test

`signoff` is a tool that the project needs: it runs every bench at the corners of the locked limits and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which also names every part of the specification that is not built yet.

The machine needs signoff, xschem, ngspice 45 with XSPICE d_cosim, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the rest (make and pytest).

## Layout of the repository

| folder | content |
|---|---|
| cells | leaf cells, xschem schematics, netlisted by make into build/cells |
| spice | the stage (hop_ramp) and the next-stage load (load_replica), SPICE above the leaf cells |
| rtl | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches | ngspice decks, one a bench, and residue.py, the residue arithmetic |
| tests | unit tests of residue.py, and the sequencer's Icarus benches |
| sizing | the gm/Id sweep of sg13_lv devices |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design failures, plots |

## Notes on the design

- The stage carries estimated wire loads (0.2 fF/um over the routes of a compact floorplan) on its nets until the core is drawn and extracted.
- The ctrl_buffer, stop_logic and the StrongARM's latch use the kit's sg13g2 standard cells as gates. The analog cells are built from sg13_lv devices.
- The next stage's load is hand-written SPICE: two boot_switch cells (bootstrapped NMOS switches, a leaf cell), two 75 fF cap_cmim and two StrongARM comparators held in reset.
- The capacitance of out is measured in a transient with a 20 mV triangle on out. An .ac run can't hold the bootstrapped switches on, because their boost capacitors have no DC path.
- The offset cancel Cos is the smallest MIM (1.14 um square, about 2 fF), because at tt the next stage's top-plate injection and TGa's injection nearly cancel the final overshoot.
- The fine ramp runs at S1/6.6 (12.5 uA) rather than S1/8, so the transfer ends 5 ns before the end of the phase at ss_cold.
- The sequencer's d_cosim clock-to-output delay is 200 ps, an estimate from the kit's typical Liberty until the flow gives one.
- Every bench runs with rshunt = 1 TOhm, because the boost capacitors and the summing node have no DC path and the operating point fails at ss_cold without it. In 5 of the 30 mismatch samples of the gain bench the operating point still needs ngspice's transient fallback. Two conversions run before the measured ones, so the latches are set by the sequencer first.
