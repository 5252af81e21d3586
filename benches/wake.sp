hop_ramp wake-up from power-down
.include ../spice/hop_ramp.spice
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include sequencer.inc
.include references.inc
.include stage_bench.inc
vsupply supply 0 {vdd}

* Every node leaks to ground through rshunt, about 46 nA at the stage's 10 GOhm, which would
* stand in the sleep current. 100 GOhm still finds this bench's operating point.
.option rshunt=1e11
.param start=0

* RUN AND INPUT
* Asleep for 1 us, then run rises. Conversions start at the first tick-0 edge after pd falls
* (1006.5 ns), and the input alternates between the ends of the range, stepping 0.5 ns after
* each tick-0 edge.
vrun run 0 pwl(0 0 1000n 0 1000.05n {vdd})
vin_source vin_s 0 pwl(0 0.36
+ 1057.0125n 0.36 1057.2125n 0.84 1107.0125n 0.84 1107.2125n 0.36
+ 1157.0125n 0.36 1157.2125n 0.84 1207.0125n 0.84 1207.2125n 0.36
+ 1257.0125n 0.36 1257.2125n 0.84 1307.0125n 0.84 1307.2125n 0.36
+ 1357.0125n 0.36 1357.2125n 0.84 1407.0125n 0.84 1407.2125n 0.36
+ 1457.0125n 0.36 1457.2125n 0.84 1507.0125n 0.84 1507.2125n 0.36
+ 1557.0125n 0.36 1557.2125n 0.84)

.csparam from_zero_c=0
.csparam step_c=50e-12
.csparam first_c=0
.csparam count_c=12
.csparam stop_c=1610e-9

.include conversions.inc

* SLEEP CURRENT AND READY
.control
let half = vdd_c / 2
meas tran isleep avg i(vsupply) from=500n to=950n
let sleep_ua = -isleep * 1e6
meas tran tpd when v(pd_d)=$&half fall=1
meas tran tready when v(ready_d)=$&half rise=1
let ready_ns = (tready - tpd) * 1e9
let pd_fall_ns = tpd * 1e9
echo "wake pd_fall_ns $&pd_fall_ns" >> conversions.txt
echo "sleep_ua = $&sleep_ua"
echo "ready_ns = $&ready_ns"
.endc
.end
