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
fine_sink_loop, bias_loop, bias_startup, wake, cout, bootstrap and stage; the mismatch benches
(gain, offset), startup, overrange, the sampling benches and the model bench are not run at the
crossings.

## Run

Two runs on 2026-12-26 make this record, both with the bootstrapped sampling switches, the drawn
capacitor array (Cos one 5.09 fF unit) and the drawn detector, coarse_source and fine_sink
simulated from their extracted netlists (Magic, capacitance only); every other cell is simulated
from its schematic, and signoff's own wording for each row is "met on the schematic".

- `make crossings` on the tree of a71540f (every bench), 36.8 minutes on 8 cores shared with
  other runs (204 CPU minutes).
- After it, the load's input bootstrap grew to 216 fF and the bootstraps' M3 and MK to 0.3 um
  channels (74e3182). The benches that those touch were run again on that tree with
  `signoff sim crossings/hop_ramp_crossings.toml cout wake bootstrap stage --corner ... --samples 0`,
  41.2 minutes (197 CPU minutes). Their rows below come from that run, the others from the
  first. Both ran with rshunt at 100 GOhm in every bench. It has since gone to 10 GOhm in the
  stage's benches, for the cout bench's operating point at ss_cold, and the wake bench keeps
  100 GOhm in its own deck.

One row is missed: residue_low at ss_fastpass, 0.3492 V against 0.35 V, where the fit offset is
-10.24 mV. It stands in `signoff/pending`. Every other row is met at every crossing.

| row | unit | ss_fastpass | ff_low | ff_slowpass | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| function_tt | of 16 | 0 | 0 | 0 | 0 | 0 |
| function | of 16 | 0 | 0 | 0 | 0 | 0 |
| residue_inl | mV | 0.7061 | 0.5426 | 0.2636 | 0.4726 | 0.5141 |
| transfer_margin | ns | 9.61 | 14.68 | 13.53 | 10.76 | 10.22 |
| gain_error | % | 0.1049 | 0.1077 | 0.0863 | 0.08562 | 0.1139 |
| detector_noise | mV rms | 0.2286 | 0.2832 | 0.2231 | 0.2142 | 0.2086 |
| power | mW | 0.3548 | 0.6128 | 0.8315 | 0.3461 | 0.3508 |
| wake_up | ns | 97.12 | 39.66 | 37.9 | 92.14 | 92.67 |
| bias_loop_stability |  | 0.5491 | 0.5388 | 0.5144 | 0.5317 | 0.5287 |
| transfer_gap_tga_phi1 | ps | 451.9 | 295 | 210.2 | 365.4 | 365 |
| transfer_gap_phi1_switches | ps | 1220 | 783.3 | 569.6 | 997.6 | 942.3 |
| bootstrap_gate_stress | V | 1.274 | 1.244 | 1.497 | 1.274 | 1.274 |
| residue_offset | mV | -10.24 | -3.477 | 4.417 | -0.5066 | 0.7124 |
| residue_low | V | 0.3492 | 0.3565 | 0.3645 | 0.359 | 0.3601 |
| residue_high | V | 0.83 | 0.8366 | 0.8444 | 0.8397 | 0.841 |
| residue_read_drift | mV | 0.01 | 0.007 | 0.006 | 0.007 | 0.009 |
| cout_flatness | % | 1.81 | 0.8002 | 0.9094 | 1.278 | 0.8144 |
| reference_switch_match | Ohm | 242.3 | 39.62 | 31.74 | 117.7 | 79.54 |
| sample_switch_resistance | Ohm | 3143 | 1478 | 776.4 | 1925 | 1994 |
| bias_gen_startup |  | 1 | 1 | 1 | 1 | 1 |
| fine_sink_rout | MOhm | 549.1 | 64.98 | 151.3 | 492.3 | 652.7 |
| fine_sink_booster_margin | degrees | 70.62 | 79.98 | 80.25 | 73.16 | 70.89 |
| sleep_current | uA | 0.01233 | 0.8415 | 0.9877 | 0.01415 | 0.01485 |

The detector's delay at the fine slope (detector_delay bench, delay_down_ns, the row of the
detector's own configuration is 1.1 ns) and the ramps bench are as in the record before the
bootstraps, since neither holds the sampling network; the first run gives the same figures.

## Offset breakdown

From the stage bench of the second run (residue.py on each conversions.txt). Each term is the
mean over the 16 conversions: cross is out when x falls through xr less the ideal residue,
overshoot is out when the fine sink's enable rises (the stop) less out at the crossing, fall is
out when samp opens less out at the stop, and load is the read residue less out when samp opens.
The fit's offset is that of the best-fit line, so it is close to, not equal to, the sum.

| corner | fit offset (mV) | cross | overshoot | fall | load |
|---|---|---|---|---|---|
| ss_fastpass | -10.24 | 18.18 | -31.41 | 0.69 | 2.29 |
| ff_low | -3.48 | 18.67 | -25.64 | 1.39 | 2.09 |
| ff_slowpass | 4.42 | 18.20 | -16.68 | 1.03 | 1.87 |
| sf_cold | -0.51 | 18.02 | -21.34 | 0.68 | 2.12 |
| fs_cold | 0.71 | 17.94 | -19.89 | 0.49 | 2.15 |

CORNERS_PLACEHOLDER

Over the crossings the fit's offset spreads by 14.7 mV, from -10.24 mV at ss_fastpass to
+4.42 mV at ff_slowpass, and what moves is the fine overshoot, from -16.7 to -31.4 mV. The cross
term, which the replica node holds, stays within 0.7 mV. Cos was sized to centre the offset at tt
(within 2 mV of zero, as the design review asks), and with the spread that the overshoot leaves
that puts ss_fastpass 2.2 mV past the design target of -8 mV and its lowest residue 0.8 mV
below the range. Holding both needs the overshoot's spread cut at its cause (the stop path's
delay and S2 against the passives), not another Cos.

## Misses on the way

The record before the bootstraps, with CMOS sampling switches and four separate capacitors (Cos
7.0 fF), met every row at every crossing, with the fit offset from -8.10 mV (ss_fastpass) to
+8.19 mV (ff_slowpass) and 3.97 mV at tt. Its first run, with Cos at 6.1 fF, had missed
residue_low at ss_fastpass (0.348 V). Before the replica nodes, on the schematic, the offset ran
from -40 mV (ss_fastpass) to +26 mV (ff_slowpass). The first run of this record also missed
cout_flatness at ss_fastpass (2.12%) and sleep_current at ff_slowpass (1.005 uA), which the
larger load bootstrap and the longer M3 and MK mended (1.81% and 0.988 uA in the second run).
