hop_ramp one conversion's waveforms for the datasheet
.include ../../spice/hop_ramp.spice
.include ../../spice/sampling_network.spice
.include ../../spice/load_replica.spice
.include ../../benches/sequencer.inc
.include ../../benches/references.inc
.include ../../benches/stage_bench.inc
vsupply supply 0 {vdd}
.param start=0

* Two conversions wake the bias, and the third converts 0.58 V.
vrun run 0 pwl(0 0 12n 0 12.05n {vdd})
vin_source vin_s 0 pwl(0 0.40 122.0125n 0.40 122.2125n 0.58)

.control
set num_threads=1
save v(out) v(xdut.x) v(xdut.xr) v(xdut.coarse_en) v(xdut.fine_enb) v(samp) v(preset_d)
* d_cosim lowercases the path that it is given, so the build is linked into the run folder.
shell ln -sf "$ROOT/build/rtl/sequencer_cosim.vvp" sequencer_cosim.vvp
tran 50p 175n 0 20p
wrdata conversion.txt v(out) v(xdut.x) v(xdut.xr) v(xdut.coarse_en) v(xdut.fine_enb) v(samp) v(preset_d)
echo "written = 1"
.endc
.end
