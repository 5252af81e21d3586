* REFERENCES
* The next stage's top-plate switches return through a vcm route of their own, as in a pipeline,
* so the load's ramp current does not flow in the stage's vcm.
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 50
rcm_load vcm_s vcm_load 50
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
rin vin_s vin 100

* SUPPLY AND GROUND RETURNS
* One ohm of grid in each, and the detector's ground vssa returns apart from the logic's.
rsupply supply vdd 1
rground vss 0 1
rground_analog vssa 0 1
