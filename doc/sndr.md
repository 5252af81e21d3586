# SNDR of the model

The model (`rtl/hop_ramp_model.sv`) converts a coherent sine at -1 dBFS under the sequencer's RTL, and an ideal 7-bit back end quantises each residue over 0.35 to 0.85 V. The output code is (D + 1) 64 + the back end's code, so an ideal stage gives an ideal 8-bit quantiser (48.9 dB at -1 dBFS). The model's parameters come from the block decks of `benches/model` at tt, with the drawn cells extracted. Noise comes from seeded generators: kT/C on x and xr, the detector's input noise from its .noise estimate, and the next stage's kT/C on its sampling capacitors and on its replica node (190 fF at tt, 148 uV rms).

The sine moves in time through each conversion. The sub-ADC decides on vin at the strobe's edge, 1.25 ns before the sample, and the sample lags vin by the sampling network's lag at that level, from `benches/model/sampling.sp` (with the bootstrapped switches at tt: 19 ps at 0.6 V, 29 ps/V more with the level and -40 ps/V2 of curvature). The runs marked held keep vin still through each conversion, as an ideal sample-and-hold would.

## make sndr

`make sndr` runs `sndr/hop_ramp_sndr.toml`, whose bench sndr_long takes 16384 samples near fs/4 (4093 cycles) and near fs/2 (7673 cycles, the largest prime below 15/32 of the record), each with and without noise. The figures below use the parameters of the model bench's own block decks at tt on the stage with the bootstrapped switches and the drawn capacitor array (`signoff sim signoff/hop_ramp.toml model --corner tt` on the tree of 865621f, before the load's input bootstrap grew to 216 fF), passed to `benches/model/run_sndr.py` with make sndr's arguments and with `--held`. make sndr itself was not run, because its block decks would have repeated that run.

| tone | input | noise on (seed 1) | noise off |
|---|---|---|---|
| near fs/4 | moving | 47.26 dB | 48.75 dB |
| near fs/2 | moving | 47.26 dB | 48.74 dB |
| near fs/4 | held | 47.21 dB | 48.75 dB |
| near fs/2 | held | 47.27 dB | 48.75 dB |

The signal is at -0.99 dBFS in every run. Without noise the model stays 0.15 dB short of an ideal stage, and the noise terms cost 1.5 dB. With the bootstrapped switches a moving input costs nothing that these runs resolve, near fs/4 or near fs/2.

The same runs on the stage with CMOS sampling switches (tree of 01cc0c0, where the sample lagged vin by 0.71 ns at 0.6 V at tt, 1.02 ns/V more with the level) gave 45.00 and 41.99 dB near fs/4 and fs/2 with a moving input and noise, against 47.29 and 47.27 dB held: the CMOS switches cost 2.3 dB near fs/4 and 5.3 dB near fs/2.

## CI

The sndr bench in `signoff/hop_ramp.toml` takes 4096 samples near fs/4 (1021 cycles) with the moving input, against the stretch row's 47 dB. Its figure in the CI run is in the README.
