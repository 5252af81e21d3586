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
+ rn rnb pre strobe_b ramp_b pd_b pdb sampled ctrl_buffer
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb sampled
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
* The coarse source first runs 8 ns from ground to the top, and the fine sink 8 ns down from
* there. Twice, out is then pulled to a level, the coarse source runs at full current for
* coarse_ns and hands over to the fine sink for 5.8 ns, as at a first detection. samp stays
* closed, so the next stage loads out throughout.
.param coarse_ns=1.2 level_first=0.25 level_second=0.5
.param first_end='60n + coarse_ns * 1n' second_end='80n + coarse_ns * 1n'
vcoarse_off coarse_off 0 pwl(0 {vdd} 32.75n {vdd} 32.8n 0 40.75n 0 40.8n {vdd}
+ 60n {vdd} 60.05n 0 {first_end} 0 {first_end + 50p} {vdd}
+ 80n {vdd} 80.05n 0 {second_end} 0 {second_end + 50p} {vdd})
xcoarse_gate coarse_en coarse_off vss vdd vss sg13g2_nor2_2
vfine_run fine_run 0 pwl(0 0 40.75n 0 40.8n {vdd} 48.8n {vdd} 48.85n 0
+ {first_end} 0 {first_end + 50p} {vdd} {first_end + 5.8n} {vdd} {first_end + 5.85n} 0
+ {second_end} 0 {second_end + 50p} {vdd} {second_end + 5.8n} {vdd} {second_end + 5.85n} 0)
xfine_gate fine_enb fine_run vdd vdd vss sg13g2_nand2_2
vsamp_run samp_run 0 pwl(0 0 31n 0 31.05n {vdd})
xsamp_gate samp xfer samp_run vdd vss sg13g2_and2_1

* One small transmission gate pulls out to each level, so its drains add about 1 fF to out.
vlevel level 0 pwl(0 {level_first} 70.5n {level_first} 70.55n {level_second})
vpull pull 0 pwl(0 {vdd} 49n {vdd} 49.05n 0 59.9n 0 59.95n {vdd} 71n {vdd} 71.05n 0 79.9n 0
+ 79.95n {vdd})
vpull_n pull_n 0 pwl(0 0 49n 0 49.05n {vdd} 59.9n {vdd} 59.95n 0 71n 0 71.05n {vdd} 79.9n {vdd}
+ 79.95n 0)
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
save v(out) v(x) v(coarse_en) v(fine_enb) i(vsense_c) i(vsense_f)
* The first 49 ns give both rates roughly. They set coarse_ns for a 0.35 V rise and the two
* levels that put the handovers' fine ramps about 0.4 V and 0.75 V, 3 ns after each handover.
tran 10p 49n 0 20p
meas tran rise_low when v(out)=0.2 rise=1 from=32.75n
meas tran rise_high when v(out)=0.6 rise=1 from=32.75n
meas tran fall_start find v(out) at=44n
meas tran fall_end find v(out) at=48n
let coarse_time = 0.35 / (0.4 / (rise_high - rise_low)) * 1e9 + 0.3
if coarse_time gt 4.5
  let coarse_time = 4.5
end
let fine_drop = (fall_start - fall_end) / 4 * 3
let first_value = 0.4 + fine_drop - 0.35
let second_value = 0.75 + fine_drop - 0.35
if first_value lt 0.05
  let first_value = 0.05
end
set coarse_value = $&coarse_time
set first_level = $&first_value
set second_level = $&second_value
alterparam coarse_ns = $coarse_value
alterparam level_first = $first_level
alterparam level_second = $second_level
reset
tran 10p 92n 0 20p
let half = vdd_c / 2
meas tran out_max find v(out) at=40.75n
echo "out_max $&out_max" > ramps.txt

* HANDOVERS
* out every 200 ps from the coarse source's enable to 5 ns after the fine sink's, and the coarse
* source's current while it runs
foreach from 59n 79n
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

echo "ramps block done" >> ramps.txt
.endc
.end
