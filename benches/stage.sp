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
* Four conversions let the bias wake before the 16 measured ones, so the first judged residue
* comes after the wake has settled at ss_cold (143 ns). Each input step comes 0.5 ns after the
* sequencer's tick-0 edge, which falls at 21.5 ns + 50 ns per conversion.
vrun run 0 pwl(0 0 12n 0 12.05n {vdd})
vin_source vin_s 0 pwl(0 0.355
+ 272.0125n 0.355000 272.2125n 0.387667 322.0125n 0.387667 322.2125n 0.420333
+ 372.0125n 0.420333 372.2125n 0.453000 422.0125n 0.453000 422.2125n 0.485667
+ 472.0125n 0.485667 472.2125n 0.518333 522.0125n 0.518333 522.2125n 0.551000
+ 572.0125n 0.551000 572.2125n 0.583667 622.0125n 0.583667 622.2125n 0.616333
+ 672.0125n 0.616333 672.2125n 0.649000 722.0125n 0.649000 722.2125n 0.681667
+ 772.0125n 0.681667 772.2125n 0.714333 822.0125n 0.714333 822.2125n 0.747000
+ 872.0125n 0.747000 872.2125n 0.779667 922.0125n 0.779667 922.2125n 0.812333
+ 972.0125n 0.812333 972.2125n 0.845000)

.csparam from_zero_c=0
.csparam step_c=50e-12
.csparam first_c=4
.csparam count_c=16
.csparam stop_c=1025e-9
.include conversions.inc
.end
