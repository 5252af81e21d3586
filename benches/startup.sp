hop_ramp start-up from a supply ramp
.include ../spice/hop_ramp.spice
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice

* SUPPLY RAMP
* Every node starts at 0 V (uic). The clock and reset wait for the end of the 10 us ramp, so the
* sequencer's first conversion is at 10021.5 ns, and the last four of eight are judged. The
* largest step is 1 ns, because 50 ps over the quiet ramp would cost 200,000 steps.
vsupply supply 0 pwl(0 0 10u {vdd})
.param start=10u
.include sequencer.inc
.include references.inc
.include stage_bench.inc

* RUN AND INPUT
vrun run 0 pwl(0 0 10012n 0 10012.05n {vdd})
vin_source vin_s 0 pwl(0 0.36
+ 10072.0125n 0.36 10072.2125n 0.84 10122.0125n 0.84 10122.2125n 0.55
+ 10172.0125n 0.55 10172.2125n 0.65 10222.0125n 0.65 10222.2125n 0.45
+ 10272.0125n 0.45 10272.2125n 0.75 10322.0125n 0.75 10322.2125n 0.52
+ 10372.0125n 0.52 10372.2125n 0.70)

.csparam from_zero_c=1
.csparam step_c=1e-9
.csparam first_c=4
.csparam count_c=4
.csparam stop_c=10425e-9
.include conversions.inc
.end
