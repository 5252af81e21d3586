# hop-ramp

hop-ramp is a single-ended 1.5-bit comparator-based switched-capacitor (CBSC) residue stage in IHP SG13G2 at 1.2 V. It is the front stage of a duty-cycled 8-bit pipelined ADC that sleeps between bursts, so it has no op-amp. The input is sampled on the bottom plates of two 150 fF cap_cmim capacitors. In the transfer phase a coarse PMOS current ramp charges the output until a continuous-time detector sees the summing node x cross Vcm, a fine NMOS ramp eight times slower brings it back, and the second detection stops the fine sink and then opens the next stage's sampling switch. Only the detector and a small bias generator have to wake from power-down.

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

All figures below are from the schematic (leaf-cell netlists with the kit's estimated junction areas), at tt (1.2 V, 27 C), from `signoff sim signoff/hop_ramp.toml BENCH --corner tt`. No block is drawn yet, so no figure comes from an extracted core, and the model is not built.

RESULTS_TABLE

The supply power is that of the transistors alone. The sequencer runs in d_cosim, which draws nothing from vdd, and its power from the flow is not available yet.

## Use

The main job, the whole stage at tt:

    make stage

The tests (unit tests of the residue arithmetic, then `signoff run` on each configuration in `signoff/`):

    make test

`signoff` is a tool that the project needs: it runs every bench at the corners of the locked limits and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which also names every part of the specification that is not built yet.

The machine needs signoff, xschem, ngspice 45 with XSPICE d_cosim, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the rest (make, patch and pytest).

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

- The ctrl_buffer, stop_logic and the StrongARM's latch use the kit's sg13g2 standard cells as gates. The analog cells are drawn from sg13_lv devices.
- The next stage's load is hand-written SPICE: two boot_switch cells (bootstrapped NMOS switches, a leaf cell), two 75 fF cap_cmim and two StrongARM comparators held in reset.
- The capacitance of out is measured in a transient with a 20 mV triangle on out, because an .ac run can't hold the bootstrapped switches on: their boost capacitors have no DC path.
- The offset cancel Cos is the smallest MIM (2.5 fF) and its kick line rises from vrefn to vrefp at preset. At tt the load's top-plate injection outweighs the final overshoot, so the residue needs lowering, not lifting.
- The sequencer's d_cosim clock-to-output delay is 200 ps, an estimate from the kit's typical Liberty until the flow gives one.
