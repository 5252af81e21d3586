* FINE STOPS AND THE NEXT STAGE'S READ
* The stage itself under bench phases in place of its sequencer: the detector stops the coarse
* source and then the fine sink, and the stop logic opens samp through its own delay. vin sits
* at both edges of each decision region, so the stops land across the residue range at every
* corner. The waveforms are in stops.inc, one conversion every 50 ns on the sequencer's ticks.
* The crossing levels are taken here rather than in the network block, whose out is forced through
* 10 Ohm, because there they read about 0.5 mV below the stage's at ff_hot.
vsupply supply 0 {vdd}
.include stops.inc
xdut vdd vss vssa vin vrefp vcm vrefn phi1_d strobe_d preset_d ramp_d pd_d out samp dp dn done
+ hop_ramp
xload vdd vss out vcm_load phi1_d samp ld_in ld_top ld_ref load_replica

.csparam vdd_c={vdd}
.csparam count_c={conversions}
.control
set num_threads=1
save v(out) v(xdut.x) v(xdut.xr) v(preset_d) v(xdut.fine_enb) v(samp) v(ld_in) v(ld_top) v(ld_ref)
+ v(dp) v(dn)
tran 20p $&stop_c 0 20p
let half = vdd_c / 2
let gap = v(xdut.x) - v(xdut.xr)
let read = v(ld_in) - v(ld_top) + v(ld_ref)
echo "stops block" > stops.txt
let index = 0
while index < count_c
  let edge = index + 1
  meas tran tpre when v(preset_d)=$&half rise=$&edge
  let tup = tpre + 2.5n
  let tdecide = tpre + 2n
  meas tran dpv find v(dp) at=$&tdecide
  meas tran dnv find v(dn) at=$&tdecide
  let decision = (dpv gt half) - (dnv gt half)
  meas tran up_cross when gap=0 rise=1 from=$&tup
  meas tran down_cross when gap=0 fall=1 from=$&up_cross
  meas tran stop_at when v(xdut.fine_enb)=$&half rise=1 from=$&down_cross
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
  echo "stop $&stop_at decision $&decision cross $&out_cross out $&out_stop line $&out_line open $&open_at out_open $&out_open read $&read_1n" >> stops.txt
  let index = index + 1
end
echo "stops block done" >> stops.txt
.endc
.end
