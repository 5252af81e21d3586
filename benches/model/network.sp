* SAMPLING NETWORK, DETECTOR AND STOP PATH
* out is forced through 10 Ohm along the path that the ramps give it: vin while sampling, ground
* at preset, up at the coarse slope past the crossing and down at the fine slope. The detector and
* the stop logic run as in the stage, loaded by ramp cells whose outputs sit on a bench source, so
* the crossing level and each delay are read without the loop closing. The waveforms are in
* phases.inc, one conversion every 50 ns on the sequencer's ticks.
vsupply supply 0 {vdd}
.include phases.inc
rforce out_force out 10
xdp dp decide_p_n vdd vss sg13g2_inv_1
xdn dn decide_n_n vdd vss sg13g2_inv_1

* STAGE WITHOUT ITS RAMPS
xctrl vdd vss phi1_d strobe_d preset_d ramp_d pd_d dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb
+ rn rnb pre strobe_b ramp_b pd_b pdb sampled ctrl_buffer
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb sampled
+ sampling_network
xpreset out pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdet vdd vssa x xr idet pd_b det detector
xstop vdd vss det pre ramp_b xfer coarse_en fine_enb samp done stop_logic
xload vdd vss out vcm_load phi1_d samp ld_in ld_top ld_ref load_replica
* The ladder's current drops the references through their source resistance, as in the stage.
xladder vdd vss vrefp vrefn pd_b thp thn ref_ladder

* RAMP CELLS AS LOADS
vparked parked 0 {vcm}
xcoarse vdd vss vbp vbpc coarse_en parked coarse_source
xfine vdd vss vbn vbnc fine_enb parked fine_sink

* WIRE LOADS
cw_out out vss 10f
cw_det det vss 2f
cw_coarse coarse_en vss 3f
cw_fine fine_enb vss 3f
cw_samp samp vss 6f
cw_vbp vbp vss 4f
cw_vbpc vbpc vss 4f
cw_vbn vbn vss 4f
cw_vbnc vbnc vss 4f
cw_idet idet vss 4f

.csparam vdd_c={vdd}
.csparam count_c={conversions}
.control
set num_threads=1
save v(out) v(x) v(xr) v(det) v(ramp_d) v(preset_d) v(coarse_en) v(fine_enb) v(samp) v(done)
tran 20p $&stop_c 0 20p
let half = vdd_c / 2
let gap = v(x) - v(xr)
echo "network block" > network.txt
let index = 0
while index < count_c
  let edge = index + 1
  meas tran tpre when v(preset_d)=$&half rise=$&edge
  meas tran tramp when v(ramp_d)=$&half rise=$&edge
  meas tran coarse_on when v(coarse_en)=$&half rise=1 from=$&tramp
  meas tran up_cross when gap=0 rise=1 from=$&tramp
  meas tran coarse_off when v(coarse_en)=$&half fall=1 from=$&up_cross
  meas tran down_cross when gap=0 fall=1 from=$&up_cross
  meas tran fine_off when v(fine_enb)=$&half rise=1 from=$&down_cross
  meas tran done_at when v(done)=$&half rise=1 from=$&down_cross
  meas tran samp_at when v(samp)=$&half fall=1 from=$&down_cross
  meas tran out_cross find v(out) at=$&down_cross
  let before = down_cross - 0.5n
  meas tran out_before find v(out) at=$&before
  meas tran x_before find v(x) at=$&before
  meas tran x_cross find v(x) at=$&down_cross
  let x_gain = (x_before - x_cross) / (out_before - out_cross)
  echo "conversion $&index tramp $&tramp coarse_on $&coarse_on up_cross $&up_cross coarse_off $&coarse_off down_cross $&down_cross fine_off $&fine_off done $&done_at samp $&samp_at out_cross $&out_cross x_gain $&x_gain" >> network.txt
  let index = index + 1
end
echo "network block done" >> network.txt
.endc
.end
