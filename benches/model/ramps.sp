* RAMP CELLS ON THE STAGE'S OUTPUT
* The coarse source and the fine sink drive out with the whole of its load: the sampling network in
* its transfer state, the detector on x, the preset switch and the next stage. Their enables come
* from the stop logic's own gate types, timed by the bench, so each ramp runs long enough to be
* read at several levels.
vsupply supply 0 {vdd}

* PHASES
* The bias is on from the start, vin is sampled at vcm with D = 0 until 30 ns, and preset pulls
* out to ground until the ramp phase opens at 32.5 ns.
vphi1 phi1_d 0 pwl(0 0 5n 0 5.05n {vdd} 30n {vdd} 30.05n 0)
vstrobe strobe_d 0 0
vpreset preset_d 0 pwl(0 0 30n 0 30.05n {vdd} 32.5n {vdd} 32.55n 0)
vramp ramp_d 0 pwl(0 0 32.5n 0 32.55n {vdd})
vpd pd_d 0 0
vin_source vin_s 0 {vcm}
vdecide decide 0 {vdd}
xdp dp decide vdd vss sg13g2_inv_1
xdn dn decide vdd vss sg13g2_inv_1

* STAGE WITHOUT ITS LOOP
xctrl vdd vss phi1_d strobe_d preset_d ramp_d pd_d dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb
+ rn rnb pre strobe_b ramp_b pd_b pdb ctrl_buffer
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb
+ sampling_network
xpreset out pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdet vdd vssa x xr idet pd_b det detector
xload vdd vss out vcm_load phi1_d samp ld_in ld_top ld_ref load_replica

* RAMPS
* vsense_c and vsense_f read each cell's current into and out of out.
xcoarse vdd vss vbp vbpc coarse_en out_c coarse_source
xfine vdd vss vbn vbnc fine_enb out_f fine_sink
vsense_c out_c out 0
vsense_f out out_f 0

* ENABLES AND SAMP
* The coarse source first runs 8 ns from ground to the top. Twice, out is then pulled to 0.25 V
* and 0.5 V, the coarse source runs at full current for coarse_ns, set from the first run so that
* out rises by about 0.35 V, and hands over to the fine sink for 5.8 ns, as at a first
* detection. Two short fine runs follow from 0.85 V and 0.6 V, each stopped after 4 ns with samp
* opened 1 ns later, for the fall after the stop and the next stage's read.
.param coarse_ns=1.2
.param first_end='50n + coarse_ns * 1n' second_end='70n + coarse_ns * 1n'
vcoarse_off coarse_off 0 pwl(0 {vdd} 32.75n {vdd} 32.8n 0 40.75n 0 40.8n {vdd}
+ 50n {vdd} 50.05n 0 {first_end} 0 {first_end + 50p} {vdd}
+ 70n {vdd} 70.05n 0 {second_end} 0 {second_end + 50p} {vdd})
xcoarse_gate coarse_en coarse_off vss vdd vss sg13g2_nor2_2
vfine_run fine_run 0 pwl(0 0 {first_end} 0 {first_end + 50p} {vdd} {first_end + 5.8n} {vdd}
+ {first_end + 5.85n} 0 {second_end} 0 {second_end + 50p} {vdd} {second_end + 5.8n} {vdd}
+ {second_end + 5.85n} 0 88n 0 88.05n {vdd} 92n {vdd} 92.05n 0 104n 0 104.05n {vdd} 108n {vdd}
+ 108.05n 0)
xfine_gate fine_enb fine_run vdd vdd vss sg13g2_nand2_2
vsamp_run samp_run 0 pwl(0 0 31n 0 31.05n {vdd} 93n {vdd} 93.05n 0 95n 0 95.05n {vdd}
+ 109n {vdd} 109.05n 0)
xsamp_gate samp xfer samp_run vdd vss sg13g2_and2_1

* One small transmission gate pulls out to each level, so its drains add about 1 fF to out.
vlevel level 0 pwl(0 0.25 60.5n 0.25 60.55n 0.5 80.5n 0.5 80.55n 0.85 95n 0.85 95.05n 0.6)
vpull pull 0 pwl(0 {vdd} 41n {vdd} 41.05n 0 49.9n 0 49.95n {vdd} 61n {vdd} 61.05n 0 69.9n 0
+ 69.95n {vdd} 81n {vdd} 81.05n 0 87.9n 0 87.95n {vdd} 96n {vdd} 96.05n 0 103.9n 0 103.95n {vdd})
vpull_n pull_n 0 pwl(0 0 41n 0 41.05n {vdd} 49.9n {vdd} 49.95n 0 61n 0 61.05n {vdd} 69.9n {vdd}
+ 69.95n 0 81n 0 81.05n {vdd} 87.9n {vdd} 87.95n 0 96n 0 96.05n {vdd} 103.9n {vdd} 103.95n 0)
xpull out pull level vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xpull_n out pull_n level vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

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
.csparam vcm_c={vcm}
.control
set num_threads=1
save v(out) v(x) v(coarse_en) v(fine_enb) v(samp) v(ld_in) v(ld_top) v(ld_ref) i(vsense_c)
+ i(vsense_f)
* The first 42 ns give the coarse rate, which sets the handovers' coarse_ns.
tran 10p 42n 0 20p
meas tran rise_low when v(out)=0.2 rise=1 from=32.75n
meas tran rise_high when v(out)=0.6 rise=1 from=32.75n
let coarse_time = 0.35 / (0.4 / (rise_high - rise_low)) * 1e9 + 0.3
if coarse_time gt 4.5
  let coarse_time = 4.5
end
set coarse_value = $&coarse_time
alterparam coarse_ns = $coarse_value
reset
tran 10p 114n 0 20p
let half = vdd_c / 2
let read = v(ld_in) - v(ld_top) + v(ld_ref)
meas tran out_max find v(out) at=40.75n
echo "out_max $&out_max" > ramps.txt

* HANDOVERS
* out every 200 ps from the coarse source's enable to 5 ns after the fine sink's, and the coarse
* source's current while it runs
foreach from 49n 69n
  meas tran coarse_start when v(coarse_en)=$&half rise=1 from=$from
  meas tran handover when v(fine_enb)=$&half fall=1 from=$from
  let early = coarse_start + 0.5n
  meas tran coarse_current find i(vsense_c) at=$&early
  echo "handover coarse_start $&coarse_start at $&handover coarse_current $&coarse_current" >> ramps.txt
  let probe = coarse_start
  while probe < handover + 5.05e-9
    meas tran out_probe find v(out) at=$&probe
    meas tran x_probe find v(x) at=$&probe
    meas tran coarse_probe find i(vsense_c) at=$&probe
    meas tran fine_probe find i(vsense_f) at=$&probe
    echo "probe $&probe out $&out_probe x $&x_probe coarse $&coarse_probe fine $&fine_probe" >> ramps.txt
    let probe = probe + 0.2e-9
  end
end

* STOPS
* The fine ramp's line before the stop, out when samp opens, and the next stage's read 1 ns later
foreach stop_from 87n 103n
  meas tran stop_at when v(fine_enb)=$&half rise=1 from=$stop_from
  meas tran open_at when v(samp)=$&half fall=1 from=$stop_from
  let read_at = open_at + 1n
  meas tran out_open find v(out) at=$&open_at
  meas tran read_1n find read at=$&read_at
  meas tran out_stop find v(out) at=$&stop_at
  let early = stop_at - 1n
  let late = stop_at - 0.4n
  meas tran out_early find v(out) at=$&early
  meas tran out_late find v(out) at=$&late
  let out_line = out_late + (out_late - out_early) / 0.6 * 0.4
  echo "stop $&stop_at out $&out_stop line $&out_line open $&open_at out_open $&out_open read $&read_1n" >> ramps.txt
end
echo "ramps block done" >> ramps.txt
.endc
.end
