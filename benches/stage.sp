hop_ramp stage, 16 inputs at 20 MS/s
.include ../spice/hop_ramp.spice
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include sequencer.inc
.include references.inc
.include stage_bench.inc
vsupply supply 0 {vdd}
.param start=0

* RUN AND INPUT
* Two conversions let the bias wake before the 16 measured ones. Each input step comes 0.5 ns
* after the sequencer's tick-0 edge, which falls at 21.5 ns + 50 ns per conversion.
vrun run 0 pwl(0 0 12n 0 12.05n {vdd})
vin_source vin_s 0 pwl(0 0.355
+ 172.0125n 0.355000 172.2125n 0.387667 222.0125n 0.387667 222.2125n 0.420333
+ 272.0125n 0.420333 272.2125n 0.453000 322.0125n 0.453000 322.2125n 0.485667
+ 372.0125n 0.485667 372.2125n 0.518333 422.0125n 0.518333 422.2125n 0.551000
+ 472.0125n 0.551000 472.2125n 0.583667 522.0125n 0.583667 522.2125n 0.616333
+ 572.0125n 0.616333 572.2125n 0.649000 622.0125n 0.649000 622.2125n 0.681667
+ 672.0125n 0.681667 672.2125n 0.714333 722.0125n 0.714333 722.2125n 0.747000
+ 772.0125n 0.747000 772.2125n 0.779667 822.0125n 0.779667 822.2125n 0.812333
+ 872.0125n 0.812333 872.2125n 0.845000)

.csparam from_zero_c=0
.csparam step_c=50e-12
.csparam first_c=2
.csparam count_c=16
.csparam stop_c=925e-9
.include conversions.inc
.end
