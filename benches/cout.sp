hop_ramp capacitance of out with the next stage attached
.include ../spice/hop_ramp.spice
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include references.inc
.include stage_bench.inc
vsupply supply 0 {vdd}

* TRANSFER STATE
* The stage samples for 20 ns and presets once, so the load's boost capacitors are charged and
* samp is closed, and then the ramps stay off. An .ac run can't hold the bootstrapped switches
* on, because their boost capacitors have no DC path, so the capacitance comes from a transient.
vin_source vin_s 0 {vcm}
vphase phi1_d 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vpreset preset_d 0 pwl(0 0 22.5n 0 22.55n {vdd} 25n {vdd} 25.05n 0)
vstrobe strobe_d 0 0
vramp ramp_d 0 0
vpd pd_d 0 0

* LEVELS
* Out steps through 0.30 to 0.85 V, 30 ns a level, with a 20 mV triangle of 5 ns on top.
vlevel level 0 pwl(0 0.3 70n 0.3 71n 0.4 100n 0.4 101n 0.5 130n 0.5 131n 0.6
+ 160n 0.6 161n 0.7 190n 0.7 191n 0.85)
vtriangle out level pwl(0 -10m 2.5n 10m 5n -10m) r=0

.control
set num_threads=1
save i(vtriangle) v(out) v(samp)
tran 20p 220n
let lowest = 1
let highest = 0
let index = 0
while index < 6
  let rising = 50n + 30n * index
  let turning = rising + 2.5n
  let ending = rising + 5n
  meas tran irise avg i(vtriangle) from=$&rising to=$&turning
  meas tran ifall avg i(vtriangle) from=$&turning to=$&ending
  let cout = abs(irise - ifall) * 2.5n / 40m
  if cout lt lowest
    let lowest = cout
  end
  if cout gt highest
    let highest = cout
  end
  let index = index + 1
end
let cout_min_ff = lowest * 1e15
let cout_max_ff = highest * 1e15
let flatness_pct = (highest - lowest) / (highest + lowest) * 200
echo "cout_min_ff = $&cout_min_ff"
echo "cout_max_ff = $&cout_max_ff"
echo "flatness_pct = $&flatness_pct"
.endc
.end
