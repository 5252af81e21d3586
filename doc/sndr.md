# SNDR of the model

The model (`rtl/hop_ramp_model.sv`) converts a coherent sine at -1 dBFS under the sequencer's RTL, and an ideal 7-bit back end quantises each residue over 0.35 to 0.85 V. The output code is (D + 1) 64 + the back end's code, so an ideal stage gives an ideal 8-bit quantiser (48.9 dB at -1 dBFS). The model's parameters come from the block decks of `benches/model` at tt, with the drawn cells extracted, in the same run. Noise comes from seeded generators: kT/C on x and xr, the detector's input noise from its .noise estimate (0.231 mV rms at tt), and the next stage's kT/C.

## make sndr

`make sndr` runs `sndr/hop_ramp_sndr.toml`, whose bench sndr_long takes 16384 samples of a sine with 4093 cycles. The run recorded here was made on 2026-12-25 from the tree of the final CI run below, and took 5.2 minutes on 8 busy cores (the block decks take nearly all of it, and the two Icarus runs a few seconds).

| figure | noise on (seed 1) | noise off |
|---|---|---|
| SNDR | 47.39 dB | 48.78 dB |
| ENOB | 7.58 bits | 7.81 bits |
| signal | -0.99 dBFS | |

The stretch row asks for 47 dB, which is met by 0.4 dB. Without noise the model is 0.1 dB short of an ideal stage, and the noise terms cost 1.4 dB.

## CI

The sndr bench in `signoff/hop_ramp.toml` does the same with 4096 samples (1021 cycles) and gave 47.21 dB with noise and 48.76 dB without it in a `signoff sim` run at tt before the final CI run. It takes about 5 minutes on a busy machine, nearly all of it in the block decks.

![Spectrum of the model at tt](plots/sndr.png)
