* FINE STOPS AND THE NEXT STAGE'S READ
* The stage's own loop without its sequencer and sub-ADC: the detector stops the coarse source and
* then the fine sink, and the stop logic opens samp through its own delay. D is held at 0 and vin
* is chosen so that each stop lands at a level inside the residue range, whatever the corner. The
* waveforms are in stops.inc, one conversion every 50 ns on the sequencer's ticks.
vsupply supply 0 {vdd}
.include stops.inc
xdp dp decide_p_n vdd vss sg13g2_inv_1
xdn dn decide_n_n vdd vss sg13g2_inv_1

* STAGE WITHOUT ITS SEQUENCER
xctrl vdd vss phi1_d strobe_d preset_d ramp_d pd_d dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb
+ rn rnb pre strobe_b ramp_b pd_b pdb ctrl_buffer
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb
+ sampling_network
xpreset out pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdet vdd vssa x xr idet pd_b det detector
xstop vdd vss det pre ramp_b xfer coarse_en fine_enb samp done stop_logic
xcoarse vdd vss vbp vbpc coarse_en out coarse_source
xfine vdd vss vbn vbnc fine_enb out fine_sink
xload vdd vss out vcm_load phi1_d samp ld_in ld_top ld_ref load_replica
xladder vdd vss vrefp vrefn pd_b thp thn ref_ladder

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
save v(out) v(x) v(xr) v(preset_d) v(fine_enb) v(samp) v(ld_in) v(ld_top) v(ld_ref)
tran 20p $&stop_c 0 20p
let half = vdd_c / 2
let gap = v(x) - v(xr)
let read = v(ld_in) - v(ld_top) + v(ld_ref)
echo "stops block" > stops.txt
let index = 0
while index < count_c
  let edge = index + 1
  meas tran tpre when v(preset_d)=$&half rise=$&edge
  let tup = tpre + 2.5n
  meas tran up_cross when gap=0 rise=1 from=$&tup
  meas tran down_cross when gap=0 fall=1 from=$&up_cross
  meas tran stop_at when v(fine_enb)=$&half rise=1 from=$&down_cross
  meas tran open_at when v(samp)=$&half fall=1 from=$&down_cross
  let read_at = open_at + 1n
  meas tran out_cross find v(out) at=$&down_cross
  meas tran out_stop find v(out) at=$&stop_at
  meas tran out_open find v(out) at=$&open_at
  meas tran read_1n find read at=$&read_at
  let early = stop_at - 1n
  let late = stop_at - 0.4n
  meas tran out_early find v(out) at=$&early
  meas tran out_late find v(out) at=$&late
  let out_line = out_late + (out_late - out_early) / 0.6 * 0.4
  echo "stop $&stop_at cross $&out_cross out $&out_stop line $&out_line open $&open_at out_open $&out_open read $&read_1n" >> stops.txt
  let index = index + 1
end
echo "stops block done" >> stops.txt
.endc
.end
