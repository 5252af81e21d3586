# hop-ramp datasheet

hop-ramp is a single-ended 1.5-bit residue stage for the front of a duty-cycled 8-bit pipelined ADC, in IHP SG13G2 at 1.2 V. It is a comparator-based switched-capacitor stage: there is no op-amp, and the transfer is made by a coarse PMOS current ramp and a slower NMOS fine ramp, stopped by a continuous-time detector that compares the summing node x with a held replica node xr. Only the detector and its bias generator have to wake from power-down. The stage converts at 20 MS/s from a 400 MHz sequencer clock.

```
 vin ─TG─┬─ bs ─┤Cs├─┐                 xr ─┐
         │           ├─ x ─────────────► detector ─► stop_logic ─┬─► coarse off
 vref(D)─TG─ bs      │  (x ─TGa─ vcm)         ▲                   ├─► fine on, then off
 vin ─TG─┬─ out ┤Cf├─┤  (x ─┤Cos├─ kick)      pd                  └─► samp, once the load settles
         │              (xr ─TGr─ vcm, xr ─┤Cr├─ vssa)
         │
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

## Load

The stage is specified into the next stage of the pipeline, modelled in `spice/load_replica.spice`. Its input switch is a bootstrapped NMOS (5 um) that tracks out while this stage transfers, its sampling capacitors are two 75 fF cap_cmim, and its top-plate switch to vcm is a bootstrapped NMOS (2 um) that samp opens. It has its own replica node ld_ref, a copy of the top-plate switch onto 188 fF, and the residue is what that stage resolves, V(ld_in) - V(ld_top) + V(ld_ref). Its top-plate switches return through a vcm route of their own, as in a pipeline. Two StrongARM inputs of the next sub-ADC load ld_in. With this load out carries about 280 to 300 fF during the transfer.

## Performance

RESULTS

## Curves

PLOTS

## Sequencer

SEQUENCER
