* REFERENCES
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 50
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
rin vin_s vin 100

* STAGE AND NEXT-STAGE LOAD
xdut vdd 0 vin vrefp vcm vrefn phi1_d strobe_d preset_d ramp_d pd_d out samp dp dn done hop_ramp
xload vdd 0 out vcm phi1_d samp ld_in ld_top load_replica
xbackp dp_back dp vdd 0 sg13g2_inv_1
xbackn dn_back dn vdd 0 sg13g2_inv_1
