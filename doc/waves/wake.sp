hop_ramp wake-up waveforms for the datasheet
.include ../../spice/hop_ramp.spice
.include ../../spice/sampling_network.spice
.include ../../spice/load_replica.spice
.include ../../benches/sequencer.inc
.include ../../benches/references.inc
.include ../../benches/stage_bench.inc
vsupply supply 0 {vdd}
.param start=0

* Asleep for 1 us, then run rises and the input alternates between the ends of the range, as in
* the wake bench.
vrun run 0 pwl(0 0 1000n 0 1000.05n {vdd})
vin_source vin_s 0 pwl(0 0.36
+ 1057.0125n 0.36 1057.2125n 0.84 1107.0125n 0.84 1107.2125n 0.36
+ 1157.0125n 0.36 1157.2125n 0.84 1207.0125n 0.84 1207.2125n 0.36
+ 1257.0125n 0.36 1257.2125n 0.84 1307.0125n 0.84 1307.2125n 0.36
+ 1357.0125n 0.36 1357.2125n 0.84)

.control
set num_threads=1
save v(out) v(pd_d) v(samp) v(ld_in) v(ld_top) v(ld_ref) i(vsupply)
shell ln -sf "$ROOT/build/rtl/sequencer_cosim.vvp" sequencer_cosim.vvp
tran 50p 1410n 950n 50p
let read = v(ld_in) - v(ld_top) + v(ld_ref)
wrdata wake.txt v(out) v(pd_d) v(samp) read i(vsupply)
echo "written = 1"
.endc
.end
