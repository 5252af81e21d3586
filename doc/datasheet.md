# hop-ramp datasheet

hop-ramp is a single-ended 1.5-bit residue stage for the front of a duty-cycled 8-bit pipelined ADC, in IHP SG13G2 at 1.2 V. It is a comparator-based switched-capacitor stage: there is no op-amp, and the transfer is made by a coarse PMOS current ramp and a slower NMOS fine ramp, stopped by a continuous-time detector that compares the summing node x with a held replica node xr. Only the detector and its bias generator have to wake from power-down. The stage converts at 20 MS/s from a 400 MHz sequencer clock. It samples through bootstrapped NMOS switches onto a drawn array of unit MIM capacitors, so the sample holds near Nyquist without a sample-and-hold ahead of it.

```
 vin ─SB─┬─ bs ─┤Cs├─┐                 xr ─┐
         │           ├─ x ─────────────► detector ─► stop_logic ─┬─► coarse off
 vref(D)─TG─ bs      │  (x ─SBa─ vcm)         ▲                   ├─► fine on, then off
 vin ─SB─┬─ out ┤Cf├─┤  (x ─┤Cos├─ kick)      pd                  └─► samp, once the load settles
         │              (xr ─SBr─ vcm, xr ─┤Cr├─ vssa)
         │              SB: bootstrapped NMOS; Cs, Cf, Cos, Cr: one drawn array
 out ◄── coarse_source (up)  fine_sink (down)  preset (to ground)  ──► next stage
 vin ──► strongarm x2 ──► dp, dn ──► reference TGs
 bias_gen (pd) ──► detector, coarse_source, fine_sink        sequencer (RTL) ──► ctrl_buffer ──► phases
```

The residue is Vres - Vcm = 2 (Vin - Vcm) - D (Vrefp - Vcm), with D = +1, 0 or -1 from two StrongARM comparators at Vcm -/+ 62.5 mV. The redundancy of +/-62.5 mV covers the comparators' offsets, which sit 7.5 to 20 mV below the ladder's taps over the corners (sub-ADC block of the model bench).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground of the logic and the ramps |
| vssa | supply | quiet analog ground of the detector and Cr, joined to vss outside the core |
| vin | input | 0.35 to 0.85 V |
| vrefp, vcm, vrefn | input | 0.85, 0.6 and 0.35 V |
| phi1, strobe, preset, ramp, pd | input | phases from the sequencer, through ctrl_buffer |
| out | output | residue, onto the next stage's input |
| samp | output | the next stage's sampling switch, high while closed |
| dp, dn | output | sub-ADC decision |
| done | output | second detection, held until the next preset |

The sequencer has clk (400 MHz), rst_n, run and done as inputs, and the five phases, ready and late as outputs. It gates its own clock in sleep.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| conversion rate | 20 MS/s, 20 ticks of a 400 MHz clock |
| input and residue range | 0.35 to 0.85 V |
| references | from sources of 50 Ohm in the benches, vin from 100 Ohm |
| supply and ground returns | 1 Ohm each in the benches |

At inputs of 0.35 and 0.85 V the residue can leave 0.35 to 0.85 V by the stage's offset: it falls below 0.35 V at ss_cold and ff_hot and rises above 0.85 V at tt.

## Load

The stage is specified into the next stage of the pipeline, modelled in `spice/load_replica.spice`. Its input switch is a bootstrapped NMOS (5 um) that tracks out while this stage transfers, its sampling capacitors are two 75 fF cap_cmim, and its top-plate switch to vcm is a bootstrapped NMOS (2 um) that samp opens. It has its own replica node ld_ref, a copy of the top-plate switch onto 188 fF, and the residue is what that stage resolves, V(ld_in) - V(ld_top) + V(ld_ref). Its top-plate switches return through a vcm route of their own, as in a pipeline. Two StrongARM inputs of the next sub-ADC load ld_in. With this load out carries 256 to 300 fF during the transfer over the corners (ramp block of the model bench).

## Sampling

The input switches on bs and out and the switches that hold x and xr at vcm are bootstrapped NMOS, so their on-resistance and channel charge do not follow the level, and the sample is fixed when the summing node's switch opens. The sampling bench feeds the stage's sampling network, with its real gate drive and loads, a -1 dBFS sine through 100 Ohm and reads the charge held on x as a level. Near fs/2 (15/32 of 20 MS/s) the held sample reads 69.2 dB SNDR at tt, 66.9 dB at ss_cold and 70.0 dB at ff_hot, with a lag of 263, 383 and 205 ps behind the source at the switch's opening (sampling bench in the clean-clone `.ci/run` of 2e0e04a, extracted core). The same network with CMOS switches read 44.6 dB at tt. The figure hangs on x's share over Cs + Cf, which the bench reads from x's own motion (1.37 to 1.43); on one tt run it read 62.8 dB with the share at 1.15 and 76.2 dB at 1.35 (doc/design_failures.md). The row holds it to 60 dB at every corner.

Cs, Cf, Cos and Cr are one drawn array of 5.09 fF units (3188 um2, `doc/cap_array.md`), and x and xr match within 0.0003% in capacitance on its extracted netlist.

## Performance

The tables in this section are those of the stage before the bootstrapped switches and the drawn capacitor array, and have not been redone for the present stage; the README's tables have its figures, with the run that made each. Every figure below comes from `.ci/run` on a clean clone of commit a6242a6, at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C), unless a row says otherwise. "Extracted core" means that the detector, coarse_source and fine_sink are simulated from their extracted layouts (Magic, capacitance only) and every other cell from its schematic with estimated wire loads. Mismatch runs use 30 samples with fixed seeds at tt.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| residue nonlinearity, 16 inputs at 20 MS/s | 1.5 mV | 0.51 | 0.42 | 0.37 | extracted core, stage bench |
| preset to second detection, margin to the end of the phase | 3 ns or more | 13.0 | 8.7 | 15.7 | extracted core, stage bench |
| interstage gain error, untrimmed | 1% | 0.08 | 0.08 | 0.11 | extracted core, stage bench |
| interstage gain error, worst of 30 mismatch samples | 1% | 0.18 | | | extracted core, gain bench |
| detector input offset, sigma of 30 samples | 5 mV | 2.53 | | | extracted detector, offset bench |
| wake-up to a residue within 1.5 mV | 200 ns | 89 | 143 | 86 | extracted core, wake bench |
| average supply power at 20 MS/s, transistors | 1 mW | 0.55 | | | extracted core, stage bench |
| model against transistors, largest residue difference at 16 inputs | 0.8 mV | 0.43 | 0.20 | 0.79 | model and extracted core, model bench |
| SNDR, model with an ideal 7-bit back end, 4096 samples (stretch) | 47 dB | 47.24 | | | model, sndr bench |
| detector input noise, .noise estimate (stretch) | 0.3 mV rms | 0.23 | 0.22 | 0.24 | extracted detector, noise bench |
| bad conversions, 16 inputs | 0 | 0 | 0 | 0 | extracted core, stage bench |
| bad conversions after a supply ramp from 0 V | 0 of the last 4 | 0 | 0 | 0 | extracted core, startup bench |
| bias generator loop gain | 0.8 | 0.53 | 0.54 | 0.53 | schematic, bias_loop bench |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL with the model, sequencer bench |
| sequencer setup and hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.31, 0.12 | | | routed sequencer, flow bench |
| violations after detailed routing | 0 | 0 | | | routed sequencer, flow bench |

The power row counts the transistors. The routed sequencer adds 1.03 mW at 400 MHz (typical library, the bench's activity over ten conversions, flow bench), so the stage draws about 1.57 mW with its sequencer. The model agrees with the transistors when it is given their sub-ADC decisions. Its own sub-ADC, with thresholds from a block run, decides otherwise for one of the 16 inputs at ss_cold and at ff_hot, where the input lies within 3 mV of its threshold.

Further rows of the project, from the same run:

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| offset of the residue's best-fit line | -15 to 15 mV | 3.97 | 0.64 | 1.21 | extracted core, stage bench |
| lowest, highest residue of the 16 inputs (0.355 to 0.845 V) | 0.35 to 0.85 V | 0.364, 0.844 | 0.360, 0.841 | 0.361, 0.841 | extracted core, stage bench |
| TGa open to input TGs open | 50 ps or more | 186 | 267 | 141 | extracted core, stage bench |
| input TGs open to transfer switches closed | 50 ps or more | 394 | 649 | 296 | extracted core, stage bench |
| change of the read residue from 1 to 2 ns after samp opens | 0.1 mV | 0.005 | 0.006 | 0.005 | extracted core, stage bench |
| spread of the capacitance on out, 0.3 to 0.85 V | 2% | 1.30 | 1.88 | 1.55 | extracted core, cout bench |
| spread of the reference switches' on-resistance | 500 Ohm | 83 | 242 | 32 | schematic, tgate bench |
| highest on-resistance of one TG unit | 5 kOhm | 1.53 k | 3.14 k | 0.78 k | schematic, tgate bench |
| fine sink output resistance, 0.25 to 0.85 V | 50 MOhm or more | 273 | 790 | 100 | extracted, fine_sink bench |
| fine sink booster loop, phase margin | 60 degrees or more | 74.6 | 72.5 | 79.6 | extracted, fine_sink_loop bench |
| supply current while powered down | 1 uA | 0.03 | 0.007 | 0.93 | extracted core, wake bench |
| bias generator starts from 0 V | yes | yes | yes | yes | schematic, bias_startup bench |
| conversion with no detection ends at tick 20, late raised, next three good | yes | yes | yes | yes | extracted core, overrange bench |

The five crossings of the ranges (`doc/crossings.md`, from `make crossings`) meet every row that was run there, with the fit offset from -8.1 to +8.2 mV. The model bench, the mismatch benches, startup and overrange were not run at the crossings.

## Curves

![Residue and its error after the best fit](plots/residue.png)

The residue against the input at the 16 inputs of the stage bench, and its error after the best-fit line against 2 Vin - D Vref, at the three corners (stage bench, extracted core, CI run of a6242a6).

![One conversion](plots/conversion.png)

One conversion at 0.58 V (D = 0) at tt: out, x - xr, the coarse enable, the fine sink's enable (drawn as on), samp and preset. The coarse ramp runs from the preset level until the first detection, the fine ramp brings out back, and the second detection stops the fine sink one gate later and opens samp after its delay (`doc/waves/conversion.sp`, extracted core, run at tt through `doc/waves/waves.toml` as `make plots` does, on the tree of 887a96d).

![Wake-up](plots/wake.png)

Wake from power-down at tt: run rises at 1000 ns after 1 us asleep, pd falls once run is synchronised, and the input alternates between 0.36 and 0.84 V (`doc/waves/wake.sp`, extracted core, run the same way). The wake bench puts the first good residue 89 ns after pd falls.

![SNDR spectrum](plots/sndr.png)

The model at tt with its noise terms and an ideal 7-bit back end, a -1 dBFS sine of 16384 samples (`make sndr`): 47.39 dB, and 48.78 dB without noise (`doc/sndr.md`).

| detector | coarse_source | fine_sink |
|---|---|---|
| ![detector](plots/layout_detector.png) | ![coarse_source](plots/layout_coarse_source.png) | ![fine_sink](plots/layout_fine_sink.png) |

The three drawn cells. The detector (892 um2) has a common-centroid cross-quad input pair with dummies. Each ramp cell (192 and 757 um2) has its current device and cascode drawn in rows ended by dummies. The replicas that set their currents are in bias_gen today, not beside them, and bias_gen is not drawn yet. Each is DRC clean and LVS matched in its own configuration, and its one row is met at the three corners: detector delay at the fine slope 0.57, 1.03 and 0.41 ns (limit 1.1 ns), coarse current 83.2, 49.7 and 131.3 uA (48 to 140 uA), fine current 12.9, 7.7 and 20.4 uA (7.5 to 22 uA), at tt, ss_cold and ff_hot.

## Sequencer

The sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`), taken through the kit's stock OpenROAD flow on sg13g2_stdcell by `flow/run.sh` (flow bench, CI run of a6242a6).

| figure | value |
|---|---|
| clock | 400 MHz, 20 ticks a conversion |
| cells | 149 (28 flip-flops, the clock gate, 18 clock buffers), 2,506 um2 |
| worst setup slack, 5% derate | 0.31 ns (slow, 1.08 V, 125 C) |
| worst hold slack, 5% derate | 0.12 ns (fast, 1.32 V, -40 C) |
| violations after detailed routing | 0 |
| power at 400 MHz, typical library | 1.03 mW |

In sleep its clock is gated by sg13g2_lgcp_1, so only the reset and run synchronisers see the clock. ready rises 50 ticks after pd falls, and conversions start at the first sample phase after pd falls. late is raised when a conversion reaches tick 20 without a second detection, and the end of the ramp phase at tick 20 then opens samp and stops both ramps.
