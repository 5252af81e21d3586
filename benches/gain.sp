hop_ramp gain, six inputs, two in each decision region
.include ../spice/hop_ramp.spice
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include sequencer.inc
.include references.inc
.include stage_bench.inc
vsupply supply 0 {vdd}
.param start=0

* RUN AND INPUT
* Inputs sit at vcm -/+ 49, 82 and 245 mV, in mixed order. Each step comes 0.5 ns after a tick-0
* edge (21.5 ns + 50 ns per conversion), after two conversions for the bias to wake.
vrun run 0 pwl(0 0 12n 0 12.05n {vdd})
vin_source vin_s 0 pwl(0 0.551
+ 172.0125n 0.551 172.2125n 0.845 222.0125n 0.845 222.2125n 0.518
+ 272.0125n 0.518 272.2125n 0.649 322.0125n 0.649 322.2125n 0.355
+ 372.0125n 0.355 372.2125n 0.682)

.csparam from_zero_c=0
.csparam step_c=50e-12
.csparam first_c=2
.csparam count_c=6
.csparam stop_c=425e-9
.include conversions.inc
.end
