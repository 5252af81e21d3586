hop_ramp input above the range, then two normal conversions
.include ../spice/hop_ramp.spice
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include sequencer.inc
.include references.inc
.include stage_bench.inc
vsupply supply 0 {vdd}
.param start=0

* RUN AND INPUT
* The third conversion samples 1.1 V, whose residue of 1.35 V lies above the supply, so no
* detection comes. The three after it sample 0.40, 0.80 and 0.55 V.
vrun run 0 pwl(0 0 12n 0 12.05n {vdd})
vin_source vin_s 0 pwl(0 0.6 122.0125n 0.6 122.2125n 1.1 172.0125n 1.1 172.2125n 0.40
+ 222.0125n 0.40 222.2125n 0.80 272.0125n 0.80 272.2125n 0.55)

.control
save v(late_d) v(xdut.coarse_en) v(xdut.fine_enb)
.endc

.csparam from_zero_c=0
.csparam step_c=50e-12
.csparam first_c=3
.csparam count_c=3
.csparam stop_c=325e-9
.include conversions.inc

* END OF THE LOST CONVERSION
* Tick 20 of the third conversion is at 171.5 ns, and late is read at tick 2 of the next one.
.control
meas tran samp_after find v(samp) at=172.5n
meas tran coarse_after find v(xdut.coarse_en) at=172.5n
meas tran fine_after find v(xdut.fine_enb) at=172.5n
meas tran late_before find v(late_d) at=170n
meas tran late_after find v(late_d) at=180n
let half = vdd_c / 2
let ended = (samp_after lt half) and (coarse_after lt half) and (fine_after gt half)
let late_raised = (late_before lt half) and (late_after gt half)
echo "ended_at_tick20 = $&ended"
echo "late_raised = $&late_raised"
.endc
.end
