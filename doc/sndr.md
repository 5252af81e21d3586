# SNDR of the model

The model (`rtl/hop_ramp_model.sv`) converts a coherent sine at -1 dBFS under the sequencer's RTL, and an ideal 7-bit back end quantises each residue over 0.35 to 0.85 V. The output code is (D + 1) 64 + the back end's code, so an ideal stage gives an ideal 8-bit quantiser (48.9 dB at -1 dBFS). The model's parameters come from the block decks of `benches/model` at tt, with the drawn cells extracted, in the same run. Noise comes from seeded generators: kT/C on x and xr, the detector's input noise from its .noise estimate (0.231 mV rms at tt), and the next stage's kT/C.

## make sndr

`make sndr` runs `sndr/hop_ramp_sndr.toml`, whose bench sndr_long takes 16384 samples of a sine with 4093 cycles. The run recorded here was made from the tree of commit 887a96d, whose model, block decks and cells are those of a6242a6, and took 5.2 minutes with the other cores busy (the block decks take nearly all of it, the two Icarus runs a few seconds).

| figure | noise on (seed 1) | noise off |
|---|---|---|
| SNDR | 47.39 dB | 48.78 dB |
| ENOB | 7.58 bits | 7.81 bits |
| signal | -0.99 dBFS | |

The stretch row asks for 47 dB, which is met by 0.4 dB. Without noise the model is 0.1 dB short of an ideal stage, and the noise terms cost 1.4 dB.

## CI

The sndr bench in `signoff/hop_ramp.toml` does the same with 4096 samples (1021 cycles). In the CI run of a6242a6 on a clean clone it gave 47.24 dB with noise (ENOB 7.55) and 48.78 dB without, at tt, and took 5.1 minutes, nearly all of it in the block decks.

![Spectrum of the model at tt](plots/sndr.png)
