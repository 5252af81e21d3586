* SUB-ADC THRESHOLDS
* The ladder and both StrongARMs, strobed through ctrl_buffer every 5 ns while vin steps by 1 mV
* through each threshold, with the input switches closed on Cs and Cf as at the stage's strobe.
* vin and the strobe are in steps.inc.
vsupply supply 0 {vdd}
.include steps.inc
vphi1 phi1_d 0 {vdd}
vpreset preset_d 0 0
vramp ramp_d 0 0
vpd pd_d 0 0

xctrl vdd vss phi1_d strobe_d preset_d ramp_d pd_d dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb
+ rn rnb pre strobe_b ramp_b pd_b pdb sampled ctrl_buffer
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb sampled
+ sampling_network
xladder vdd vss vrefp vrefn pd_b thp thn ref_ladder
xcmpp vdd vss strobe_b vin thp dp strongarm
xcmpn vdd vss strobe_b thn vin dn strongarm
xbackp dp_back dp vdd vss sg13g2_inv_1
xbackn dn_back dn vdd vss sg13g2_inv_1
cw_vin vin vss 6f
cw_strobe strobe_b vss 4f

.csparam vdd_c={vdd}
.csparam count_c={steps}
.control
set num_threads=1
save v(vin) v(dp) v(dn) v(strobe_d)
tran 20p $&stop_c 0 50p
let half = vdd_c / 2
echo "subadc block" > subadc.txt
let index = 0
while index < count_c
  let edge = index + 1
  meas tran strobe_at when v(strobe_d)=$&half rise=$&edge
  let read_at = strobe_at + 2n
  meas tran vin_at find v(vin) at=$&strobe_at
  meas tran dp_at find v(dp) at=$&read_at
  meas tran dn_at find v(dn) at=$&read_at
  echo "step $&index vin $&vin_at dp $&dp_at dn $&dn_at" >> subadc.txt
  let index = index + 1
end
echo "subadc block done" >> subadc.txt
.endc
.end
