* SAMPLING NETWORK WITH A MOVING INPUT
* The sampling network under its control buffers, with the detector's gates on x and xr. vin is
* held at a level or ramps through it at the instant phi1_d falls, and x - xr is read during preset,
* when out is at ground and bs at vcm, so that it is a line in the held sample. The waveforms are
* in sampling.inc, one conversion every 50 ns.
vsupply supply 0 {vdd}
.include sampling.inc
vdecide decide 0 {vdd}
xdp dp decide vdd vss sg13g2_inv_1
xdn dn decide vdd vss sg13g2_inv_1

xctrl vdd vss phi1_d strobe_d preset_d ramp_d pd_d dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb
+ rn rnb pre strobe_b ramp_b pd_b pdb sampled ctrl_buffer
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb sampled
+ sampling_network
xpreset out pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdet vdd vssa x xr idet pd_b det detector

* WIRE LOADS
cw_out out vss 10f
cw_vin vin vss 6f
cw_det det vss 2f
cw_idet idet vss 4f

.csparam vdd_c={vdd}
.csparam count_c={conversions}
.control
set num_threads=1
save v(x) v(xr) v(vin_s) v(phi1_d) v(preset_d)
tran 20p $&stop_c 0 20p
let half = vdd_c / 2
let gap = v(x) - v(xr)
echo "sampling block" > sampling.txt
let index = 0
while index < count_c
  let edge = index + 1
  meas tran sample_at when v(phi1_d)=$&half fall=$&edge
  meas tran tpre when v(preset_d)=$&half rise=$&edge
  let read_at = tpre + 2.2n
  meas tran vin_at find v(vin_s) at=$&sample_at
  meas tran held find gap at=$&read_at
  echo "sample $&index at $&sample_at vin $&vin_at gap $&held" >> sampling.txt
  let index = index + 1
end
echo "sampling block done" >> sampling.txt
.endc
.end
