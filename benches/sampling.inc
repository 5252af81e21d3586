vsupply supply 0 {vdd}
.param start=0

* INPUT
* A coherent -1 dBFS sine (0.2228 V about vcm), 32 samples at 20 MS/s after two conversions
* that let the sequencer start.
.param amplitude=0.222813
vin_source vin_s 0 sin({vcm} {amplitude} {frequency} 0 0 {phase * 57.2957795})
vrun run 0 pwl(0 0 12n 0 12.05n {vdd})

* PHASES
* The sub-ADC is left out and D held at 0, so bs returns to vcm in every transfer.
xctrl vdd vss phi1_d strobe_d preset_d ramp_d pd_d vss vss tga tgab smp smpb xfer xferb rp rpb rc rcb
+ rn rnb pre strobe_b ramp_b pd_b pdb sampled ctrl_buffer

* SAMPLING NETWORK AND ITS LOADS
* The detector holds x and xr as in the stage, and stop_logic loads det. The ramp cells hang
* their junctions on out with both held off, so out carries what it carries while sampling.
xbias vdd vss pd_b idet vbp vbpc vbn vbnc bias_gen
xnet vdd vss vssa vin vrefp vcm vrefn x xr bs out tga tgab smp smpb xfer xferb rp rpb rc rcb rn rnb sampled
+ sampling_network
xpreset out pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdet vdd vssa x xr idet pd_b det detector
xstop vdd vss det pre ramp_b xfer coarse_en fine_enb samp done stop_logic
xcoarse vdd vss vbp vbpc vss out coarse_source
xfine vdd vss vbn vbnc vdd out fine_sink
xload vdd vss out vcm_load phi1_d samp ld_in ld_top ld_ref load_replica

* WIRE LOADS
* As in the stage.
cw_out out vss 10f
cw_vin vin vss 6f
cw_vcm vcm vss 8f
cw_vrefp vrefp vss 8f
cw_vrefn vrefn vss 8f
cw_det det vss 2f
cw_samp samp vss 6f
cw_tga tga vss 4f
cw_tgab tgab vss 4f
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
cw_idet idet vss 4f
cw_sampled sampled vss 4f

* HELD SAMPLES
* TGa has opened once its gate drive (gate less vcm) falls through the level, and the input
* switches once theirs (gate less vin) does. Between the two, x floats while bs and out still
* track, so the charge held on x reads as a level: the mean of bs and out less x - xr times x's
* capacitance over Cs + Cf. That factor is measured, not typed in: x and the plates are read
* twice in the window, 50 ps after TGa opens and 20 ps before the input switches do, and the
* post script takes the factor from how far x moved against the plates between the two.
.csparam vdd_c={vdd}
.csparam vcm_c={vcm}
.csparam amplitude_c={amplitude}
.csparam frequency_c={frequency}
.csparam phase_c={phase}
.csparam level_c=0.3
.control
set num_threads=1
save v(vin) v(vcm) v(x) v(xr) v(bs) v(out) v(preset_d) v(xnet.xsumming.g) v(xnet.xsample.g)
* d_cosim lowercases the path that it is given, so the build is linked into the run folder.
shell ln -sf "$ROOT/build/rtl/sequencer_cosim.vvp" sequencer_cosim.vvp
tran 50p 1725n 0 50p

* GATE DRIVES
let tga_drive = v(xnet.xsumming.g) - v(vcm)
let input_drive = v(xnet.xsample.g) - v(vin)

let half = vdd_c / 2
echo "sine frequency $&frequency_c amplitude $&amplitude_c phase $&phase_c offset $&vcm_c" > samples.txt
let index = 2
while index < 34
  let edge = index + 1
  meas tran tpre when v(preset_d)=$&half rise=$&edge
  let window = (time gt tpre - 1n) and (time lt tpre + 3n)
  let mask = window and (tga_drive lt level_c)
  let ttga = vecmin(time * mask + 1 - mask)
  let mask = window and (time gt ttga) and (input_drive lt level_c)
  let tinput = vecmin(time * mask + 1 - mask)
  let tearly = ttga + 50p
  let tread = tinput - 20p
  if tread lt tearly
    let tread = tearly
  end
  meas tran bs_early find v(bs) at=$&tearly
  meas tran out_early find v(out) at=$&tearly
  meas tran x_early find v(x) at=$&tearly
  meas tran xr_early find v(xr) at=$&tearly
  meas tran bs_held find v(bs) at=$&tread
  meas tran out_held find v(out) at=$&tread
  meas tran x_held find v(x) at=$&tread
  meas tran xr_held find v(xr) at=$&tread
  let plates_early = (bs_early + out_early) / 2
  let gap_early = x_early - xr_early
  let plates = (bs_held + out_held) / 2
  let gap = x_held - xr_held
  echo "sample $&index open $&ttga input_open $&tinput plates_early $&plates_early gap_early $&gap_early plates $&plates gap $&gap" >> samples.txt
  let index = index + 1
end
.endc
