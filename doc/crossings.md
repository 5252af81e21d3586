# Crossings

The specification's ranges allow corners beside the three of sign-off. `make crossings` runs
each block's shortest bench and the stage bench once at five of them, from
`crossings/hop_ramp_crossings.toml`, which takes the benches and rows of the sign-off
configuration and adds these corners:

| corner | process | vdd | temperature | passives |
|---|---|---|---|---|
| ss_fastpass | ss | 1.08 V | -40 C | fast (bcs) |
| ff_low | ff | 1.08 V | 85 C | fast (bcs) |
| ff_slowpass | ff | 1.32 V | 85 C | slow (wcs) |
| sf_cold | sf | 1.08 V | -40 C | typical |
| fs_cold | fs | 1.08 V | -40 C | typical |

CI does not run it. The benches are tgate, detector_delay, noise, ramps, fine_sink,
fine_sink_loop, bias_loop, bias_startup, wake, cout and stage; the mismatch benches (gain,
offset), startup and overrange are not run at the crossings.

## Run

`make crossings` on 2026-12-25 at the design of this commit (Cos 7.0 fF), 15.6 minutes on
8 cores (98.6 CPU minutes). The detector, coarse_source and fine_sink are simulated from their
extracted netlists (Magic, capacitance only), as the run's cells.spice shows, and every other
cell from its schematic; signoff's own wording for each row is "met on the schematic".

Every row is met at every crossing:

| row | unit | ss_fastpass | ff_low | ff_slowpass | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| function_tt | of 16 | 0 | 0 | 0 | 0 | 0 |
| function | of 16 | 0 | 0 | 0 | 0 | 0 |
| residue_inl | mV | 0.4971 | 0.4522 | 0.2786 | 0.3456 | 0.3734 |
| transfer_margin | ns | 10.88 | 14.84 | 14.29 | 10.85 | 10.24 |
| gain_error | % | 0.1052 | 0.1105 | 0.1088 | 0.06883 | 0.09287 |
| detector_noise | mV rms | 0.2286 | 0.2832 | 0.2231 | 0.2142 | 0.2086 |
| power | mW | 0.3522 | 0.6111 | 0.8245 | 0.3451 | 0.3495 |
| wake_up | ns | 96.64 | 136.7 | 37.42 | 91.19 | 91.44 |
| bias_loop_stability |  | 0.5491 | 0.5388 | 0.5144 | 0.5317 | 0.5287 |
| transfer_gap_tga_phi1 | ps | 269.7 | 194.3 | 141.3 | 212.3 | 227.9 |
| transfer_gap_phi1_switches | ps | 649.7 | 409.6 | 296.3 | 525.4 | 511.2 |
| residue_offset | mV | -8.102 | -2.047 | 8.187 | 2.929 | 4.435 |
| residue_low | V | 0.3513 | 0.3578 | 0.3683 | 0.3625 | 0.364 |
| residue_high | V | 0.8321 | 0.8379 | 0.8481 | 0.8431 | 0.8447 |
| residue_read_drift | mV | 0.006 | 0.006 | 0.004 | 0.004 | 0.005 |
| cout_flatness | % | 1.774 | 1.315 | 1.458 | 1.256 | 0.9563 |
| reference_switch_match | Ohm | 242.3 | 39.62 | 31.74 | 117.7 | 79.54 |
| sample_switch_resistance | Ohm | 3143 | 1478 | 776.4 | 1925 | 1994 |
| bias_gen_startup |  | 1 | 1 | 1 | 1 | 1 |
| fine_sink_rout | MOhm | 552.9 | 65.06 | 151.7 | 494.2 | 657.1 |
| fine_sink_booster_margin | degrees | 70.62 | 79.98 | 80.25 | 73.16 | 70.89 |
| sleep_current | uA | 0.007535 | 0.7977 | 0.9308 | 0.009808 | 0.009711 |

The detector's delay at the fine slope (detector_delay bench, delay_down_ns, the row of the
detector's own configuration is 1.1 ns) is 0.92, 0.50, 0.46, 0.78 and 0.73 ns at ss_fastpass,
ff_low, ff_slowpass, sf_cold and fs_cold. The ramps bench gives a coarse current of 55.4, 111.5,
100.4, 56.0 and 55.8 uA, a fine current of 9.77, 17.19, 14.77, 9.01 and 8.87 uA, and a ratio of
6.50, 6.69, 6.95, 6.62 and 6.63 at the same crossings.

## Offset breakdown

From the stage bench of the same run (residue.py on each conversions.txt). Each term is the
mean over the 16 conversions: cross is out when x falls through xr less the ideal residue,
overshoot is out when the fine sink's enable rises (the stop) less out at the crossing, fall is
out when samp opens less out at the stop, and load is the read residue less out when samp opens.
The fit's offset is that of the best-fit line, so it is close to, not equal to, the sum.

| corner | fit offset (mV) | cross | overshoot | fall | load |
|---|---|---|---|---|---|
| ss_fastpass | -8.10 | 62.29 | -73.37 | 0.82 | 2.13 |
| ff_low | -2.05 | 60.46 | -66.32 | 1.99 | 1.83 |
| ff_slowpass | 8.19 | 28.34 | -22.89 | 1.36 | 1.40 |
| sf_cold | 2.93 | 60.89 | -60.74 | 0.82 | 1.95 |
| fs_cold | 4.43 | 63.53 | -61.62 | 0.61 | 1.91 |

At the three sign-off corners the same design gives 3.97 mV at tt, 0.64 at ss_cold and 1.21 at
ff_hot (stage bench, `signoff sim signoff/hop_ramp.toml stage` at those corners, with the same
extracted cells).

Over the eight corners the fit's offset spreads by 16.3 mV, from -8.10 at ss_fastpass to +8.19
at ff_slowpass. What moves is the sum of the cross and overshoot terms, from -11.1 mV at
ss_fastpass to +5.5 mV at ff_slowpass; the fall and the load's term stay between 0.6 and
2.1 mV. The design target of +/-8 mV at every corner and crossing (case O3 of the design review)
is missed by 0.10 mV at ss_fastpass and 0.19 mV at ff_slowpass. The rows (+/-15 mV, residues
within 0.35 to 0.85 V) are met, with 1.3 mV left below at ss_fastpass and 1.9 mV above at
ff_slowpass.

## Misses on the way

The first run of this record, with Cos at 6.1 fF and the same drawn cells, missed one row:
residue_low was 0.348 V at ss_fastpass, where the fit offset was -11.06 mV; the others ran from
-5.02 (ff_low) to +5.24 mV (ff_slowpass). Cos went to 7.0 fF (+2.9 mV on every residue), which
centres the eight offsets, and the run above is the rerun. Before the replica nodes, on the
schematic, the offset ran from -40 mV (ss_fastpass) to +26 mV (ff_slowpass).
