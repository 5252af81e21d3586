bootstrap gate stress and the summing switch's release
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include references.inc
vsupply supply 0 {vdd}

* PHASES
* Three conversions, 240 ns powered down with every switch open, then two more, all with vin at
* the top of the range and the load's input on out at the same level. D = +1 throughout, so vcm
* carries only TGa and TGr.
.param vin_top=0.85
.csparam vin_c={vin_top}
.csparam vdd_c={vdd}
vin_source vin_s 0 {vin_top}
vphase phi1_d 0 pwl(0 0 1n 0 1.05n {vdd} 26n {vdd} 26.05n 0 51n 0 51.05n {vdd} 76n {vdd} 76.05n 0
+ 101n 0 101.05n {vdd} 126n {vdd} 126.05n 0 401n 0 401.05n {vdd} 426n {vdd} 426.05n 0
+ 451n 0 451.05n {vdd} 476n {vdd} 476.05n 0)
vpreset preset_d 0 pwl(0 0 26n 0 26.05n {vdd} 28.5n {vdd} 28.55n 0 76n 0 76.05n {vdd} 78.5n {vdd} 78.55n 0
+ 126n 0 126.05n {vdd} 128.5n {vdd} 128.55n 0 426n 0 426.05n {vdd} 428.5n {vdd} 428.55n 0
+ 476n 0 476.05n {vdd} 478.5n {vdd} 478.55n 0)
vsample samp_d 0 pwl(0 0 27.5n 0 27.55n {vdd} 41n {vdd} 41.05n 0 77.5n 0 77.55n {vdd} 91n {vdd} 91.05n 0
+ 127.5n 0 127.55n {vdd} 141n {vdd} 141.05n 0 427.5n 0 427.55n {vdd} 441n {vdd} 441.05n 0
+ 477.5n 0 477.55n {vdd} 491n {vdd} 491.05n 0)
vpd pd_d 0 pwl(0 0 150n 0 150.05n {vdd} 390n {vdd} 390.05n 0)
vdecide_p dp 0 {vdd}
vdecide_n dn 0 0
xctrl vdd vss phi1_d 0 preset_d 0 pd_d dp dn tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb pre
+ strobe ramp pd pdb sampled ctrl_buffer
xsamp_n samp_n samp_d vdd vss sg13g2_inv_1
xsamp samp samp_n vdd vss sg13g2_inv_2

* BOOTSTRAPS
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb sampled
+ sampling_network
xload vdd vss out vcm_load phi1_d samp ld_in ld_top ld_ref load_replica
cw_out out vss 35f

.control
set num_threads=1
save v(bs) v(ld_in) v(ld_ref) v(ld_top) v(out) v(samp) v(sampled) v(tga) v(vcm) v(vcm_load) v(vdd) v(vin) v(vss) v(x) v(xload.track) v(xload.xin.enb) v(xload.xin.fallen) v(xload.xin.g) v(xload.xin.late) v(xload.xin.n1) v(xload.xin.p) v(xload.xin.raised) v(xload.xin.x) v(xload.xin.y) v(xload.xref.enb) v(xload.xref.fallen) v(xload.xref.g) v(xload.xref.late) v(xload.xref.n1) v(xload.xref.p) v(xload.xref.raised) v(xload.xref.x) v(xload.xref.y) v(xload.xsamp.enb) v(xload.xsamp.fallen) v(xload.xsamp.g) v(xload.xsamp.late) v(xload.xsamp.n1) v(xload.xsamp.p) v(xload.xsamp.raised) v(xload.xsamp.x) v(xload.xsamp.y) v(xnet.hold) v(xnet.xsample.enb) v(xnet.xsample.fallen) v(xnet.xsample.g) v(xnet.xsample.late) v(xnet.xsample.n1) v(xnet.xsample.on) v(xnet.xsample.p) v(xnet.xsample.raised) v(xnet.xsample.x) v(xnet.xsample.y) v(xnet.xsumming.bottom) v(xnet.xsumming.enb) v(xnet.xsumming.fallen) v(xnet.xsumming.g) v(xnet.xsumming.late) v(xnet.xsumming.n1) v(xnet.xsumming.p) v(xnet.xsumming.y) v(xr)
tran 10p 500n

* GATE STRESS
* The largest gate-source or gate-drain voltage of each device, over the whole run. The
* lines from here to max_gate_v are typed out by benches/bootstrap_stress.py from the cells'
* netlists.
define larger(first, second) (first gt second) * first + (first le second) * second
let worst = 0
set worst_device = none
let stress = larger(vecmax(abs(v(xnet.xsample.g) - v(bs))), vecmax(abs(v(xnet.xsample.g) - v(vin))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.MB
end
let stress = larger(vecmax(abs(v(xnet.xsample.g) - v(out))), vecmax(abs(v(xnet.xsample.g) - v(vin))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.MO
end
let stress = larger(vecmax(abs(v(sampled) - v(vss))), vecmax(abs(v(sampled) - v(xnet.xsample.x))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M1
end
let stress = larger(vecmax(abs(v(xnet.xsample.g) - v(vdd))), vecmax(abs(v(xnet.xsample.g) - v(xnet.xsample.y))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M2
end
let stress = larger(vecmax(abs(v(xnet.xsample.p) - v(xnet.xsample.y))), vecmax(abs(v(xnet.xsample.p) - v(xnet.xsample.g))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M3
end
let stress = larger(vecmax(abs(v(xnet.xsample.g) - v(xnet.xsample.x))), vecmax(abs(v(xnet.xsample.g) - v(vin))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M4
end
let stress = larger(vecmax(abs(v(vdd) - v(xnet.xsample.n1))), vecmax(abs(v(vdd) - v(xnet.xsample.g))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M5
end
let stress = larger(vecmax(abs(v(xnet.xsample.enb) - v(vss))), vecmax(abs(v(xnet.xsample.enb) - v(xnet.xsample.n1))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M6
end
let stress = larger(vecmax(abs(v(xnet.xsample.g) - v(xnet.xsample.x))), vecmax(abs(v(xnet.xsample.g) - v(xnet.xsample.p))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M7
end
let stress = larger(vecmax(abs(v(xnet.xsample.late) - v(xnet.xsample.x))), vecmax(abs(v(xnet.xsample.late) - v(xnet.xsample.p))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M8
end
let stress = larger(vecmax(abs(v(xnet.xsample.on) - v(vdd))), vecmax(abs(v(xnet.xsample.on) - v(xnet.xsample.p))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.M9
end
let stress = larger(vecmax(abs(v(vdd) - v(xnet.xsample.raised))), vecmax(abs(v(vdd) - v(xnet.xsample.g))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.MC
end
let stress = larger(vecmax(abs(v(xnet.xsample.enb) - v(vdd))), vecmax(abs(v(xnet.xsample.enb) - v(xnet.xsample.raised))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsample.MK
end
let stress = larger(vecmax(abs(v(xnet.xsumming.g) - v(x))), vecmax(abs(v(xnet.xsumming.g) - v(vcm))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.MA
end
let stress = larger(vecmax(abs(v(xnet.xsumming.g) - v(xr))), vecmax(abs(v(xnet.xsumming.g) - v(vcm))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.MR
end
let stress = larger(vecmax(abs(v(xnet.xsumming.fallen) - v(vss))), vecmax(abs(v(xnet.xsumming.fallen) - v(xnet.xsumming.bottom))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M1
end
let stress = larger(vecmax(abs(v(xnet.xsumming.g) - v(vdd))), vecmax(abs(v(xnet.xsumming.g) - v(xnet.xsumming.y))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M2
end
let stress = larger(vecmax(abs(v(xnet.xsumming.p) - v(xnet.xsumming.y))), vecmax(abs(v(xnet.xsumming.p) - v(xnet.xsumming.g))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M3
end
let stress = larger(vecmax(abs(v(xnet.xsumming.g) - v(xnet.xsumming.bottom))), vecmax(abs(v(xnet.xsumming.g) - v(vcm))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M4
end
let stress = larger(vecmax(abs(v(vdd) - v(xnet.xsumming.n1))), vecmax(abs(v(vdd) - v(xnet.xsumming.g))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M5
end
let stress = larger(vecmax(abs(v(xnet.xsumming.enb) - v(vss))), vecmax(abs(v(xnet.xsumming.enb) - v(xnet.xsumming.n1))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M6
end
let stress = larger(vecmax(abs(v(xnet.xsumming.g) - v(xnet.xsumming.bottom))), vecmax(abs(v(xnet.xsumming.g) - v(xnet.xsumming.p))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M7
end
let stress = larger(vecmax(abs(v(xnet.xsumming.late) - v(xnet.xsumming.bottom))), vecmax(abs(v(xnet.xsumming.late) - v(xnet.xsumming.p))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M8
end
let stress = larger(vecmax(abs(v(tga) - v(vdd))), vecmax(abs(v(tga) - v(xnet.xsumming.p))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.M9
end
let stress = larger(vecmax(abs(v(vdd) - v(xnet.hold))), vecmax(abs(v(vdd) - v(xnet.xsumming.g))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.MC
end
let stress = larger(vecmax(abs(v(xnet.xsumming.enb) - v(vdd))), vecmax(abs(v(xnet.xsumming.enb) - v(xnet.hold))))
if stress gt worst
  let worst = stress
  set worst_device = xnet.xsumming.MK
end
let stress = larger(vecmax(abs(v(xload.xin.g) - v(ld_in))), vecmax(abs(v(xload.xin.g) - v(out))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.MS
end
let stress = larger(vecmax(abs(v(xload.xin.fallen) - v(vss))), vecmax(abs(v(xload.xin.fallen) - v(xload.xin.x))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M1
end
let stress = larger(vecmax(abs(v(xload.xin.g) - v(vdd))), vecmax(abs(v(xload.xin.g) - v(xload.xin.y))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M2
end
let stress = larger(vecmax(abs(v(xload.xin.p) - v(xload.xin.y))), vecmax(abs(v(xload.xin.p) - v(xload.xin.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M3
end
let stress = larger(vecmax(abs(v(xload.xin.g) - v(xload.xin.x))), vecmax(abs(v(xload.xin.g) - v(out))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M4
end
let stress = larger(vecmax(abs(v(vdd) - v(xload.xin.n1))), vecmax(abs(v(vdd) - v(xload.xin.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M5
end
let stress = larger(vecmax(abs(v(xload.xin.enb) - v(vss))), vecmax(abs(v(xload.xin.enb) - v(xload.xin.n1))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M6
end
let stress = larger(vecmax(abs(v(xload.xin.g) - v(xload.xin.x))), vecmax(abs(v(xload.xin.g) - v(xload.xin.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M7
end
let stress = larger(vecmax(abs(v(xload.xin.late) - v(xload.xin.x))), vecmax(abs(v(xload.xin.late) - v(xload.xin.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M8
end
let stress = larger(vecmax(abs(v(xload.track) - v(vdd))), vecmax(abs(v(xload.track) - v(xload.xin.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.M9
end
let stress = larger(vecmax(abs(v(vdd) - v(xload.xin.raised))), vecmax(abs(v(vdd) - v(xload.xin.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.MC
end
let stress = larger(vecmax(abs(v(xload.xin.enb) - v(vdd))), vecmax(abs(v(xload.xin.enb) - v(xload.xin.raised))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xin.MK
end
let stress = larger(vecmax(abs(v(xload.xsamp.g) - v(ld_top))), vecmax(abs(v(xload.xsamp.g) - v(vcm_load))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.MS
end
let stress = larger(vecmax(abs(v(xload.xsamp.fallen) - v(vss))), vecmax(abs(v(xload.xsamp.fallen) - v(xload.xsamp.x))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M1
end
let stress = larger(vecmax(abs(v(xload.xsamp.g) - v(vdd))), vecmax(abs(v(xload.xsamp.g) - v(xload.xsamp.y))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M2
end
let stress = larger(vecmax(abs(v(xload.xsamp.p) - v(xload.xsamp.y))), vecmax(abs(v(xload.xsamp.p) - v(xload.xsamp.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M3
end
let stress = larger(vecmax(abs(v(xload.xsamp.g) - v(xload.xsamp.x))), vecmax(abs(v(xload.xsamp.g) - v(vcm_load))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M4
end
let stress = larger(vecmax(abs(v(vdd) - v(xload.xsamp.n1))), vecmax(abs(v(vdd) - v(xload.xsamp.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M5
end
let stress = larger(vecmax(abs(v(xload.xsamp.enb) - v(vss))), vecmax(abs(v(xload.xsamp.enb) - v(xload.xsamp.n1))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M6
end
let stress = larger(vecmax(abs(v(xload.xsamp.g) - v(xload.xsamp.x))), vecmax(abs(v(xload.xsamp.g) - v(xload.xsamp.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M7
end
let stress = larger(vecmax(abs(v(xload.xsamp.late) - v(xload.xsamp.x))), vecmax(abs(v(xload.xsamp.late) - v(xload.xsamp.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M8
end
let stress = larger(vecmax(abs(v(samp) - v(vdd))), vecmax(abs(v(samp) - v(xload.xsamp.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.M9
end
let stress = larger(vecmax(abs(v(vdd) - v(xload.xsamp.raised))), vecmax(abs(v(vdd) - v(xload.xsamp.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.MC
end
let stress = larger(vecmax(abs(v(xload.xsamp.enb) - v(vdd))), vecmax(abs(v(xload.xsamp.enb) - v(xload.xsamp.raised))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xsamp.MK
end
let stress = larger(vecmax(abs(v(xload.xref.g) - v(ld_ref))), vecmax(abs(v(xload.xref.g) - v(vcm_load))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.MS
end
let stress = larger(vecmax(abs(v(xload.xref.fallen) - v(vss))), vecmax(abs(v(xload.xref.fallen) - v(xload.xref.x))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M1
end
let stress = larger(vecmax(abs(v(xload.xref.g) - v(vdd))), vecmax(abs(v(xload.xref.g) - v(xload.xref.y))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M2
end
let stress = larger(vecmax(abs(v(xload.xref.p) - v(xload.xref.y))), vecmax(abs(v(xload.xref.p) - v(xload.xref.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M3
end
let stress = larger(vecmax(abs(v(xload.xref.g) - v(xload.xref.x))), vecmax(abs(v(xload.xref.g) - v(vcm_load))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M4
end
let stress = larger(vecmax(abs(v(vdd) - v(xload.xref.n1))), vecmax(abs(v(vdd) - v(xload.xref.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M5
end
let stress = larger(vecmax(abs(v(xload.xref.enb) - v(vss))), vecmax(abs(v(xload.xref.enb) - v(xload.xref.n1))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M6
end
let stress = larger(vecmax(abs(v(xload.xref.g) - v(xload.xref.x))), vecmax(abs(v(xload.xref.g) - v(xload.xref.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M7
end
let stress = larger(vecmax(abs(v(xload.xref.late) - v(xload.xref.x))), vecmax(abs(v(xload.xref.late) - v(xload.xref.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M8
end
let stress = larger(vecmax(abs(v(samp) - v(vdd))), vecmax(abs(v(samp) - v(xload.xref.p))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.M9
end
let stress = larger(vecmax(abs(v(vdd) - v(xload.xref.raised))), vecmax(abs(v(vdd) - v(xload.xref.g))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.MC
end
let stress = larger(vecmax(abs(v(xload.xref.enb) - v(vdd))), vecmax(abs(v(xload.xref.enb) - v(xload.xref.raised))))
if stress gt worst
  let worst = stress
  set worst_device = xload.xref.MK
end
echo "max_gate_v = $&worst"
echo "worst device: $worst_device"

* RELEASE
* x - xr where hold falls, that is once TGa's gate has come down and before the input switches
* start to open. bs and out are still recovering from the release then, and x follows them through
* Cs and Cf, so their share of x (Cs over the whole of x in the drawn array, 0.44) is taken off.
let level = 0.3
let share = 0.44
let drive = v(xnet.xsumming.g) - v(vcm)
let half = vdd_c / 2
let gap = 0
let droop = 0
let index = 1
while index le 5
  meas tran trelease when drive=$&level fall=$&index
  meas tran thold when v(xnet.hold)=$&half fall=$&index
  meas tran x_held find v(x) at=$&thold
  meas tran xr_held find v(xr) at=$&thold
  meas tran bs_held find v(bs) at=$&thold
  meas tran out_held find v(out) at=$&thold
  let moved = x_held - xr_held - share * (bs_held + out_held - 2 * 0.85)
  if abs(moved) gt abs(gap)
    let gap = moved
  end
  let tbefore = trelease - 1n
  let tafter = trelease + 1n
  meas tran vcm_before find v(vcm) at=$&tbefore
  meas tran vcm_low min v(vcm) from=$&tbefore to=$&tafter
  meas tran vcm_high max v(vcm) from=$&tbefore to=$&tafter
  if vcm_before - vcm_low gt droop
    let droop = vcm_before - vcm_low
  end
  if vcm_high - vcm_before gt droop
    let droop = vcm_high - vcm_before
  end
  let index = index + 1
end
let release_gap_mv = gap * 1e3
let vcm_droop_mv = droop * 1e3
echo "release_gap_mv = $&release_gap_mv"
echo "vcm_droop_mv = $&vcm_droop_mv"
.endc
.end
