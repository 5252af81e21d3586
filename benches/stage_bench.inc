* STAGE AND NEXT-STAGE LOAD
xdut vdd vss vssa vin vrefp vcm vrefn phi1_d strobe_d preset_d ramp_d pd_d out samp dp dn done hop_ramp
xload vdd vss out vcm_load phi1_d samp ld_in ld_top ld_ref load_replica
xbackp dp_back dp vdd vss sg13g2_inv_1
xbackn dn_back dn vdd vss sg13g2_inv_1
