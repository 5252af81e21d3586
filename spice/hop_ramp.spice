.subckt hop_ramp vdd vss vssa vin vrefp vcm vrefn phi1 strobe preset ramp pd out samp dp dn done

* PHASES
xctrl vdd vss phi1 strobe preset ramp pd dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb pre
+ strobe_b ramp_b pd_b pdb sampled ctrl_buffer

* BIAS
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen

* SAMPLING NETWORK
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb sampled
+ sampling_network

* PRESET
XMPRE out pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* DETECTOR AND RAMPS
xdet vdd vssa x xr idet pd_b det detector
xstop vdd vss det pre ramp_b xfer coarse_en fine_enb samp done stop_logic
xcoarse vdd vss vbp vbpc coarse_en out coarse_source
xfine vdd vss vbn vbnc fine_enb out fine_sink

* SUB-ADC
xladder vdd vss vrefp vrefn pd_b thp thn ref_ladder
xcmpp vdd vss strobe_b vin thp dp strongarm
xcmpn vdd vss strobe_b thn vin dn strongarm
* WIRE LOADS
* Estimated at 0.2 fF/um over the routes of a compact floorplan. Each stands for wiring between
* cells, which the drawn cells' extraction does not hold, so all of them stay until the stage
* itself is drawn.
cw_out out vss 10f
cw_vin vin vss 6f
cw_vcm vcm vss 8f
cw_vrefp vrefp vss 8f
cw_vrefn vrefn vss 8f
cw_det det vss 2f
cw_coarse coarse_en vss 3f
cw_fine fine_enb vss 3f
cw_samp samp vss 6f
cw_tga tga vss 4f
cw_tgab tgab vss 4f
cw_sampled sampled vss 4f
cw_smp smp vss 6f
cw_smpb smpb vss 6f
cw_xfer xfer vss 6f
cw_xferb xferb vss 6f
cw_rp rp vss 6f
cw_rpb rpb vss 6f
cw_rc rc vss 6f
cw_rcb rcb vss 6f
cw_rn rn vss 6f
cw_rnb rnb vss 6f
cw_pre pre vss 4f
cw_strobe strobe_b vss 4f
cw_ramp ramp_b vss 4f
cw_pd pd_b vss 6f
cw_vbp vbp vss 4f
cw_vbpc vbpc vss 4f
cw_vbn vbn vss 4f
cw_vbnc vbnc vss 4f
cw_idet idet vss 4f
.ends hop_ramp
