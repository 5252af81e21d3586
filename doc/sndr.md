# SNDR of the model

The model (`rtl/hop_ramp_model.sv`) converts a coherent sine at -1 dBFS under the sequencer's RTL, and an ideal 7-bit back end quantises each residue over 0.35 to 0.85 V. The output code is (D + 1) 64 + the back end's code, so an ideal stage gives an ideal 8-bit quantiser (48.9 dB at -1 dBFS). The model's parameters come from the block decks of `benches/model` at tt, with the drawn cells extracted. Noise comes from seeded generators: kT/C on x and xr, the detector's input noise from its .noise estimate, and the next stage's kT/C on its sampling capacitors and on its replica node (190 fF at tt, 148 uV rms).

The sine moves in time through each conversion. The sub-ADC decides on vin at the strobe's edge, 1.25 ns before the sample, and the sample lags vin by the sampling network's lag at that level (0.71 ns at 0.6 V at tt, 1.02 ns/V more with the level and 0.79 ns/V2 of curvature, from `benches/model/sampling.sp`). The runs marked held keep vin still through each conversion, as an ideal sample-and-hold would.

## make sndr

`make sndr` runs `sndr/hop_ramp_sndr.toml`, whose bench sndr_long takes 16384 samples near fs/4 (4093 cycles) and near fs/2 (7673 cycles, the largest prime below 15/32 of the record), each with and without noise. The figures below come from the tree of commit 01cc0c0. Its parameters are those of the model bench's own block decks at tt (`signoff sim signoff/hop_ramp.toml model --corner tt`), passed to `benches/model/run_sndr.py` with make sndr's arguments. make sndr itself was not run, because its block decks would have repeated that run.

| tone | input | noise on (seed 1) | noise off |
|---|---|---|---|
| near fs/4 | moving | 45.00 dB | 45.83 dB |
| near fs/2 | moving | 41.99 dB | 42.37 dB |
| near fs/4 | held | 47.29 dB | 48.72 dB |
| near fs/2 | held | 47.27 dB | 48.72 dB |

The signal is at -0.99 dBFS in every run. With the input held, the model stays 0.2 dB short of an ideal stage without noise, and the noise terms cost 1.4 dB. A moving input costs a further 2.3 dB near fs/4 and 5.3 dB near fs/2. The cost is the CMOS sampling switches' lag changing with the level, so it should shrink once the bootstrapped switches are in.

## CI

The sndr bench in `signoff/hop_ramp.toml` takes 4096 samples near fs/4 (1021 cycles) with the moving input. With the tt parameters above it gives 45.04 dB with noise and 45.82 dB without, below the stretch row's 47 dB.
